# Design benches

These benches check each block against its budget with its real neighbour as load. They are not locked rows. Every figure below is one `signoff sim design/CONFIG.toml BENCH --corner CORNER` run on the schematic of the netlists committed with this file (no layout exists yet), the runs that `make design` makes, here run four at a time. The crossings come from `make crossings` and the mismatch runs from `make mismatch`, both on the same netlists.

## Gain product

The swing is the product S k A G. The budget asked for S of at least 40 mV, k of at least 0.9, A of at least 12 and G of at least 1.0, which predicts 430 mV per pin at ss_hot. The built chain falls short on S, k and G at most corners, and on A at the hot corners, as the table shows. The buffer's gain is bounded by the offset row, because its pairs sit outside the offset loop, and by the bandwidth row, because its input loads gain4 (`doc/failures.md`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| S, detector step (mV) | 35.0 | 42.3 | 34.9 | 33.3 | 26.9 | 40 |
| DOUT pole with gain1 as load (GHz) | 3.20 | 2.85 | 2.81 | 3.60 | 3.67 | 3.3 |
| S times the pole (mV GHz) | 112 | 121 | 98 | 120 | 99 | 132 |
| k, isolated "1" | 0.77 | 0.71 | 0.73 | 0.79 | 0.79 | 0.9 |
| k, isolated "0" | 0.79 | 0.74 | 0.75 | 0.81 | 0.82 | 0.9 |
| A, DOUT-DREF to gain4's output | 16.2 | 21.1 | 12.1 | 19.2 | 11.3 | 12 |
| gain4 limit, differential (mV) | 559 | 550 | 551 | 554 | 549 | 450 to 550 |
| G, per pin for each volt (small signal) | 0.68 | 0.65 | 0.57 | 0.75 | 0.63 | 1.0 |
| Buffer swing per pin, driven hard (mV) | 575 | 549 | 501 | 574 | 499 | 440 |
| Bandwidth row (GHz) | 3.33 | 3.37 | 3.18 | 3.17 | 3.05 | 3.0 (aim 3.15) |

S, the pole, k and the drop come from `design/det.sp` and `design/det_ac.sp`, A from `design/amp_chain.sp` (it equals `gain_to_buffer_input` of `bench/bandwidth.sp`), the limit, G and the driven swing from `design/limiter.sp`, and the bandwidth row from `bench/bandwidth.sp`.

## Detector (`design/det.sp`, `design/det_wake.sp`, `design/det_ac.sp`, `design/det_cap.sp`, `design/det_pd.sp`)

The generator is calibrated to -18 dBm into the bench balun (delivered -17.98 to -18.00 dBm). An isolated "1", 2.5 ns of carrier and an isolated "0" follow. Code 000 is used throughout. The dummy's gates sit on DGATE, the midpoint of a second resistor pair from the RF gates, so DREF follows the gates' common-mode error after a carrier edge.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gate amplitude, differential peak (mV) | 92 | 90 | 95 | 86 | 91 |
| Gate common-mode dip at the edge (mV) | 2.30 | 2.71 | 2.29 | 2.29 | 1.96 |
| Common-mode error 200 ps after the edge (mV) | 1.42 | 1.63 | 1.45 | 1.33 | 1.16 |
| DREF movement (mV) | 3.9 | 4.8 | 3.7 | 4.1 | 3.1 |
| Load drop (mV) | 226 | 194 | 220 | 216 | 223 |
| Input capacitance, series (fF) | 36.6 | 37.1 | 34.8 | 39.5 | 37.2 |
| Capacitance at DOUT, detector / gain1 (fF) | 14.1 / 18.8 | 12.8 / 20.1 | 13.6 / 19.3 | 14.0 / 19.4 | 13.8 / 18.7 |
| Settling after BIAS_ON, within 1 mV (ns) | 5.5 | 5.8 | 5.2 | 5.7 | 4.0 |
| Cell current (mA) | 0.48 | 0.36 | 0.42 | 0.51 | 0.52 |
| Leakage with BIAS_ON low (uA) | 0.001 | 0.000 | 0.001 | 0.004 | 0.043 |

The drop is 216 mV on average and within -10% to +5% of it over the corners. With the dummy on DGATE, k rose by 0.01 to 0.016 and S by 1 to 2.5% against the dummy on VGATE; DREF now moves a little more, with the error it makes up for. Two experiments with behavioural sources (not in the IP, not committed) bound what is left: an ideal common mode at the pair's gates gives k of 0.90 at tt, so the balun and the DOUT pole alone hold k near 0.9, and an ideal copy of the gate common mode on the dummy's gates gives 0.86.

## Gain stages (`design/amp_chain.sp`, `design/amp_signal.sp`, `design/stage.sp`)

The four stages in place, from the detector to the buffer, with the loop's devices on gain1's outputs.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Stage gains, gain1 / gain2 / gain3 / gain4 | 1.69 / 2.04 / 2.09 / 2.25 | 1.80 / 2.14 / 2.26 / 2.42 | 1.55 / 1.89 / 1.97 / 2.09 | 1.77 / 2.11 / 2.17 / 2.37 | 1.54 / 1.87 / 1.91 / 2.06 |
| Stage bandwidths in place (GHz) | 4.5 / 5.1 / 4.8 / 5.2 | 4.1 / 4.6 / 4.5 / 4.5 | 4.1 / 4.6 / 4.4 / 4.8 | 4.6 / 5.5 / 5.0 / 5.6 | 4.7 / 5.6 / 5.0 / 6.1 |
| gain2 x gain3 x gain4 | 9.6 | 11.7 | 7.8 | 10.9 | 7.3 |
| Peaking of the chain (dB) | 0.93 | 1.49 | 0.57 | 1.33 | 0.59 |
| gain1 input from DOUT (fF) | 18.3 | 19.5 | 18.9 | 18.9 | 18.3 |
| Loop devices on each gain1 output (fF) | 16.4 | 15.8 | 15.7 | 17.5 | 17.2 |
| Loop range at gain1's input (mV) | 62 | 58 | 68 | 59 | 68 |
| Tail drains at balance, gain1 to gain4 (mV) | 276 / 288 / 335 / 326 | 165 / 146 / 197 / 182 | 177 / 187 / 228 / 215 | 393 / 411 / 459 / 451 | 417 / 446 / 494 / 487 |
| Tail current against a saturated copy, full signal | 1.03 / 0.86 / 0.90 / 1.29 | 0.90 / 0.75 / 0.83 / 1.19 | 0.92 / 0.76 / 0.83 / 1.19 | 1.10 / 0.92 / 0.96 / 1.37 | 1.13 / 0.94 / 0.97 / 1.36 |
| Stages and buffer (mW) | 37.7 | 27.6 | 28.2 | 46.2 | 47.6 |

The tails' saturation voltage is 179 to 242 mV, so every stage runs its tail in triode at ss_cold, and gain1 and gain2 at ss_hot. The full-signal ratio of gain1 and gain4 exceeds 1 where the stage's output common mode rises with the signal and the tail's drain with it. gain1 carries more current at a lower load than before (50 um tail, 0.45 kohm), which lowered the loop gain by about 10% at every corner and lifted the fast phase margin at ff_cold from 61.2 to 63.7 degrees; gain4 is 1.4 times wider at the same current density, and its pair runs at a lower density still (140 um).

## Buffer (`design/limiter.sp`)

gain3 and gain4 into the buffer, with 50 ohm and 60 fF on each pin. The outer devices of the fT doubler (gates on the input) are 100 um at 0.13 um, and the inner ones (gates on the midpoint) 130 um at 0.2 um.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Current from VTERM (mA) | 17.7 | 14.2 | 14.4 | 19.7 | 19.9 |
| Input capacitance (fF) | 159 | 158 | 145 | 177 | 159 |
| Tail drain, driven hard (mV) | 185 | 76 | 95 | 310 | 318 |
| Swing per pin from +-64 mV into gain3 (mV) | 356 | 387 | 275 | 404 | 276 |

The buffer's tails leave saturation when it is driven hard at both ss corners (saturation voltage 182 and 237 mV there). The kit's mismatch model draws a length error of about 2 nm for each instance whatever its area, which at short gates sets most of the buffer's own offset; in a 60-sample run of the buffer alone (a scratch deck, not committed) 0.2 um devices gave 2.7 mV sigma at the pins where 0.15 um devices of the same width and current gave 5.0 mV. The inner devices do not load the input, so they take the longer gate.

## Bias (`design/bias.sp`)

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Settling after BIAS_ON, every line within 5% (ns) | 18.7 | 19.5 | 22.0 | 15.5 | 18.0 |
| Current including IBIAS (uA) | 452 | 423 | 433 | 466 | 472 |
| IBIAS in power-down (V) | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |

## Offset loop (`design/loop_parts.sp`, `design/loop_range.sp`, `design/loop_wake.sp`)

The filter sits ahead of the two sense stages, so that they see only the mean of gain4's output; the feedback pair's gates are on the second stage's loads. The loop gain is broken at the sense inputs, as in the locked loop bench. Each figure is one `signoff sim design/loop.toml BENCH --corner CORNER` run.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loop gain T | 178 | 291 | 107 | 256 | 97 |
| Fast-mode crossover (MHz) | 15.9 | 21.2 | 7.9 | 27.6 | 10.7 |
| Slow-mode crossover (MHz) | 3.8 | 5.2 | 1.9 | 6.7 | 2.5 |
| Phase margin, fast / slow (deg) | 72.7 / 82.4 | 65.6 / 78.6 | 80.6 / 86.2 | 63.7 / 77.7 | 79.3 / 85.7 |
| Slow pole (kHz) | 21.4 | 17.9 | 17.5 | 26.5 | 26.0 |
| Residual at the buffer input with +-60 mV forced at gain1's input (mV) | 11.5 | 72.0 | 10.0 | 42.1 | 9.7 |
| Feedback gate drive with +60 mV forced (mV) | 332 | 361 | 236 | 424 | 251 |

The loop gain is 97 to 291, above the plan's 30 to 60, on purpose: the offsets ahead of gain1 reach the buffer input divided by T. The spread of about 3 comes in equal parts from the four stages and the sense stages, whose gain rises with cold. gain1's lower load resistance lowered both T and the loop's range: the feedback pair now covers 58 to 68 mV at gain1's input (`design/amp_signal.sp`), so +-60 mV is out of range at ss_cold and ff_cold, where the residual above shows the pair run out. What the range must cover is the detector-to-dummy offset (3 sigma of 19 to 21 mV at the three mismatch corners below) and half the largest step (21 mV at ss_cold), 42 mV in all. The feedback devices now take 15.7 to 17.5 fF off each of gain1's outputs (`loop_cap_ff`), against the 15 fF of the plan and the 13.7 fF that the earlier cut's table gave. The same figure reads 16.4 fF at tt on the netlists before gain1's change, so the rise came earlier; its cause was not isolated, and it is open.

The wake bench drives gain1 from a stand-in of the detector (a 35 mV step through 1 kohm) with 5 Gb/s PRBS7, raises BIAS_ON at 2 ns from power-down so that the filter starts empty, and lets FAST fall one latency after a run of seven ones ends. It reads every 32-bit window at the pins from the window that ends at the switch on.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Window offset that ends at the switch (% of swing) | -1.4 | -5.4 | -1.7 | -2.2 | 1.4 |
| Window offset just after FAST falls (% of swing) | -4.5 | -5.2 | -2.8 | -6.7 | -2.4 |
| Worst window after the switch (% of swing) | -4.6 | -5.4 | -3.0 | -6.8 | -2.5 |

The plan's budget is 5%; ss_cold (5.4%) and ff_cold (6.8%) miss it, where T and the fast crossover are highest. The correction that a run of seven ones makes is the run's length over twice the closed loop's time constant, so a lower crossover would cut this residue and slow the settling from the empty filter, which the chain's wake also needs. The chain's wake row is met at every corner with this residue.

## Mismatch (`make mismatch`, `bench/offset.sp`, 60 samples with the locked seeds)

| Corner | Output offset, 3 sigma (mV) | Buffer input, sigma (mV) | Detector to dummy, sigma (mV) |
|---|---|---|---|
| tt (the locked row, `signoff sim signoff/wairx.toml offset --corner tt`) | 17.21 | 1.16 | 6.60 |
| ff_hot (weakest loop gain, T 97) | 13.71 | 1.27 | 6.30 |
| ss_cold | 17.56 | 1.05 | 6.27 |

The buffer's outer devices keep the shortest gate for gain per fF of input, and its inner devices, which do not load the input, take 0.2 um, because the kit's per-instance length error sets most of the buffer's own offset at short gates. That bought a higher buffer gain (0.57 to 0.75 per pin) with a lower offset than the 0.15 um buffer had at 0.47 to 0.67. The dummy's gates on DGATE lowered the tt row further. The tt row is the figure of the locked bench; the other two are runs of `make mismatch` on the same netlists.

## Crossings (`make crossings`, `design/crossings.toml`)

Each block's shortest bench, run once outside CI at the crossings the specification's ranges allow: slow MOS at 1.32 V and -40 C with wcs passives (ss_cold_hv), fast MOS at 1.08 V and 85 C with bcs passives (ff_hot_lv), slow MOS at 1.08 V and 85 C with bcs passives (ss_bcs), and fast MOS at 1.32 V and -40 C with wcs passives (ff_wcs). Every line is a run of the committed netlists.

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Detector step (mV) | 46.4 | 26.0 | 27.6 | 41.6 |
| S times the pole (mV GHz) | 134 | 93 | 103 | 115 |
| Load drop (mV) | 244 | 209 | 182 | 261 |
| Stage gain, gain2 with its loads | 2.42 | 1.73 | 1.60 | 2.46 |
| Stage tail drain (mV) | 327 | 256 | 175 | 411 |
| Buffer swing, driven hard (mV) | 685 | 459 | 459 | 640 |
| Bias settling (ns) | 18.4 | 18.5 | 20.4 | 17.0 |
| Loop gain T | 508 | 68 | 40 | 599 |
| Phase margin, fast mode (deg) | **51.9** | 82.7 | 86.8 | **47.6** |
| Slow pole (kHz) | 17.9 | 26.0 | 25.9 | 17.8 |
| Bandwidth row (GHz) | 3.60 | **2.87** | **2.89** | 3.51 |

Two rows miss at a crossing. The fast-mode phase margin falls below 60 degrees where 1.32 V meets -40 C, because the four stages' gain and the sense stages' gain both rise with the supply and the cold, and T reaches 508 to 599; the fast crossover then reaches 35 to 39 MHz, where the first sense stage's output pole takes the phase. The bandwidth row falls below 3.0 GHz where the stages' current meets low-resistance passives at 85 C and 1.08 V. No block stopped working. Both cases are listed in `signoff/pending` with their figures; they were not mended in this cut. The buffer's driven swing, 380 mV at ss_bcs in the earlier cut, is now 459 mV, above the 440 mV budget, so that case is closed by the buffer's redesign.
