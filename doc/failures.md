# Design failures

Each entry is a failure met while building the chain, with its cause and the fix. The first section covers the drawing of the core, whose figures come from the extracted cells; the next ones the redesign of the gain product (detector step, stage gain and buffer gain) and the first cut, whose figures are from the schematic. Detector figures come from `design/det.sp` and `design/det_ac.sp`, stage and buffer figures from `design/stage.sp` and `design/limiter.sp`, bias figures from `design/bias.sp`, loop figures from `bench/loop.sp`, bandwidth figures from `bench/bandwidth.sp`, and chain figures from `bench/chain.sp`, each run with `signoff sim` at the corner named.

## The drawn core

Figures in this section come from `signoff sim` of the bench named on the extracted cells (the layout keys of `signoff/wairx.toml`, netlists of `signoff extract`) at the corner named, in the work tree or in a scratch copy of it as stated, unless an entry says schematic.

- **The first drawn stages put the bandwidth row at 2.39 GHz at ff_hot**, against 3.04 GHz on the schematic of the same netlists (`bench/bandwidth.sp`). Two causes, taken apart on copies of the extracted netlists with chosen capacitors moved onto VDD and VSS: the devices are simulated finger by finger, which cost about 5% with no wiring at all (2.88 GHz), and the wiring cost the rest, about equally on the inputs and the outputs. The largest single terms were each stage's output-to-tail coupling (22.9 fF a side in gain4), where drain and source strips of the pair ran side by side on Metal1 and Metal2 under tracks that crossed every strip, and the antiphase input-to-output coupling, which the stage gain multiplies. Fixed over bandwidth, attempts 1 to 3 below.
- **The detector's step rose from 51.9 to 72.2 mV at tt on the first extraction, and k fell from 0.69 to 0.59** (`design/det.sp` in a scratch configuration with the detector's layout key). The extracted RF units carry rfmode=1 and keep the kit's gate resistance, but the extraction's pre_layout=0 takes the model's overlap and fringe capacitance from behind that resistance while Magic's capacitance sits in front of it, so the input's real part halves and the balun delivers a larger gate swing for the same -18 dBm (107 against 92 mV, input resistance 11 against 20 ohm). That part was kept as the extracted figure. With the RF units at pre_layout=1 the step returns to the schematic's, and that end is the likelier one (`doc/design_benches.md`, Detector bracket; power-down state and bracket, below). The fall of k came from the wiring on TAP and TAPREF (84 and 79 fF), where each unit's drain and source strips ran on Metal1 and Metal2 over the whole finger beside each other; it cost the wake row at ss_hot (wake, attempt 3).

- **Magic exits with status 0 after an error in its script**, so a broken `layout/wairx_gain.tcl` left the previous GDS in place and make carried on with it. Fix: make deletes Magic's output before the run and fails when the log holds an error line.
- **The chain's trapezoidal rule stalled at its first femtoseconds on the extracted core** ("timestep too small", trouble at the VDD source's branch) at tt, ss_cold, ff_cold, ff_hot and at 10 Gb/s, and not at ss_hot. Replacing any one drawn cell by its schematic let it start, so no single cell was at fault. `option rshunt=1e12` (1 pA/V from every node to ground) let every corner start on one set of netlists but not on the next (tt, ff_cold and 10 Gb/s failed again after the detector's strips changed). Fix: the bench feeds VDD through 10 mohm, 0.3 mV at 30 mA, so that no ideal source sits straight on the core's capacitance; the first 3 ns of the three failing decks then ran (ngspice in a scratch folder), and the whole sign-off run after it. rshunt stays.
- **The first drawn core made the chain run cost 42.8 CPU-minutes at tt** (`signoff sim signoff/wairx.toml chain --corner tt`, scratch copy, loaded machine), against 17 to 22 on the schematic. The extraction simulates every finger as a device: 749 MOS devices against about 220, 365 of them in the four headers' 10 um fingers. Fix: the headers in 30 um fingers (122 devices), the tails in 10 um fingers, and the detector's replica row with two dummy devices at each end instead of nine; 445 devices, and 22.6 to 23.9 CPU-minutes a chain run in `signoff run signoff/wairx.toml` with the six chain runs side by side (22.95 at tt, 24.9 at 10 Gb/s). Headers in 60 um fingers would have cut 60 devices more, but they lowered every stage's gain-bandwidth by 1 to 2% on the schematic and the extraction alike (`bench/stages.sp` at ss_hot), and were not kept.
- **The planted circuit fault of the plan no longer fails the bandwidth row.** Without the loop's gate capacitors XCGP and XCGN the row fell from 3.05 to 2.83 GHz at ff_hot on the schematic of the earlier stages, but it reads 3.15 GHz at ff_hot and 3.16 at ss_hot on the drawn core with the stages of bandwidth, attempt 3. The fault was dropped, since a design is not made weaker to catch it. A second candidate, the line servo's input pair with its gates swapped in the bias, fails the start-up row (259 ns at tt and ss_cold against 100), but that row reruns a 3 CPU-minute bench at five corners; a third, the buffer's outer devices at 0.26 um, left the bandwidth row at 3.15 GHz. The circuit fault is the offset loop's filter capacitor with a digit dropped from its length (a tenth of its area), which fails loop_pm_fast at every corner run (18.7, 2.8 and 40.1 degrees at tt, ff_cold and ss_hot; `bench/loop.sp`, extracted core), a bench of about 16 s a corner.
- **gain4's gain-bandwidth on its drawn cell is 93.7% of the schematic's at ss_hot**, against the 95% that its configuration's row guards. Recorded as gain4_gbw, attempts 1 to 3 below.
- **The pair strips are contacted over 30% of a 10 um finger** to keep drain and source metal short (`layout/wairx_gain.tcl`), and the extraction holds no resistance, so the silicided diffusion's drop to the contacts is not simulated. A hand estimate at 7 ohm per square puts it near 10 mV at the far end of a gain4 finger, a few percent of gm. At 50% coverage gain4's row read 92.9% instead of 93.7% and the bandwidth row about 1% lower. Open: the loss is not in any simulated figure.

## Power-down state, cost gate and detector bracket

Figures in this section come from `signoff sim` of the bench named on the extracted core (`signoff/wairx.toml`) at the corner named, on the netlists of commit adbb0f9 in the work tree, or from `signoff sim design/loop.toml loop_sleep` (schematic stages, detector stand-in) where an entry names that deck.

- **The wake row was measured from a warm state.** The chain sleeps 12 ns between its calibration and the measured wake. The loop's 10 pF filter held its charge through the sleep (it discharges through 2 x 367 kohm, about 7 us differential, and its common mode falls toward gain4's clamped outputs over about 150 ns), so the second wake started from the centring of the first. A part that slept for microseconds would wake from another state, one that no bench had run. Fix: in power-down the filter is cleared by a transmission gate across its plates and both plates are held at VSS, which is where gain4's output clamps would leave them after a long sleep (`ip/wairx_dcoc.spice`, power-down state). The chain deck prints the state at the end of the sleep (filter difference and common mode, VBN, VBP), and `meas/eye.tcl` refuses the figures unless the difference is within 0.5 mV, the common mode and VBN within 10 mV of VSS, and VBP within 10 mV of VDD. Reached at every corner: at most 0.09 mV, 3.8 mV, 1.8 mV and 0.2 mV. From that state the wake reads 24.6, 30.0, 100.2, 17.7 and 45.7 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 23.6, 25.4, 100.4, 15.7 and 45.7 ns from the warm state, so no corner that met the row from the warm state misses it now. Bit errors after EN + 100 ns stay 0 and the swing moved by less than 0.2% at every corner.
- **VBN was still at 173 to 177 mV after the 12 ns sleep at ss_cold and ss_hot**, and VBP 12.8 mV below VDD at ss_hot (`design/loop_sleep.sp`), because a 1 um NMOS discharged the 9 pF of tail gates on VBN and a 1 um PMOS pulled VBP up. Fix: 8 um on VBN and 4 um on VBP; VBN then reads -1.6 and -2.6 mV and VBP is within 0.2 mV of VDD at both corners. In operation both devices are off with the line's voltage across them, a few tens of nA at ff_hot against 250 uA in the line.
- **The filter's clear left 0.44 mV at ss_hot** with a 4 um NMOS in the transmission gate (`design/loop_sleep.sp`), close to the 0.5 mV that the post script allows. Fix: 8 um, 0.23 mV in that deck and 0.09 mV in the chain.
- **Holding the plates at VDD instead was tried and not kept.** gain4's outputs are clamped to VSS in power-down, so a hold at VDD drives 1.32 V across the filter's 367 kohm a side (7 uA at ff_hot, past the power-down row) unless a switch opens the filter from gain4, and the sense pair starts in triode with its gates at VDD. With that switch the wake at tt was 14.9 ns against 13.3 ns for the hold at VSS (`design/loop_sleep.sp`, scratch configuration with each variant of the loop).
- **The start-up bench judged each line against its own final value**, so a bias core stuck at zero would have read as settled. Fix: a second bias block, on a steady supply and always on, gives each line's operating point, and a 10 um tail finger on each VBN line gives one tail current; `bench/startup.sp` judges VBN, VBP's gate drive and the tail current against them within 5%, from a dead supply and again after a run and a sleep. In the CI run of commit f04505d it reads 22.8 ns after the supply ramp and 22.7 ns after the sleep at tt (19.8 to 25.8 ns over the corners), the lines and the tail current equal to the reference within 0.01% at the end of the run.
- **The start-up bench's first timeline cost 22 CPU-minutes at ss_cold and had not ended**, with a 200 ns sleep. The sleeping core took about five iterations a time point there (76.7 thousand iterations for 19.4 thousand points in 300 ns, against 25.5 thousand for 10.0 thousand in the first 160 ns). Fix: a 40 ns sleep; the lines are held in power-down, so a longer sleep reaches no other state. 53.3 thousand iterations at ss_cold and 51.5 thousand at tt (the CI run of commit f04505d).
- **The datasheet's plot script refused the chain runs** once `chain.par` carried the power-down state after `t_start`, because it read the file as `t_start` alone. Fix: `doc/plots.tcl` takes the line as options that include `t_start` (test plots-chain-state); the plots were redrawn from the CI run of commit f04505d.
- **`meas/eye.tcl` accepted "nan" as an option value**, because Tcl's `string is double` takes it. Fix: options are read with the same number test as the waveform's fields (test eye-sleep-garbled).
- **CI gated its cost in CPU-minutes**, and on another host of the same kind it used 348.5 CPU-minutes against its 200-minute gate with no change of design. Fix: every transient run prints ngspice's counts (`rusage all`), and `.ci/run` sums each run's transient iterations times its circuit equations (`meas/cost.tcl`) against a fixed ceiling, failing on a run whose counts cannot be read. It still prints the CPU and wall time.
- **The extracted detector's step stood at the optimistic end.** The plain extraction gives a step 38 to 41% above the schematic's, and with the RF units at pre_layout=1 it returns to within 1% of it (`make bracket`, `doc/design_benches.md`). At that end the chain's swing is 339.2 mV at tt and 157.5 mV at ss_hot, against 445.8 and 213.6 mV on the plain extraction, and the wake at tt reads 107.0 ns (`make bracket-chain`, design runs outside CI on the netlists of commit adbb0f9). The swing row is therefore missed at tt too at the likelier end. This is the gain redesign's case, which sizes the product on the schematic's step.

## Sequencer view at power-up

Figures in this section come from `signoff sim signoff/wairx.toml seq_wake --corner tt` in the work tree (`bench/seq_wake.sp`: the kit's NAND2 clock gate, the bridges and the co-simulated RTL of `ip/wairx.spice`, with the core's output buffers as load).

- **FAST and READY stayed unknown on the first wake after power-up.** With the supply at VDD and EN low from time zero, SEQ_BIAS rose on the second clock edge after EN, but SEQ_FAST and SEQ_READY sat at the output bridge's unknown level (0.6 V) to the end of the 100 ns run, so both seq_wake rows went unmeasured. While EN is low the NAND2 holds the gated clock high, so the synchroniser could only be cleared by EN's falling edge, and the shell's continuous assignment set EN's level to 0 before the sequencer's processes had started. The synchroniser went from unknown to {x,1} and then to 11, and the counter, never clocked while `awake` was low, stayed unknown. The chip's flops clear on the level and do not have the fault. The chain measures its second wake, after a falling EN; `tests/cosim.test` clocks the sequencer without the gate; the Icarus testbench's gated clock starts unknown, and its first rise clears the synchroniser. Fix: the shell takes EN's level from always_comb, which runs once at time zero after the other processes have started, so the clear sees its edge. The first wake then holds FAST for 12 cycles with READY rising as FAST falls (0 ns apart), and HOLD codes 1, 2, 4, 8, 16 and 0 gave 1, 2, 4, 8, 16 and 1 cycles (`--at hold_code=...` on the same deck). The chain's calibration wake, which had run with FAST at 0.6 V, now runs in the fast mode, so the filter carries more charge into the sleep: in the CI run of commit 16986ee the sleep leaves 0.24 and 0.27 mV across it at ss_cold and ss_hot (at most 0.09 mV before, 0.5 mV allowed), the wake at ss_cold reads 28.4 against 30.0 ns, and the swing and the other wake figures moved by at most 0.3 mV and 0.01 ns.

## The model

Figures in this section come from `signoff sim signoff/wairx.toml model --corner CORNER` (`model/bench.tcl` on the extracted core), or from the bench's own decks rerun by hand in a scratch folder at tt where an entry says so.

- **The model's swing was half the transistors' in a short run started from rest.** The first short transistor run began from the operating point with no carrier, so the loop was centred on the "0" level; in 12 ns of fast mode it moved only part of the way (fast crossover 15 MHz), the "1" bits limited and the "0" bits did not, and the transistors gave 241 mV per pin against the chain's 446 at tt. Fix: the operating point is found with the carrier's PRBS mean already at the amplifier's input, through a source in series with DREF that falls to zero as the carrier rises, and the model takes the same source at its noise input. The transistors then give 447.9 mV at tt.
- **One real pole a stage made the model's eye too closed.** Five real poles scaled to the chain's 3.65 GHz fall by 1.4 dB at 2.5 GHz where the transistors' response is flat, and the model's swing came out 1.6 dB low at tt (scratch, tt). Fitting each stage's own response did no better (2.1 GHz for the cascade), because the cross-coupled capacitors give each stage peaking and a feed-forward floor. Fix: the four stages share one second-order section with a zero, fitted to the chain's response from the pair's input to the pins behind the buffer's own pole; the fitted cascade's bandwidth is 3.57 GHz against 3.65 at tt. The zero acts on the stage's input ahead of its limiter, as the capacitors do. At tt (scratch) the section alone gave -1.30 dB, tanh limits fitted over the range that the detector's step drives each stage through rather than the whole DC sweep -1.01 dB, and the zero -0.87 dB.
- **The short run's operating point failed at ss_cold** ("timestep too small" through gmin and source stepping), in fast mode with the centring source. Fix: `.option rshunt=1e12` in the netlist, ahead of the operating point, as the chain bench has it.
- **The noise was sized first on an open loop.** With the offset loop broken for the difference, the flicker and loop-path noise below a few MHz counted in full (134 nV/rtHz at 10 MHz at the pair's input). Fix: `model/noise.sp` runs `.noise` on the chain with the loop closed in slow mode, as in operation; the loop then takes out what lies below its crossover. The closed chain still gives 1.64 mV rms at the detector output at tt, and about 58% of the output noise power lies between 1.6 and 160 MHz, above the slow loop's 3.6 MHz crossover (`model/noise.sp` at tt in a scratch folder, its spectrum integrated by hand).

### model_agreement, attempt 1

The bench as committed first, with the model's detector referred to the delivered power (`signoff sim signoff/wairx.toml model --corner CORNER` at each corner, extracted core). swing_error_db: tt -0.87, ss_hot -0.97, ff_cold -0.88, ff_hot -1.22 dB; ss_cold not measured, its short run's operating point failed (above). Missed at ff_hot. Cause: the detector deck's steady carrier delivered -17.76 dBm and the short run's "1" bits -18.04 dBm for the same generator amplitude (the 0.2 to 0.3 dB difference between a steady carrier and the pattern's bits that the chain bench met before), so the model, driven at the short run's delivered power, took a step about 6% smaller than the transistors' detector gave.

### model_agreement, attempt 2

The model's input is the generator's available voltage, half its EMF, and both runs take the generator amplitude of their own small-signal calibration (0.14101 and 0.14102 V at tt), so that the model and the transistors see one level for one amplitude; a2 for the budget still refers the step to the delivered power. swing_error_db: tt -0.54, ss_cold -0.25, ss_hot -0.49, ff_cold -0.71, ff_hot -0.79 dB (`signoff sim` at each corner). Met at every corner. With the detector's pole then refined between the grid points of its fit, the CI run of commit 09205fc gives -0.60, -0.27, -0.42, -0.72 and -0.77 dB. The model stays low at every corner because its isolated bits are smaller than the transistors' (at tt +150 against +227 mV for a "1" after four zeros), the large-signal edge speed of the stages that the magnitude fit does not hold.

### snr, attempt 1

The first figure, in the same runs as model_agreement, attempt 1, was the decision-point Q of the noisy model's samples, 20 log10 of (mean1 - mean0) / (sigma1 + sigma0), with the intersymbol interference counted as noise. snr_db: tt 11.09, ss_hot 7.78, ff_cold 13.32, ff_hot 8.80 dB, ss_cold not measured. Missed at every corner: the transistors' own short run gives a Q of 13.05 dB at tt with no noise at all, so the figure measured the eye's spread of levels rather than its noise. The reference paper's output SNR (Section II, equation 2) is the signal's power over the noise's. The bench now prints that ratio at the decisions, the noise-free model's samples about their mean over the mean square of what the seeded noise adds to them, which for OOK in Gaussian noise is Q squared, so 17 dB is a Q of 7: 22.7 to 27.0 dB (22.8 to 26.9 dB in the CI run of commit 09205fc). The Q with interference is still printed (eye_q_db, 8.0 to 13.8 dB in that run), and the chain's eye and error rows judge the interference on the transistors.

## Sequencer flow, power-down deck and the model's fault

- **The platform's power grid did not fit the sequencer's core** (PDN-0185: the TopMetal straps had no room) at the flow's default utilisation. Fix: `CORE_UTILIZATION = 20` in `flow/config.mk`.
- **OpenROAD crashed on `sta::max_fanout_violation_count`** in `flow/figures.tcl` when no check report had run before it. Fix: `report_check_types` runs first.
- **The power-down run took about 7 minutes at ff_hot** once the gate-level sequencer (74 kit cells) replaced the clock-entry cell, because `tran 10p 200n` held every step to 10 ps. Fix: steps of up to 100 ps; the figure moved from 1.80 to 1.79 uA and the run took 1.9 CPU-minutes (`signoff sim signoff/wairx.toml powerdown --corner ff_hot`, work tree).
- **Two candidates for the model's fault did not fail a met row.** The bias reference XREF at l = 0.13 um instead of 0.26 um lowered every tail current, but the bandwidth row rose to 3.57 GHz at ss_hot, and the buffer's outer devices at 0.26 um left it at 3.15 GHz (`signoff sim signoff/wairx.toml bandwidth --corner ss_hot`, scratch copy). The feedback pair at 80 um fails it at ff_hot (2.72 GHz) and loop_pm_fast at ff_cold (31.4 degrees), and was kept.

## Redesign of the gain product

Figures in this section come from the design benches named, run with `signoff sim` on the schematic at the corner named.

### Detector

- **The load was turned into a plain resistor.** An rppd load holds the drop over the MOS corners without a servo, but the specification sets a triode PMOS load switched by the three DL bits. Fix: the base load is rppd (1.2 kohm, 0.22 V of drop held within -12% to +5% over the corners) and the DL bits switch triode PMOS legs across it, with code 000 (every leg off) the most sensitive. The benches now drive 000; the first cut's benches drove 011 while the README named 000.
- **Step 27 to 41 mV and S times the pole 98 to 120 mV GHz, against 40 mV and 132 mV GHz.** The rectified current is about 29 uA at tt, and a 0.22 V drop needs a rectified-to-DC ratio of 0.16 that the pair reaches only near weak inversion. With the DOUT node at about 38 fF (gain1 19 fF, the detector 13 fF, wire 6 fF) the pole is 2.9 to 3.7 GHz. Not fixed; recorded against the swing row.
- **k stuck at 0.70 to 0.80 against 0.9.** The gate common mode dips 2.0 to 2.9 mV at a carrier edge and is still 1.2 to 1.7 mV low 200 ps later, which moves the pair's DC current by several percent of the rectified current. Lower gate resistors (2.7 kohm to 0.7 kohm) raised k from 0.68 to about 0.75 for 5% less gate swing. A 1 pF gate-bias capacitor lowered k to 0.71, because the dip recovers through the replica's 1/gm, and doubling the replica lowered the pair current. Not fixed.
- **Part of the step arrived after the bit, because the dummy sat on VGATE.** The carrier's onset pulls the RF gates' common mode down, and the dummy's gates on the bias line did not follow, so DREF did not make up for the late current. Fix: a second 1.4 kohm pair from the RF gates sets DGATE, which carries no current and follows their common mode, and the dummy's gates sit on it; the bias pair rose from 0.7 to 1.4 kohm so that the two load the balun as before. k rose by 0.01 to 0.016 and S by 1 to 2.5% (`signoff sim` of `design/det.sp` at every corner, schematic), and the offset row fell. With the gates behind 1.4 kohm the 20 uA cascode bias rose slowly after BIAS_ON and kicked them, which broke the 6 ns settling; it now carries 60 uA. Tried and not kept: VGATE held by an ideal source (k fell to 0.72, because DREF stopped making up for the error); 0.45 kohm gate resistors (k 0.79, but S fell 9% with the gate swing); twice the replica current (k unchanged, VGATE's dip halved and DREF's help with it); 2.8 kohm to VGATE with 0.93 kohm to DGATE (k 0.78, settling 9.3 ns); a switch that shorted DGATE to VGATE during the wake (its turn-off kicked DGATE by 2.4 mV, settling 8 to 10 ns).
- **A 0.5 pF capacitor on DREF lowered k from 0.75 to 0.65.** It cut DREF's movement from 3.8 to 1.7 mV but stretched it over 0.6 ns, well into the bit. Fix: removed; DREF moves 3 to 4 mV for about 100 ps, and no fix that keeps DREF still within the bit was found.
- **Per-unit instances doubled the chain's cost.** 28 units of 2 um a side, each its own instance as mismatch requires, with 56 dummy and 22 replica units, made 134 RF instances where the first cut had six. Fix: 14 units of 4 um a side (67 RF instances, step 34.5 mV at tt against 34.9). Units of 8 um cut the gate swing from 92 to 84 mV and the step to 28 mV, so they were not kept.
- **The chain would have cost 110 CPU-minutes or more at tt with 67 RF instances.** In the first CI run of this design no chain run had reached the end of its calibration at 59.4 ns after 23 CPU-minutes, so the run was stopped. The dummy and replica units carry no carrier, and the quasi-static model gives them the same operating point. A 36 ns chain run at reltol 1e-3 first seemed to move the step by 6% with it, but at that tolerance the delivered power itself moved by 8%. On `design/det.sp` (0.5 ps steps) the step, k and DREF's movement agree within 0.3% at tt and ss_hot. Fix: the dummy and replica take the quasi-static model (about a third off the cost), and the calibration covers half a PRBS period.
- **The chain's swing followed S k, not S times the pole, and the 1.2 kohm load left part of it unused.** The budget held the DOUT pole near 3.3 GHz, because S times the pole is fixed by the rectified current. But the chain does not limit at -18 dBm, so its swing is the mean high less the mean low, which follows the part of the step reached within a bit, S k; a pole of 2 GHz still leaves 2.1 to 2.8 time constants in a bit. Fix: the base load rose from 1.2 to 1.9 kohm (0.34 V of drop at tt). On `design/det.sp` at every corner (schematic) S rose to 40 to 63 mV and k fell to 0.63 to 0.72, so S k rose by 31 to 36% (tt 35.6 mV against 27.0), and the isolated bits lie (k - 0.5) S = 7.5 to 10.7 mV from the threshold against 7.8 to 9.7 mV before. The pole is 1.66 to 2.24 GHz and S times the pole 86 to 110 mV GHz. The drop, 291 to 339 mV, puts gain1's tail further into triode at the ss corners (111 to 118 mV of drain), which cost gain1 about 5% of its gain there (`design/amp_chain.sp`). 1.6 kohm gave 20 to 23% at the four corners where it was run. The chain's peaking at ss_cold rose from 1.49 to 1.58 dB with the lower input common mode, above the 1.5 dB that the cross-coupled capacitors are held to (`design/amp_chain.sp`); not fixed. Tried and not kept (`design/det.sp` at tt and ff_hot in scratch copies): gate bias resistors of 2.8 and 5.6 kohm, which raised the gate swing by 2 to 8% and S by 4 to 19%, but k fell as much (S k 25.3 to 27.2 mV at tt against 27.0).

### Gain stages and buffer

- **A taper at 25 uA/um** raised A but cut the bandwidth row to 2.0 to 2.4 GHz. Fix: 25 to 30 uA/um in gain2 to gain4, pairs tapered by about 1.43, cross-coupled capacitors at 1.25 fF per um of pair.
- **Cross-coupled capacitors above 1.25 fF per um** peaked the chain by 2 to 4 dB at ss_cold, where the stage gain is highest.
- **A at ff_hot 10.9 against 12.** gm/ID falls by about 15% at 85 C with the tail currents fixed by IBIAS. Not fixed; a tail current that rises with temperature is the remedy.
- **A buffer gain of 0.81 (120 um pairs, 21 mA) failed the offset row (3 sigma 24.8 to 30.2 mV).** The buffer is outside the offset loop, and its pairs alone give 5.8 mV sigma at the pins (a 60-sample run of the buffer with its inputs tied). At a fixed gate length and current that offset does not fall with width, because gm rises as the mismatch falls. Fix: 70 um pairs at 0.15 um and 16 mA, 4.3 mV sigma alone, gain 0.47 to 0.67, driven swing 419 to 567 mV. The offset row is met at -19.1 mV. G of at least 1.0 is given up for it.
- **The buffer's own offset was set by the kit's length error, not by its area.** The mismatch model draws about 2 nm of gate length for each instance whatever its width, and at 0.15 um that dominates: a 60-sample run of the buffer alone gave 5.0 mV sigma at 0.15 um and 2.7 mV at 0.2 um, at the same width and current. Fix: the inner devices, which do not load the input, are 130 um at 0.2 um, and the outer ones 100 um at 0.13 um, with 9 mA tails; gain4 is 1.4 times wider at the same density, so it drives the 160 fF input. G rose to 0.57 to 0.75, the swing from +-64 mV by 13 to 22%, and the offset row fell to 17 to 18 mV (`signoff sim` of `design/limiter.sp` at every corner and of `bench/offset.sp` at tt, schematic). Tried and not kept: more gain in gain4 from longer loads (the loop gain rose to 330 to 360 at ff_cold and the fast margin fell to 54 to 57 degrees); larger cross-coupled capacitors on gain4 (2.6 to 3.1 dB of peaking at ss_cold); buffer inputs of 190 to 330 fF (bandwidth row 2.90 GHz at ff_hot); tails of 460 to 550 um (the pins fell more than 0.55 V at ff and the outer devices left saturation, so G did not rise).
- **A at ss_hot and ff_hot could not be raised within the bandwidth and peaking.** Wider gain2 and gain3 pairs (1.2 to 1.5 times) raised A at ss_hot by up to 30% but put the bandwidth row at 2.2 to 2.9 GHz, because their input loads gain1's output, the slowest node; scaling their cross-coupled capacitors with them peaked the chain by 6.4 dB at ss_cold; a wider gain4 with more cross-coupled capacitance gave 5 to 10% at the hot corners for a bandwidth below 3.05 GHz or 2.2 to 3.6 dB of peaking; 150 ohm of rppd in series with each cross-coupled capacitor cut the bandwidth to 2.45 GHz. Figures from `design/amp_chain.sp` and `bench/bandwidth.sp` (`signoff sim`, schematic) on those trial netlists, which are not committed. Kept: gain1 carries 20% more current into a 0.45 kohm load and gain2 and gain3 have slightly smaller cross-coupled capacitors, which leaves A within 1% and brings the peaking at ss_cold from 1.78 to 1.49 dB and the fast margin at ff_cold from 61.2 to 63.7 degrees.
- **A stage bias that rises with temperature failed the start-up row.** Figures from `design/amp_chain.sp` and `bench/startup.sp` (`signoff sim`, schematic) on that netlist, which is not committed. A second tail on each stage, fed from a new line that carries a PTAT current minus a Vgs/R current, raised A at ss_hot by 21% (12.1 to 14.7) and held the cold corners near 21, but the line settled in 133 ns at ss_hot and about 200 ns at ss_cold, because at the cold corners it carries almost no current by design. A PTAT part alone raised ff_cold's A to 26.5, because the rppd corner moves a Delta-Vgs/R current 1.45 times between ss and ff. Not kept; a stronger core, or a kick that tracks the line's final value, is the way to try next.
- **Wider inner pairs of the fT doubler (240 um)** lowered the gain and the driven swing at ff_hot to 398 mV. **Tails at 0.13 um** halved their current at the same gate voltage. Neither was kept, and the buffer's tails stay out of saturation at the ss corners with the pairs driven hard.
- **The buffer's inner devices at 0.13 um failed the offset row as one instance each** (-21.8 mV, 3 sigma of 60 samples at tt, `bench/offset.sp`), though they gave 6 to 8% more gain per pin at the same current (`design/limiter.sp` at tt, ss_hot and ff_hot). Fix: each of the buffer's four devices is two units, drawn interleaved with its partner, each drawing the kit's per-instance length error; with both devices at 0.13 um the row reads 18.4 mV. Tails of 10.5 and 12 mA with them raised the swing from +-64 mV by 10 to 11% at tt but by 4.5% or less at ff_hot, where the pins fall and the outer devices leave saturation (12 mA with the 0.2 um inner devices cut it there by 14%), for up to 3.8 mW more; not kept.

### Offset loop

- **Loop gain 14 to 33 after the stage gains rose, a spread of 2.3 over the corners.** Fix: 0.25 kohm of source degeneration and longer PMOS sources, whose output resistance rises with temperature, brought it to 30 to 54 with one sense stage.
- **That loop gain left 3.2 mV sigma at the buffer input**, from the detector-to-dummy and gain1 offsets times A/T. Fix: a second sense stage raises T to 82 to 202, and the filter resistors are scaled by the same factor, so the crossovers stay at 13 to 30 MHz (fast) and 1.9 to 4.5 MHz (slow). The buffer input offset fell to 1.9 mV sigma. A second stage with 8 um pairs put a pole near 100 MHz and the fast phase margin fell to 37 degrees; 4 um pairs at 0.26 um fixed it (67 degrees or more).
- **gain1's lower load cut the loop's range to 58 to 68 mV at gain1's input** (`design/amp_signal.sp`, `signoff sim` at every corner, schematic), so +-60 mV forced there leaves 72 mV at ss_cold and 42 mV at ff_cold at the buffer input (`design/loop_range.sp`). The feedback pair's gate drive reaches 361 to 424 mV there and it runs out. The range needed is the detector-to-dummy offset (3 sigma of 19 to 21 mV over 60 samples at tt, ff_hot and ss_cold) and half the largest step (21 mV at ss_cold), about 42 mV, which is covered. Fixed with the detector's 1.9 kohm load, which lowers gain1's input common mode and with it gain1's gm: the range is 61 to 79 mV (`design/amp_signal.sp` at VDD - 0.32 V, every corner) and +-60 mV forced at gain1's input leaves 4 to 14 mV at the buffer input. What it must cover grew with the step to about 60 mV at ss_cold (3 sigma of 28 to 29 mV of detector-to-dummy offset and half of a 63 mV step), within the 71 mV there.
- **The feedback devices take 15.7 to 17.5 fF off each of gain1's outputs** (`design/amp_signal.sp`, `loop_cap_ff`, every corner), against 15 fF in the plan and 13.7 fF in the earlier cut's table. The same bench gives 16.4 fF at tt on the netlists before gain1's change, so the rise came earlier; its cause was not isolated. Fix: the PMOS sources that carry part of the pair's standing current are 8 um instead of 12 um and carry 40% of it instead of 60%, which adds 11 mV to gain1's drop; the loop devices now take 13.1 to 14.9 fF, and the bandwidth row at ff_hot rose from 3.02 to 3.05 GHz (`design/amp_signal.sp` at every corner, `bench/bandwidth.sp` at ff_hot and ss_hot, schematic).
- **The residue when FAST falls grew from 4 to 6.5% to 18 to 28% of the swing** (`design/loop_wake.sp`) with the two-stage sense and the lower buffer gain together; the two were not run apart. The sense stages saturate on the limited data during the hold, so a run of seven ones moves the loop by a fixed large step rather than by one in proportion to the error. Fixed by the filter ahead of the sense stages (below).
- **A 70 kohm sense load** raised T but lost the temperature compensation (24 to 84) and one sample saturated the sense stage. Not kept.
- **The sense stages limited on the data, so the loop centred the sign and not the level** (chain bit errors in the sign-off run of 5c126be; see swing, attempt 1). Fix: the filter moved ahead of the sense stages, where it is passive and carries gain4's common mode to the sense gates, so the stages see only the mean. With that change alone (85 kohm, 565 kohm, 5 pF) the chain at tt made no bit error after EN + 100 ns, woke in 107.3 ns and gave 203.2 mV per pin (`signoff sim ... chain --corner tt`, schematic).
- **That filter left 9 to 11.5% of the swing when FAST fell at tt** (`design/loop_wake.sp`, fast crossover 26 MHz): the correction that a run of seven ones makes is the run's length over twice the closed loop's time constant. Fix: 10 pF and 282 kohm, a fast pole of 94 kHz; the residue is 2.7 to 7.7% at the five corners. 170 kohm with 5 pF slowed the sense gates' common mode, which charges through XRAP alone, and left 14 to 22% at tt; the capacitor was doubled instead of the resistor.
- **The residue when FAST falls is 5.9% at ss_cold and 5.1% at ff_cold** (`design/loop_wake.sp`, every corner, schematic), against 5%, where T and the fast crossover are highest. A 100 kohm XRAP instead of 85 kohm (`design/loop_wake.sp` and `design/loop_parts.sp` at every corner in a scratch copy of the tree, schematic, not committed) lowered the fast crossover by 14 to 15% and the residue to 1.4 to 4.2% at tt, ss_hot, ff_cold and ff_hot, but raised it to 7.6% at ss_cold, where the sense gates' common mode charges through XRAP and had not settled when FAST fell (-8.7% in the window before the switch). Not kept; the residue stays open, and the chain's wake row is met with it.
- **One mismatch sample in 60 put the first sense pair in triode** (offset bench, tt: 25.9 mV at the buffer input, the pair's drain at 0.54 V with 62 mV across it). The PMOS sources carried a fixed current against a 4 um tail, so the output common mode was their difference times 50 kohm, and the tail's mismatch alone moves it by about 70 mV sigma. Fix: PMOS loads that carry the whole tail current, with their gates at the mid-point of the output resistors. At 22 um they needed 0.58 V of gate drive, left 0.14 V across the pair and cut T to 55 at tt; at 88 um (weak inversion) T is 102 to 301 over the corners, and the second stage's pair was widened to 8 um to keep 0.1 V on its tail at ss_cold.
- **The offset row read -20.6 to -23.3 mV with the first versions of the new loop** (60 samples at tt, buffer input 2.1 to 3.8 mV sigma). The first sense pair's offset stands at gain4's output, and the buffer's small-signal gain near balance (about 2.4 from differential input to differential output) carries it to the pins. Fix: a 32 um by 2 um pair and degeneration resistors of 16 times the area: -19.06 mV, buffer input 1.37 mV sigma. A 160 um pair gave -18.6 mV, so the rest is set by the buffer's own pairs. A current on gain1's output that started the threshold at half the step left that current divided by T at the pins, did not lower the residue, and was not kept.
- **The bandwidth row fell from 3.17 to 2.86 GHz at ff_hot** once the feedback pair's gates moved from the 5 pF filter node to the second stage's 10 kohm loads: through the pair's Cgd, gain1's output moved its own gate and the pair fed it back. Fix: about 40 fF from each gate to VSS (3.14 GHz at ff_hot). 96 fF gave 3.21 GHz but left 59.0 degrees of fast phase margin at ff_cold; 40 fF leaves 62.7.

### Chain bench

- **The chain transient stopped at its first step** ("timestep too small" on the bench supply VBENCH) with the redesigned blocks at tt. Fix: the bench supply feeds the IBIAS mirror's diode through 10 ohm; the chain then starts at every corner and at 10 Gb/s.
- **The calibration period began while the bias was settling.** The bias lines settle 21 to 24 ns after EN, and the period started at 26 ns. Fix: the calibration period now runs from 34 to 59.4 ns and the measured wake starts at 69.4 ns, at the same phase to CLK.
- **CI printed no CPU time when the sign-off failed.** `.ci/run` runs under `set -e`, so a failing `signoff run` ended it before the chain's CPU lines and the wall time. Fix: the sign-off's status is kept, both are printed, and CI exits with that status.
- **reltol of 1e-3 in the chain** cut the cost of a 36 ns run at tt by more than half (9.2 against 20.5 CPU-minutes) but moved the delivered power by 8% against 1e-4. Not kept.
- **A chain run cost 47.6 CPU-minutes at tt, against 15.** A profile showed where it went: the chain deck of 26c4201 cut to 22 ns, run by ngspice at tt in a scratch folder with `rusage all` (schematic). Without the carrier the run took 4678 time points, 94% of what the 5 ps ceiling alone gives, so the bit clock and the sequencer's co-simulation add little; the Icarus thread stayed idle. With the carrier it took 53.9 thousand points, 23% of them rejected, at 2.7 iterations a point and about 3 ms an iteration, 80% of it in device evaluation. On the shortened timeline below, gear at trtol 2 took 724 thousand iterations for the whole run. The fixes, each a whole chain run at tt in a scratch folder (ngspice, schematic, netlists of 26c4201), checked against the sign-off run of 174f1b6 at tt (swing 211.2 mV, delivered power -18.04 dBm, wake 56.5 ns):
  - the trapezoidal rule at trtol 7: 42% fewer iterations than gear at 2 on the same run, swing 213.0 mV, delivered power -17.98 dBm;
  - the carrier keyed off until 5 ns before the calibration window and in the sleep, a 6.4 ns calibration window and a run that ends 126 ns after the second EN: the calibrated amplitude moved by less than 0.01%;
  - a 10 ps ceiling, which binds only while the carrier is off.
  Together they cut the run at tt to 18.5 CPU-minutes (374 thousand iterations, with two to four other simulations running). On the netlists of swing, attempt 2 a run cost 19.5 to 22.8 CPU-minutes at the five corners, 19.9 at tt (`.ci/run` of bf1dc3d). trtol 15 (16.0 CPU-minutes) moved the swing by 2.3% and the delivered power by 0.18 dB, and trtol 25 (13.0) by 4.0% and 0.23 dB, so neither was kept; reltol of 1e-3 set after the calibration changed no iteration count. The 15-minute target is not met. Device evaluation at the carrier's step is the floor that is left.
- **The carrier ran for 11 ns where nothing was measured.** It was keyed on 4 ns before the second wake, though the bias starts 6.6 ns after EN, and 5 ns ahead of the calibration window. Fix: it is keyed on 4 ns after the second wake and 2.5 ns ahead of the window. On the netlists of swing, attempt 3 the run at tt took 88.6 thousand time points against 95.6 thousand, with the swing (335.85 against 335.82 mV), the delivered power (-18.070 against -18.069 dBm), the wake and the errors unchanged (`signoff sim signoff/wairx.toml chain --corner tt`, schematic, in scratch copies of the tree). On the committed tree a chain run at tt cost 17.3 CPU-minutes with only its 10 Gb/s run beside it (18.2 for that run), and 21.0 to 22.7 at the five corners in `signoff run` with two more chain runs beside it on eight cores, so the figure rises by about a quarter when the machine is full. The 15-minute target is still not met.
- **The 10 Gb/s run's delivered power read -17.73 dBm** once the trapezoidal rule took larger steps, against -18.00 +- 0.25, and the stretch row went unmeasured. The calibration multiplied the voltage and the current after putting each on the 1 ps grid, while the post script's waveform takes their product on the simulator's own points, and at the larger steps the two differ by about 0.1 dB. Fix: the calibration forms the product first, as the post script's waveform does; the 10 Gb/s run then reads -17.82 dBm and the 5 Gb/s run at tt -18.07 dBm (-17.97 before; `signoff sim signoff/wairx.toml chain --corner tt` on the netlists of swing, attempt 2, schematic). The 10 Gb/s run was already 0.2 dB high with gear (-17.81 dBm in the sign-off run of 174f1b6); that offset is not explained.

## Attempts on missed rows

Each attempt names what changed and the figure at every corner from the run that gave it: `.ci/run` on a clean clone (`signoff run signoff/wairx.toml`, schematic), of commit 5c126be for the first attempts and of commit 174f1b6 for wake, attempt 2. Swing, attempt 2 comes from `signoff sim signoff/wairx.toml chain --corner CORNER` at each corner on the netlists and chain bench committed with it, the runs that `signoff run` repeats in CI. Swing, attempt 3 comes from `signoff run signoff/wairx.toml` (schematic) in a scratch copy of the tree, with the detector and buffer committed with it and the offset loop and chain bench of 0216a76.

### swing, attempt 1

What changed from the first cut (22.0 to 60.8 mV): the detector's node was shrunk and its units written one by one (S 27 to 41 mV, k 0.70 to 0.80), gain1 cut to a 12 um pair, the four stages retapered (A 10.9 to 20.2 against 8.0), and the buffer set to 16 mA with 0.15 um pairs (G 0.47 to 0.67), its gain held down by the offset row. Swing per pin (mV): tt 194.7, ss_cold 202.9, ss_hot 111.1, ff_cold 259.0, ff_hot 115.9. Bit errors after EN + 100 ns: tt 11, ss_cold 41, ss_hot 36, ff_cold 0, ff_hot 0. Delivered power -18.01 to -18.07 dBm. The swing rose about fourfold at tt but stays short, and the chain now makes bit errors after EN + 100 ns at several corners, so the function rows that the first cut met are missed in this run. The eye is not centred: at tt the 32-bit windows from 112 ns to the end sit 32 to 47% off centre (highs near +340 mV, lows near -10 to -74 mV, differential). The two sense stages saturate on gain4's limited +-0.5 V, so the loop balances the time spent above and below the threshold rather than the mean level, and with the detector's slow tail (k 0.70 to 0.80) that leaves the threshold near the "0" level. A linear sense path (attenuation ahead of a degenerated first stage, and the added gain after the filter, where the data is already averaged) is the next step.

### wake, attempt 1

What changed: the hold still ends on a run of seven ones, the calibration period moved after the bias settles, the loop gain rose to 82 to 202 with a second sense stage, and the filter was scaled to keep the crossovers at 13 to 30 MHz (fast) and 1.9 to 4.5 MHz (slow). Wake: no figure at any corner. No bit after which every 32-bit window is centred within 10% was found in any of the five runs, for the centring fault named under swing, attempt 1. The loop wake bench gives 18 to 28% of the swing left when FAST falls (budget 5%).

### Swing after the offset loop's repair (not an attempt on the swing)

The sign-off run of 174f1b6 changed only the offset loop (wake, attempt 2), not the gain product. Swing per pin (mV): tt 211.2, ss_cold 270.1, ss_hot 119.5, ff_cold 271.9, ff_hot 117.9, a few percent above attempt 1 because the eye is now centred and the pins no longer sit near one level. The row stays pending on one recorded attempt.

### swing, attempt 2

What changed: the buffer's inner devices take a 0.2 um gate and its outer devices are 100 um at 0.13 um with 9 mA tails, so that its gain rose to 0.57 to 0.75 per pin while its own offset fell; gain4 is 1.4 times wider to drive the larger input; the dummy's gates follow the RF gates' common mode through DGATE (k 0.71 to 0.82, S 27 to 42 mV); gain1 carries more current into a lower load, which holds A (11.3 to 21.1) and the loop's margins. The chain bench now integrates with the trapezoidal rule and a shorter timeline, which moved the swing at tt by less than 1% on the earlier netlists. Swing per pin (mV): tt 253.6, ss_cold 333.5, ss_hot 150.5, ff_cold 317.6, ff_hot 141.1, against 211.2, 270.1, 119.5, 271.9 and 117.9 before. Bit errors after EN + 100 ns: 0 at every corner. Wake (ns): tt 56.3, ss_cold 56.6, ss_hot 25.4, ff_cold 57.3, ff_hot 30.5. Delivered power -17.99 to -18.09 dBm. The offset row reads 17.2 mV (3 sigma at tt), the bandwidth row 3.05 to 3.37 GHz. The swing rose by 20 to 26% but stays short by 1.2 to 2.8 times. At the hot corners A is 11 to 12 and the gate swing, the balun and the DOUT pole hold S k near 21 to 26 mV; the swing there would need a larger stage gain-bandwidth than the four stages reach at the bandwidth row, or a stage current that rises with temperature whose line starts within the start-up row (see the stage bias line above).

### swing, attempt 3

What changed: the detector's base load rose from 1.2 to 1.9 kohm (0.34 V of drop at tt), because the chain does not limit and its swing follows S k rather than S times the pole: S is 40 to 63 mV, k 0.63 to 0.75 and S k 31 to 36% higher, with the DOUT pole at 1.7 to 2.2 GHz (`design/det.sp`). The buffer's inner devices take 0.13 um like its outer ones, and each of its four devices is two interleaved units, so that the kit's per-instance length error averages over both: G is 0.60 to 0.81 per pin, 6 to 8% higher. Swing per pin (mV): tt 335.8, ss_cold 402.3, ss_hot 193.2, ff_cold 416.5, ff_hot 201.1, against 253.6, 333.5, 150.5, 317.6 and 141.1 before: met at ss_cold and ff_cold. Bit errors after EN + 100 ns: 0 at every corner. Wake (ns): tt 81.6, ss_cold 81.4, ss_hot 46.2, ff_cold 81.3, ff_hot 55.9, met at every corner, but one PRBS period later than before at tt, ss_cold and ff_cold (`doc/design_benches.md`, offset loop). Delivered power -17.99 to -18.09 dBm. The offset row reads 18.4 mV (3 sigma at tt), the bandwidth row 3.02 to 3.36 GHz, the power 38.8 mW, and the 10 Gb/s stretch eye fell from -111 to -266 mV (it gates nothing) with the slower DOUT pole. The row stays pending with these figures. Two changes committed with this attempt, the loop's 8 um PMOS sources (above) and the chain bench's later carrier key (chain bench), moved the swing by +0.2 to +0.5% in the sign-off run of the committed tree: tt 336.8, ss_cold 403.3, ss_hot 194.2, ff_cold 417.8, ff_hot 201.8 mV.

Analysis. At tt and the hot corners the chain still does not limit. At ss_hot and ff_hot S k is 29 to 33 mV, A 11.2 to 11.3 and G 0.60 to 0.68 per pin, which gives about 200 mV, and 400 mV needs twice that product. Each factor is held by another row:

- A by the four stages' gain-bandwidth at the bandwidth row, which is 3.02 GHz at ff_hot in that run (3.05 GHz with the loop's 8 um sources). Wider or longer-loaded stages, larger cross-coupled capacitors and gain4 variants all cost the row or peaked the chain (swing, attempt 2, and the stage entries above), and a stage current that rose with temperature failed the start-up row.
- G by the offset row, now 18.4 mV against 20, and by the pins' headroom at ff, where more tail current lowers the gain.
- S k by the rectified current into the DOUT node. A still larger load would put gain1's tail further into triode at ss and bring the isolated bits nearer the threshold.

Closing the row at the hot corners needs more gain-bandwidth per stage than these resistive-load stages give at the bandwidth row, or a fifth stage, which the specification does not allow.

### wake, attempt 2

What changed: the offset loop's filter moved ahead of its two sense stages (85 kohm and 282 kohm a side, 10 pF, FAST shorting the 282 kohm), so that they amplify the mean of gain4's output and the loop centres the level rather than the sign; the first sense stage got PMOS loads that set their own common mode and a 32 um by 2 um pair; the feedback pair's gates got 40 fF to VSS. The loop gain is 102 to 301 and the fast crossover 8 to 29 MHz; the loop wake bench leaves 2.7 to 7.7% of the swing when FAST falls. Wake (ns): tt 56.5, ss_cold 81.5, ss_hot 31.7, ff_cold 81.5, ff_hot 31.5, met at every corner. Bit errors after EN + 100 ns: 0 at every corner, so function_tt and function are met again.

### wake, attempt 3

The row was met on the schematic (46 to 81 ns) and missed on the first extracted core: at ss_hot no bit was found after which every 32-bit window stays within 10% of centre (the last window stood 10.6% off), while tt, ss_cold, ff_cold and ff_hot woke in 56.0, 45.2, 15.8 and 48.9 ns (`signoff run signoff/wairx.toml`, extracted, before this attempt; swing 420.3, 422.0, 197.1, 559.2 and 268.8 mV). The detector's k had fallen from 0.64 to 0.54 at ss_hot with TAP's wiring, and with it the intersymbol interference that moves a window's centre rose. What changed: each unit's strips are contacted over the middle half and stay on Metal1 up to their own track (TAP 84 to 39 fF, k 0.61 at ss_hot), and the replica row lost its padding. Wake (ns): tt 23.6, ss_cold 25.4, ss_hot 100.4, ff_cold 15.7, ff_hot 45.7 (`signoff run signoff/wairx.toml`, extracted core). Missed at ss_hot by 0.4 ns: the windows there stand 8 to 10% off centre to the end of the run (9.8% in the last), so the wake is set by where the last window above 10% ends. Bit errors after EN + 100 ns: 0 at every corner; swing tt 445.8, ss_cold 445.6, ss_hot 213.3, ff_cold 582.2, ff_hot 286.3 mV. The row stays pending with 100.4 ns. Moving the TAP and TAPREF tracks apart was tried and broke the cascode's TAPREF connection (DRC and LVS), and was not finished.

### bandwidth, attempt 1

The row was met on the schematic (3.05 to 3.37 GHz) and missed on the first drawn stages (2.39 GHz at ff_hot). What changed: the pair's strips each meet only their own track (sources drop to TAIL below the contacts, drains rise to the outputs above), only the middle 30% of a 10 um strip is contacted, the input tracks run below the gate row and never under a drain, the output tracks sit 1.5 um apart and the output jogs 2 um apart; and the routes between cells took estimates sized from the drawn ports (DOUT, DREF, O2 and O3 from 6 and 5 fF to 1 fF, O1 and O4 kept at 8 and 10 fF). gain4's output-to-tail coupling fell from 22.9 to 7.6 fF and its antiphase input-output coupling from 3.2 to 1.2 fF. Bandwidth row: ff_hot 2.52 GHz, ss_cold 2.83 GHz (`signoff sim` of `bench/bandwidth.sp`, extracted stages, in a scratch configuration); tt, ss_hot and ff_cold were not run. Missed. Removing every extracted wiring capacitor of one stage at a time gave 2.60 to 2.63 GHz at ff_hot, so no single stage held the rest.

### bandwidth, attempt 2

What changed, on the drawn stages of attempt 1: each load 3 um wide instead of 6 um at the same resistance (less of the rppd's own capacitance on the output), gain1's load 15% lower, and the cross-coupled capacitors of gain2 and gain4 1.3 times larger in area. Bandwidth row (GHz, peaking in dB): tt 3.23 (0.83), ss_cold 3.16 (3.23), ss_hot 2.98 (0.83), ff_cold 3.28 (1.25), ff_hot 3.07 (0.53), with A 9.5 to 17.5 (`signoff sim` of `bench/bandwidth.sp` with a peaking measure added, extracted stages, in a scratch copy of the tree). Missed at ss_hot, and the chain peaked by 3.2 dB at ss_cold. Variants of the same run: capacitors 1.2 to 1.45 times on other stages gave ss_hot 2.97 to 3.00 GHz with 3.1 to 5.2 dB of peaking at ss_cold; without gain4's larger capacitors the peaking fell to 2.3 dB and ff_hot to 2.92 GHz. The stage gain spread over temperature sets the limit: capacitors that hold the hot corners over-neutralise the cold ones.

### bandwidth, attempt 3

What changed: more stage current and lower loads, which buy gain-bandwidth where larger capacitors only buy peaking. The tails are 60, 110, 150 and 350 um (10 um fingers, which run about 10% denser than the VBN line's 5 um ones, so the stage currents rose by about 1.3 times), the loads are 3 um wide (4 um in gain4) at 0.85 of the earlier resistance, the cross-coupled capacitors of gain2 to gain4 are 1.15 times larger in area, and the headers keep their widths in 30 um fingers. Bandwidth row (GHz): tt 3.62, ss_cold 3.56, ss_hot 3.26, ff_cold 3.66, ff_hot 3.34, met at every corner on the extracted core (`signoff run signoff/wairx.toml`); the peaking is 0.5 to 2.0 dB, most at ss_cold (the same deck with a peaking measure, scratch configuration). A from DOUT-DREF to gain4's output is 10.0 to 22.5 (11.2 to 20.1 before), power 43.0 mW at tt (38.8 before), and the fast phase margin at ff_cold 63.0 degrees. Tails of 70, 120, 160 and 390 um gave 3.33 to 3.81 GHz but A up to 27.4 at ff_cold, where the fast phase margin fell to 59.5 degrees; not kept.

### gain4_gbw, attempt 1

The row of `signoff/wairx_gain4.toml` holds gain4's gain-bandwidth in the core, the buffer as load, at 95% of the schematic's figure at ss_hot. On the layout of bandwidth, attempt 1 (earlier sizes) gain4 gave 9.15 GHz against the schematic's 9.94 (92.1%; `signoff sim signoff/wairx_gain4.toml stages --corner ss_hot`, the other corners not run). Missed; gain1 to gain3 were at 93 to 94% then.

### gain4_gbw, attempt 2

With the sizes of bandwidth, attempt 3 and every pair strip contacted over half its finger, gain4 gave 9.92 GHz against the schematic's 10.68 (92.9%) at ss_hot (`signoff sim signoff/wairx_gain4.toml stages --corner ss_hot`, the other corners not run); moving gain4's OUTN track from 1.5 to 3.0 um above OUTP changed it by less than 0.1%. Missed.

### gain4_gbw, attempt 3

gain4's pair in 17.5 um fingers (8 a side instead of 14, schematic and layout) gave 10.18 GHz against 10.87 (93.7%) at ss_hot (the same command, the other corners not run, not kept), and the final layout, 10 um fingers contacted over 30%, gives 10.00 GHz against 10.68 (93.7%) at ss_hot and 10.8 to 13.9 GHz at the other corners (`signoff run signoff/wairx_gain4.toml`). Missed at ss_hot. Analysis, on copies of the extracted netlist with chosen capacitors moved onto VDD and VSS: with no wiring capacitance at all gain4 gives 10.40 GHz (97.4%), so the finger-by-finger simulation costs 2.6% and the wiring 3.9%. Removing only the output-to-tail coupling (7.6 fF a side) gives 10.15 GHz, only OUTP to OUTN (3.0 fF) 10.11, only the outputs to VSS 10.07, and all of the outputs' 10.41. The output node carries the buffer's 172 fF, so gain4 has the least node of its own to spare. The row stays pending with 10.00 GHz; the chain's bandwidth row, which is the specification's, is met at every corner.

## First cut

### Detector

- **Step far below budget (6 to 14 mV against 45 mV).** The RF gate model of sg13_lv_nmos gives the pair a series resistance of about 13.5 ohm with 42 fF (a Q of about 6 at 50 GHz), so the bench balun delivers 90 to 106 mV differential to the gates rather than the 140 to 173 mV of a lossless load. At 10 uA/um the pair's current rose only 6 to 9%. Fix so far: the pair moved to 2 to 3 uA/um (moderate inversion), which doubled the step to 12 to 31 mV. The step is now bounded by the output pole at ss_hot, and the row that needs it (swing) stays pending.
- **One multi-finger instance gave 54 mV at the gates.** The RF model adds a fixed gate resistance to each instance whatever its width. Fix: the pair is 25 parallel units a side.
- **Input capacitance read as 17 fF.** The parallel form of the admittance was taken, but the gate is a series R and C at 50 GHz. Fix: the design bench prints the series form.
- **The detector woke in about 75 ns.** Its gate bias line (600 fF of cap_cmim and the dummy's gates) was charged by a 5 uA replica source, so the first chain run showed no data until 110 ns after EN. Fix: a four-unit replica at 20 uA and a 216 fF cap; the line now settles within about 10 ns.
- **Replica cascode starved its source at ss_cold**, running the pair at 0.6 mA a side. Fix: the cascode bias has its own diode stack.
- **A source-follower replica loop failed at ss_cold.** The follower's Vgs with body effect pushed the replica drain to 1.07 V and the pair fell to 0.24 uA/um. Fix: dropped in favour of the diode stack.
- **0.87 GHz output pole at ss_hot with a 2.8 um load leg.** The triode leg is near saturation there and its incremental resistance is 1.35 times the DC value. Fix: 5 um leg and smaller DL legs (0.2, 0.4, 0.8 um).

### Gain stages and buffer

- **A 120 um PMOS header dropped 106 mV.** A triode sg13_lv_pmos at l = 0.26 um needs 4 to 5.5 kohm um. Fix: 480 um, the most the leakage budget allows, still 21 to 34 mV.
- **Cross-coupled capacitors judged on a lone stage.** On one stage with its next stage as load, a capacitor larger than about 0.7 Cgd lowered the bandwidth, so the first cut kept them small. In the chain each stage's capacitors also unload the stage ahead, and the bandwidth row rose from 2.73 to 3.37 GHz at its worst corner when they grew to about three times Cgd (45 fF on gain2 and gain3, 37 fF on gain4), with no peaking. Fix: sized on the chain's bandwidth bench, not on the lone stage.
- **gain1 gave 1.0 instead of 1.7.** The plan ran the offset loop's 1.2 mA through gain1's loads and cut gain1's tail by that much, so gain1's gm fell while its load resistance was set by the whole current. Fix: the loop's feedback pair carries 0.6 mA, PMOS sources from VBP supply its standing current, and gain1's loads carry only gain1's own 1.8 mA (gain 1.52). The sources add drain capacitance on gain1's outputs, whose pole is now 4.4 GHz and limits the bandwidth row (2.39 GHz at tt). Without them gain1 reaches 6.4 GHz at a gain of 1.25 (2.71 GHz overall); we kept the gain.
- **Chain bandwidth 2.15 to 2.65 GHz with 20 uA/um stages.** A stage at 20 uA/um and 0.175 V reaches about 12 GHz of gain-bandwidth at ss_hot, and gain1 (narrow, with the loop's devices on its outputs) drove a 75 um gain2 with a pole at 4.4 GHz. More stages were rejected because the specification fixes four, and cross-coupled negative-resistance loads and a Cherry-Hooper stage gave less gain-bandwidth than a plain pair. Fix: gain2 to gain4 run at 40 uA/um with a 0.25 V drop, which halves their input capacitance and raises a stage's gain-bandwidth by about 40%, and gain4 is a 50 um pair. The row then read 2.73 to 3.34 GHz, short at the ss corners, where the tails run at 100 to 170 mV and out of saturation; larger cross-coupled capacitors closed the rest (above).
- **The buffer leaked 2.6 uA at ff_hot.** gain4's outputs stayed high in power-down, so the buffer pairs sat on over their off tails. Fix: small NMOS clamps pull every stage output to VSS in power-down (0.60 uA now).
- **Buffer tails near triode at ss with gain4 switched.** Each inner device carries the whole tail with its gate at the input common mode. Wider inner devices raised the swing by 19 mV but the leakage by 0.2 uA, so they stayed at 70 um.

### Bias and offset loop

- **The 100 uA reference diode settled the 9 pF VBN line in about 10 ns a time constant.** Fix: the line has its own diode at 2.5 times the current and a start-up kicker.
- **VBN drifted by up to 28 mV from the reference over corners** through channel-length modulation of the copies that feed it. Fix: a slow servo with a trim PMOS.
- **The servo wound up during the start-up kick and VBN overshot by 60 mV.** Fix: the servo is held while the kicker runs, and its cap returns to VBP.
- **An NMOS switch on IBIAS dropped 0.5 V at ss_cold.** Fix: a transmission gate.
- **First slow pole at 37 kHz** from miscounted rppd squares. Fix: the length was corrected.
- **Resistor-loaded sense stage gave a loop gain of 10.** Fix: PMOS sources from VBP carry most of the sense current.

### Sequencer and benches

- **FAST lasted half of HOLD through d_cosim.** Each input change reaches the Verilog through an unknown value, and 0 to X to 1 counts as two rising edges. Fix: the co-simulation shell passes only settled ones to the sequencer, and `tests/cosim.test` runs five hold codes through ngspice.
- **The chain run lost its sequencer after `reset`.** An Icarus co-simulation cannot be run twice in one ngspice process, so the second transient ran with no sequencer. Fix: the calibration stops the transient at 34 ns, sets the generator and resumes; EN sleeps the part and wakes it again for the measured run.
- **pin_dbm 0.22 dB off after a CW calibration.** The power that a CW run delivers and the power over the middle of the "1" bits of the pattern differed by about 0.2 dB, in opposite directions at 5 and 10 Gb/s (-18.22 and -17.82 dBm); the cause was not isolated. Fix: the calibration runs on the pattern itself and measures the middle half of its "1" bits, as the post script does.
- **pin_dbm -17.69 dBm at ss_cold.** The calibration period began 22 ns after EN, while the detector's input was still settling (the delivered power rose by 1 dB across that period at ss_cold), so the generator was set low. Fix: the calibration period starts 40 ns after EN and covers one whole PRBS period.
- **A chain run with no open eye printed no figures at all.** `meas/eye.tcl` stopped on the missing wake, so the errors, swing and power of that run were lost with it. Fix: with no wake it leaves `wake_ns` out, so that row fails as unmeasured, and it still prints the other figures. `tests/eye.test` (eye-swapped-pins) covers it.
- **The chain transient stopped at its first time point** ("timestep too small") with the full carrier applied at t = 0. Fix: the carrier ramps up over 0.5 ns.
- **A `>` in an ngspice control expression was taken as a redirection.** Fix: `gt`.
