# wairx datasheet

wairx is the envelope detector and limiting amplifier of a 50 GHz on-off-keying receiver in IHP SG13G2. A class-AB push-push detector turns the balun's 50 GHz OOK into a baseband step against a matched dummy, four gain stages with rppd loads and cross-coupled cap_cmim amplify it, and an fT-doubler buffer drives the open-drain outputs into 50 ohm. An offset loop senses the buffer's input and corrects at gain1's outputs, with a fast pole for the wake and a slow pole below 450 kHz in operation. A bias block with power-down and start-up feeds every tail, and a small sequencer starts the bias, holds the fast pole for HOLD clock cycles and raises READY. The detector and the four stages are drawn; the buffer, the loop and the bias stay schematic.

## Interface

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| RFP, RFN | input | balun secondary, 50 GHz OOK; DC bias set inside the detector |
| OUTP, OUTN | output | open drain, each into 50 ohm to VTERM (VDD of the corner) with a 60 fF pad; OUTP is high for a "1" |
| EN | input | enable, asynchronous to CLK; low is power-down |
| DL[2:0] | input | static detector load code; 000 is the most sensitive and is the code every bench uses |
| IBIAS | input | 100 uA into the IP from a PMOS current source on VDD; pulled to VDD in power-down |
| CLK | input | 250 MHz; stopped at the pin by EN |
| HOLD[4:0] | input | fast-pole hold in clock cycles (0 acts as 1); the benches use 12 |
| READY | output | high once the slow pole is in force; low whenever EN is low |

EN must be low while VDD comes up, and a wake starts when EN rises. The sequencer has no power-on reset, so with EN high at power-up it can skip the fast hold, and the wake row is then missed. After EN rises, the sequencer's two-stage synchroniser raises BIAS_ON and FAST on the second clock edge. FAST falls HOLD cycles later and READY rises with it. EN low clears the synchroniser at once and the rest of the sequencer on the next edges, and BIAS_ON, FAST and READY are gated by EN, so power-down does not wait for the clock. Balanced OOK data must be present from BIAS_ON until READY, because the fast loop centres on the mean of the detected signal during the hold. READY does not indicate a carrier, and a burst that starts after READY meets an offset of half the swing, which only the slow pole removes.

In power-down the offset loop's filter is cleared and held at VSS, and VBN and VBP are driven off, within 12 ns of EN falling at every corner. Every wake, after a sleep of 12 ns or more, therefore starts from that state, and the fast loop centres from zero. The chain bench shows the state at the end of its sleep and refuses its figures when the state is not reached.

## Results

The extracted and model figures come from the CI run of commit 16986ee (`.ci/run` on a fresh clone with an empty HOME: `signoff run` of every configuration, exit 0, 1456 s of wall time and 133.5 CPU-minutes in all on eight cores of an AMD EPYC host). "extracted" is the core with the detector and the four stages simulated from their extracted layout (capacitance only) and the buffer, the loop and the bias from their schematics; signoff's own table calls these rows schematic, because the netlist holds schematic blocks. "schematic" is every block from its schematic, from `signoff sim signoff/wairx.toml BENCH --corner CORNER --schematic` on the netlists of commit 09205fc, before the loop's power-down state was built; those runs put every bench at all five corners, and only the corners of the row are shown. They were not rerun, and the wake and start-up rows have no schematic figures, because their benches changed with the power-down state. "model" is the Verilog-A model with its parameters fitted at that corner on the extracted core. The flow's rows are read from the routed sequencer, and the sequencer's bench from its RTL. The first-wake rows run the top level's sequencer path (the kit's NAND2 clock gate, the bridges and the RTL in d_cosim) with the supply up and EN low from time zero. A blank is a corner that the row does not hold.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Bandwidth (-3 dB), detector output to buffer output, extracted | at least 3.0 GHz | schematic | 4.3 | 4.08 | 3.9 | 4.35 | 4.04 |  |
| Bandwidth (-3 dB), detector output to buffer output, extracted | at least 3.0 GHz | extracted | 3.62 | 3.56 | 3.26 | 3.66 | 3.34 | met |
| Output swing, single-ended, 5 Gb/s PRBS7 at -18 dBm | at least 400 mV | schematic | 391.5 | 423.5 | 188.1 | 526.1 | 235.2 |  |
| Output swing, single-ended, 5 Gb/s PRBS7 at -18 dBm | at least 400 mV | extracted | 445.7 | 445.9 | 213.6 | 582.3 | 286.5 | pending |
| Enable to an open eye with offset within 10% of swing, from the power-down state, hold ending on the PRBS7's run of seven ones | at most 100 ns | extracted | 24.55 | 28.38 | 100.17 | 17.74 | 45.74 | pending |
| Output offset, 3 sigma under mismatch, loop closed, no trim (60 samples, 3 sigma) | at least -20 and at most 20 mV | schematic | -16.74 |  |  |  |  |  |
| Output offset, 3 sigma under mismatch, loop closed, no trim (60 samples, 3 sigma) | at least -20 and at most 20 mV | extracted | 14.79 |  |  |  |  | met |
| Active power including output current | at most 48 mW | schematic | 42.93 |  |  |  |  |  |
| Active power including output current | at most 48 mW | extracted | 42.97 |  |  |  |  | met |
| Power-down current | at most 5 uA | schematic |  |  |  |  | 1.81 |  |
| Power-down current | at most 5 uA | extracted |  |  |  |  | 1.80 | met |
| Output SNR at 5 Gb/s PRBS7 and -18 dBm, model, noise estimated from .noise | at least 17 dB | model | 25.03 | 26.93 | 22.75 | 26.69 | 23.07 | met |
| Open eye at 10 Gb/s, tt | at least 0 mV | schematic | -130.0 |  |  |  |  |  |
| Open eye at 10 Gb/s, tt | at least 0 mV | extracted | -359.8 |  |  |  |  | stretch, missed |
| Bit errors after wake, whole chain, typical | at most 0 | schematic | 0 |  |  |  |  |  |
| Bit errors after wake, whole chain, typical | at most 0 | extracted | 0 |  |  |  |  | met |
| Bit errors after wake, whole chain | at most 0 | schematic | 0 | 0 | 0 | 0 | 0 |  |
| Bit errors after wake, whole chain | at most 0 | extracted | 0 | 0 | 0 | 0 | 0 | met |
| Offset loop phase margin, fast pole | at least 60 deg | schematic | 73.32 | 67.72 | 81.81 | 62.83 | 79.91 |  |
| Offset loop phase margin, fast pole | at least 60 deg | extracted | 73.48 | 67.81 | 81.89 | 63.04 | 80.03 | met |
| Offset loop phase margin, slow pole | at least 60 deg | schematic | 82.72 | 79.74 | 86.76 | 77.29 | 86.00 |  |
| Offset loop phase margin, slow pole | at least 60 deg | extracted | 82.82 | 79.82 | 86.82 | 77.45 | 86.07 | met |
| Offset loop slow pole | at most 450 kHz | schematic | 21.36 | 17.87 | 17.51 | 26.48 | 25.99 |  |
| Offset loop slow pole | at most 450 kHz | extracted | 21.34 | 17.86 | 17.50 | 26.47 | 25.99 | met |
| Bias start-up after a supply ramp and after a sleep, VBN, VBP and a tail current within 5% of their operating point | at most 100 ns | extracted | 22.78 | 23.86 | 25.84 | 19.81 | 22.11 | met |
| Model output swing against the transistors | at least -1 and at most 1 dB | model | -0.595 | -0.270 | -0.415 | -0.721 | -0.769 | met |
| Sequencer self-checking bench | at most 0 | RTL | 0 |  |  |  |  | met |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | RTL | 0 |  |  |  |  | met |
| FAST held from BIAS_ON on the first wake after power-up, HOLD = 12 (cycles) | at least 11.75 and at most 12.25 | RTL in d_cosim | 12 |  |  |  |  | met |
| READY's rise after FAST's fall on that wake | at least -0.1 and at most 0.1 ns | RTL in d_cosim | 0 |  |  |  |  | met |
| Sequencer setup slack, worst of slow and fast | at least 0 ns | routed netlist | 0.311 |  |  |  |  | met |
| Sequencer hold slack, worst of slow and fast | at least 0 ns | routed netlist | 0.0543 |  |  |  |  | met |
| Sequencer routing and DRC violations | at most 0 | routed netlist | 0 |  |  |  |  | met |

Each drawn cell has no DRC error and matches its schematic in LVS, and holds one regression row of its own at 95% of its schematic figure at its weakest corner (same CI run, extracted):

| Configuration | Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| `signoff/wairx_det.toml` | detector step times one-bit fraction, gain1 as load (mV) | at least 27.4 | 47.58 | 53.68 | 43.65 | 48.93 | 38.62 | met |
| `signoff/wairx_gain1.toml` | gain1's gain-bandwidth in the core (GHz) | at least 6.33 | 8.54 | 7.65 | 6.34 | 9.93 | 8.46 | met |
| `signoff/wairx_gain2.toml` | gain2's gain-bandwidth in the core (GHz) | at least 9.57 | 11.70 | 10.92 | 9.65 | 13.38 | 11.61 | met |
| `signoff/wairx_gain3.toml` | gain3's gain-bandwidth in the core (GHz) | at least 9.37 | 11.72 | 11.50 | 9.40 | 13.12 | 10.97 | met |
| `signoff/wairx_gain4.toml` | gain4's gain-bandwidth in the core (GHz) | at least 10.15 | 12.16 | 11.05 | 10.00 | 13.94 | 12.72 | pending |

The planted faults are each caught in the same run: the offset loop's filter capacitor with a digit dropped fails loop_pm_fast, the loop's feedback pair with a digit added fails the bandwidth row (and moves the model, below), READY without its gating fails the sequencer's bench, and one RF unit's drain on the TAPREF track fails the detector's LVS.

## Model

`model/wairx.va` is compiled by OpenVAF (`make model`) and holds, in continuous time:

- the detector's square law, `det = a2 v_rf^2`, behind one pole, where `v_rf` is the generator's available voltage (half its EMF);
- four stages, each a tanh limiter `L tanh(A u / L)` behind a second-order section with one zero, the zero acting on the stage's input as the cross-coupled capacitors do;
- the buffer as a tanh limiter behind one pole, its output split about the pins' common mode;
- the offset loop as a filter whose conductance FAST switches between the fast and the slow pole, a sense pole and a gain from gain4's output back to gain1's.

The model bench (`model/bench.tcl`, the bench `model` of `signoff/wairx.toml`) takes every parameter at the corner it runs, from the extracted core through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| Deck | What it gives |
|---|---|
| `model/blocks.sp` | the operating point, the DC transfer of every stage and the buffer with its next block as load, the AC response from the pair's input, and the loop's path from gain4's output to gain1's in both modes, the loop opened for the difference |
| `model/noise.sp` | `.noise` of the chain with the loop closed in slow mode, with its gain from the pair's input |
| `model/detector.sp` | the detector with gain1 and gain2 as load: an isolated "1" and a steady carrier at -18 dBm, fitted as one step and one pole |
| `model/short.sp` | the transistor reference: 60 bits of PRBS7 at 5 Gb/s, 12.5 ns of carrier, started centred on the carrier's mean, FAST falling at 6 ns |
| `model/run.sp` | the model: the same 60 bits for the swing, then 805 bits at -18 dBm with FAST falling at 60 ns, with and without noise, the SNR taken over the last three PRBS periods |

The tanh limits are fitted over the range that the detector's step drives each stage through. The stages share one section, fitted to the response from the pair's input to the pins behind the buffer's own pole, because a stage's own response has peaking and a feed-forward floor that no low-order section per stage follows. The noise is an estimate from `.noise` of the chain: ngspice has no periodic noise analysis and its devices are silent in transient. `.noise` runs at the operating point with no carrier, so the detector's noise while it conducts a "1" and the input noise that the square law mixes down are not in it; the second is the budget's 3 F_LNA / (4 SNR_in) term. The bench integrates the closed chain's output noise to 45 GHz, divides it by the integral of the chain's squared gain, and adds that density at the detector output as a seeded Gaussian source (trrandom) held for 2 ps. The SNR is the reference paper's output SNR (Section II, equation 2) taken at the decisions: the noise-free model's samples about their mean over the mean square of what the noise adds to them, so 17 dB is a Q of 7. swing_error_db is 20 log10 of the model's swing over the transistors', each measured as the chain's swing is, over bits 20 to 59 of the short run.

Fitted parameters and figures of the same CI run, one column a corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Detector step (mV) | 74.6 | 86.9 | 71.4 | 74.4 | 60.3 |
| Detector pole (GHz) | 0.85 | 0.74 | 0.75 | 0.93 | 0.94 |
| a2, step over delivered mean square (1/V) | 89.1 | 106.1 | 85.2 | 89.5 | 71.5 |
| gain1, gain / limit (mV) | 1.65 / 625 | 1.65 / 545 | 1.36 / 505 | 1.79 / 738 | 1.54 / 692 |
| gain2, gain / limit (mV) | 2.06 / 714 | 2.17 / 698 | 1.89 / 700 | 2.18 / 724 | 1.88 / 710 |
| gain3, gain / limit (mV) | 2.16 / 723 | 2.28 / 681 | 1.93 / 686 | 2.29 / 735 | 1.95 / 726 |
| gain4, gain / limit (mV) | 2.29 / 729 | 2.39 / 651 | 2.02 / 709 | 2.47 / 730 | 2.08 / 754 |
| Buffer, gain / limit (mV) | 1.44 / 852 | 1.33 / 661 | 1.17 / 740 | 1.65 / 817 | 1.40 / 741 |
| Stage section f0 (GHz), q, zero (GHz) | 4.49, 0.71, 8.2 | 3.85, 0.79, 8.1 | 4.01, 0.71, 7.3 | 5.18, 0.69, 11.7 | 5.18, 0.63, 8.0 |
| Buffer pole (GHz) | 17.0 | 16.1 | 16.7 | 17.3 | 18.3 |
| Bandwidth, transistors / fitted (GHz) | 3.65 / 3.57 | 3.59 / 3.59 | 3.27 / 3.20 | 3.71 / 3.63 | 3.36 / 3.27 |
| Loop gain, gain4 to gain1 | 16.5 | 21.9 | 12.5 | 21.0 | 11.8 |
| Filter pole, fast / slow (kHz) | 91.5 / 21.3 | 76.3 / 17.9 | 74.8 / 17.5 | 113.6 / 26.4 | 111.5 / 26.0 |
| Sense pole (MHz) | 50.6 | 47.3 | 45.7 | 55.8 | 54.3 |
| Noise at the detector output (nV/rtHz, white equivalent) | 26.9 | 25.7 | 29.9 | 25.8 | 26.7 |
| sigma_int, integrated (mV rms) | 1.64 | 1.70 | 1.74 | 1.55 | 1.54 |
| Swing per pin, transistors / model (mV) | 447.9 / 418.2 | 437.9 / 424.5 | 219.0 / 208.8 | 580.4 / 534.1 | 290.1 / 265.5 |
| swing_error_db (dB) | -0.60 | -0.27 | -0.42 | -0.72 | -0.77 |
| snr_db (dB) | 25.0 | 26.9 | 22.8 | 26.7 | 23.1 |
| SNR over the whole waveform (dB) | 23.8 | 24.7 | 22.2 | 24.4 | 22.3 |
| Q with interference, eye_q_db (dB) | 11.1 | 13.8 | 8.0 | 13.6 | 9.0 |
| Error budget margin (dB) | 0.78 | 0.82 | 0.74 | 0.80 | 0.72 |
| CPU, detector / short run (min) | 1.05 / 4.43 | 1.40 / 4.92 | 1.08 / 4.87 | 1.18 / 4.58 | 1.12 / 4.58 |

The model's swing is 0.3 to 0.8 dB below the transistors' at every corner. Its long runs reach the transistors' levels within a few percent, but its isolated bits are smaller, because the stages' large-signal edges are faster than a section fitted to the small-signal magnitude. The Q with the interference counted, 8.0 to 13.8 dB, is printed beside the SNR; the interference is judged on the transistors by the chain's eye and error rows.

The model's fault moves the model as it moves the transistors. With the feedback pair 80 um wide, the model bench at tt (`signoff sim signoff/wairx.toml model --corner tt` in a scratch copy with the patch applied, on the netlists of commit f96a714) fitted a loop gain of 32.7 against 16.5, gain1's gain fell from 1.65 to 1.56 and the chain's bandwidth from 3.65 to 2.98 GHz, and snr_db fell from 25.1 to 19.6 dB; the transistors' short-run swing fell from 447.9 to 388.8 mV and the model followed it within 0.49 dB. In CI the fault fails the bandwidth row, an AC bench, since the model bench's transistor runs alone cost 29.2 CPU-minutes over the five corners of the CI run (their printed figures, on the slower host of that run).

The error budget (`make budget`, equation 3 of the reference paper, Section II) takes sigma_int and a2 from the model bench at tt: 1.64 mV rms and 89.1 per volt. With the paper's LNA ahead (25 dB, a noise figure of 10 dB, -43 dBm into it for -18 dBm at the balun) the equivalent noise figure is 16.18 dB, the output SNR 17.81 dB, the sensitivity -43.78 dBm and the input margin 0.78 dB (0.72 to 0.82 dB over the corners).

## Plots

The plots below were drawn by `doc/plots.tcl` from the CI run of commit f04505d, whose sign-off folder is `build/signoff/wairx`, the name in each title beside the view. `make datasheet-plots PLOT_RUN=FOLDER` redraws them from a sign-off run folder; it needs gnuplot (Debian's gnuplot-nox).

![Eye at tt](eye_tt.png)

![Swing over corners](swing_corners.png)

![Bandwidth over corners](bandwidth_corners.png)

![Wake at tt](wake_tt.png)

![Loop gain at tt](loop_gain.png)

The layout plots of the five drawn cells are in the README (Layout), made by `make plots`.

## Design benches, mismatch and crossings

The block design benches are not locked rows; `doc/design_benches.md` holds every figure with the run behind it. The ones that bound the chain are repeated here.

The drawn cells against their schematics, each at its corner (`signoff run signoff/CELL.toml` for the extracted figure, `signoff sim ... --schematic` for the schematic one):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Detector step S, schematic / extracted (mV) | 51.9 / 72.1 | 63.3 / 88.5 | 51.7 / 71.2 | 49.8 / 70.4 | 40.0 / 55.6 |
| k, isolated "1", schematic / extracted | 0.685 / 0.660 | 0.631 / 0.607 | 0.644 / 0.613 | 0.712 / 0.695 | 0.721 / 0.695 |
| gain1 gain-bandwidth, schematic / extracted (GHz) | 8.98 / 8.54 | 8.00 / 7.65 | 6.66 / 6.34 | 10.48 / 9.93 | 8.99 / 8.46 |
| gain2 gain-bandwidth, schematic / extracted (GHz) | 12.23 / 11.70 | 11.36 / 10.92 | 10.07 / 9.65 | 14.00 / 13.38 | 12.20 / 11.61 |
| gain3 gain-bandwidth, schematic / extracted (GHz) | 12.28 / 11.72 | 12.01 / 11.50 | 9.86 / 9.40 | 13.74 / 13.12 | 11.53 / 10.97 |
| gain4 gain-bandwidth, schematic / extracted (GHz) | 12.94 / 12.16 | 11.75 / 11.05 | 10.68 / 10.00 | 14.77 / 13.94 | 13.54 / 12.72 |

The extracted RF units keep the kit's gate resistance, but the extraction takes the model's overlap and fringe capacitance from behind it (pre_layout=0) and puts the gate nets' wiring capacitance in front of it. The input's real part falls to about 0.6 of the schematic's, the balun delivers 16 to 17% more gate swing for the same power, and the step rises by 38 to 41%. With the 28 RF units at pre_layout=1 the step returns to within 1% of the schematic's at every corner (`make bracket`), and that end is the likelier one, since Magic's extraction holds little of the capacitance along the gate fingers. The drawn stages keep 93.7 to 95.8% of their schematic gain-bandwidth at ss_hot. This is why the extracted chain swings more than the schematic one in the table above, and why its bandwidth is lower.

| Detector bracket, `design/det.sp` | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Step S, schematic / extracted / RF units at pre_layout=1 (mV) | 51.9 / 72.1 / 52.0 | 63.3 / 88.5 / 63.4 | 51.7 / 71.2 / 52.2 | 49.8 / 70.4 / 49.6 | 40.0 / 55.6 / 40.1 |
| S k, the same three (mV) | 35.6 / 46.0 / 30.4 | 40.0 / 51.6 / 33.6 | 33.3 / 41.9 / 28.0 | 35.5 / 47.7 / 30.8 | 28.9 / 37.6 / 24.9 |
| Chain swing per pin, extracted / RF units at pre_layout=1 (mV) | 445.8 / 339.2 | | 213.6 / 157.5 | | |

The chain's swing at the bracket's low end comes from `make bracket-chain` at tt and ss_hot, design runs outside CI on the netlists of commit adbb0f9, beside `signoff sim signoff/wairx.toml chain` on the same netlists. At that end the swing row would be missed at tt as well, and the wake at tt reads 107.0 ns. `doc/design_benches.md` (Detector bracket) has every figure.

Mismatch, output offset as 3 sigma about the mean (`make mismatch`, `bench/offset.sp`, schematic unless named):

| Run | 3 sigma (mV) |
|---|---|
| tt, 60 samples, the locked row, extracted core (the run named above) | 14.79 |
| tt, 300 samples, schematic of the final stages (`signoff sim signoff/wairx.toml offset --corner tt --samples 300 --schematic`) | 13.4 to 13.8 |
| ff_hot, 60 samples, weakest loop gain (`make mismatch`, schematic of the stages before the resize, commit 7b44728) | 14.45 |
| ss_cold, 60 samples (`make mismatch`, schematic of the stages before the resize, commit 7b44728) | 16.07 |

Crossings of the specification's ranges (`make crossings`, `design/crossings.toml`, extracted core), outside CI. ss_cold_hv is slow MOS at 1.32 V and -40 C, ff_hot_lv fast MOS at 1.08 V and 85 C, ss_bcs slow MOS at 1.08 V and 85 C with bcs passives, and ff_wcs fast MOS at 1.32 V and -40 C with wcs passives:

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Phase margin, fast mode (deg) | 52.9 | | | 48.6 |
| Bandwidth row (GHz) | | 3.10 | 2.99 | |

The fast phase margin falls below 60 degrees where 1.32 V meets -40 C, because the loop gain peaks there, and the bandwidth row reaches 2.99 GHz at ss_bcs. Both are listed as pending; `doc/design_benches.md` (Crossings) has every block's figures at the crossings.

## Pending

`signoff/pending` lists what is not met, with its best figure and reason, and CI prints it:

- **Swing** (213.6 and 286.5 mV at ss_hot and ff_hot against 400 mV, met at tt, ss_cold and ff_cold on the plain extraction; 339.2 mV at tt with the detector's RF units at pre_layout=1). The row is also missed at fast MOS, 1.08 V and 85 C, where the swing is lower than at ss_hot, so 213.6 mV is not its worst figure. No chain run at that crossing is recorded, so no figure is given. At the hot corners the chain does not limit: the four stages give A of 10.0 and 11.8 there against 16.8 to 22.5 elsewhere, because every tail current is fixed by IBIAS and gm falls with temperature. A stage bias that held gm R over temperature is the lever left. Three recorded attempts.
- **Wake** (100.17 ns at ss_hot against 100 ns, from the power-down state). Its figures hold for the bench's phase of the data, with the hold ending on the run of seven ones, and at the hot corners another phase wakes later by whole PRBS periods, so the ff_hot figure is no margin. The 32-bit windows stand 8 to 10% off centre to the end of the run, from the intersymbol interference of the detector's step, which a chain that does not limit carries to the pins. Three recorded attempts from the earlier warm start; it waits for the gain to be held over corners.
- **gain4's own row** (10.00 GHz at ss_hot against 10.15, 93.7% of its schematic figure where the row guards 95%). The finger-by-finger simulation and the output wiring cost it against a node that the buffer's input dominates; the chain's bandwidth row is met. Three recorded attempts.
- **Crossings**: the fast phase margin at ss_cold_hv and ff_wcs, and the bandwidth row at ss_bcs (above), not mended.

The 10 Gb/s eye is a stretch row; it is closed (-359.8 mV at tt) and gates nothing.
