# Design benches

These benches check each block against its budget with its real neighbour as load. They are not locked rows. Every figure below comes from `make design` on the schematic (no layout exists yet), run at the five locked corners on the sizes now in `ip/`. The crossings come from `make crossings` and the mismatch runs from `make mismatch`. The design benches and the crossings ran before the detector's dummy and replica units took the quasi-static model, a change that moves the detector bench's step, k and DREF figures by 0.3% or less at tt and ss_hot; the mismatch runs are on the final netlists.

## Gain product

The swing is the product S k A G. The budget asked for S of at least 40 mV, k of at least 0.9, A of at least 12 and G of at least 1.0, which predicts 430 mV per pin at ss_hot. The built chain falls short on S, k and G at most corners, as the table shows. The buffer's gain was held down on purpose, because its pairs sit outside the offset loop and their mismatch at a higher gain failed the offset row (`doc/failures.md`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| S, detector step (mV) | 34.5 | 41.3 | 34.1 | 33.0 | 26.8 | 40 |
| DOUT pole with gain1 as load (GHz) | 3.23 | 2.91 | 2.88 | 3.63 | 3.72 | 3.3 |
| S times the pole (mV GHz) | 111 | 120 | 98 | 120 | 99 | 132 |
| k, isolated "1" | 0.75 | 0.70 | 0.72 | 0.77 | 0.78 | 0.9 |
| k, isolated "0" | 0.78 | 0.73 | 0.74 | 0.79 | 0.80 | 0.9 |
| A, DOUT-DREF to gain4's output | 15.6 | 20.3 | 11.7 | 18.2 | 10.9 | 12 |
| gain4 limit, differential (mV) | 530 | 520 | 523 | 522 | 520 | 450 to 550 |
| G, per pin for each volt (small signal) | 0.59 | 0.56 | 0.47 | 0.67 | 0.55 | 1.0 |
| Buffer swing per pin, driven hard (mV) | 526 | 466 | 419 | 567 | 476 | 440 |
| Bandwidth row (GHz) | 3.42 | 3.42 | 3.19 | 3.33 | 3.17 | 3.0 (aim 3.15) |

S, the pole, k and the drop come from `design/det.sp` and `design/det_ac.sp`, A from `design/amp_chain.sp` (it equals `gain_to_buffer_input` of `bench/bandwidth.sp`), the limit, G and the driven swing from `design/limiter.sp`, and the bandwidth row from `bench/bandwidth.sp`.

## Detector (`design/det.sp`, `design/det_wake.sp`, `design/det_ac.sp`, `design/det_cap.sp`, `design/det_pd.sp`)

The generator is calibrated to -18 dBm into the bench balun (delivered -17.98 to -18.00 dBm). An isolated "1", 2.5 ns of carrier and an isolated "0" follow. Code 000 is used throughout.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gate amplitude, differential peak (mV) | 92 | 90 | 96 | 87 | 92 |
| Gate common-mode dip at the edge (mV) | 2.35 | 2.75 | 2.31 | 2.34 | 2.00 |
| Common-mode error 200 ps after the edge (mV) | 1.44 | 1.71 | 1.50 | 1.43 | 1.24 |
| DREF movement (mV) | 3.8 | 4.0 | 3.3 | 4.0 | 3.1 |
| Load drop (mV) | 224 | 189 | 217 | 215 | 223 |
| Input capacitance, series (fF) | 36.4 | 36.9 | 34.6 | 39.3 | 37.0 |
| Capacitance at DOUT, detector / gain1 (fF) | 15.0 / 18.7 | 14.1 / 19.6 | 14.5 / 18.8 | 15.2 / 19.4 | 14.6 / 18.6 |
| Settling after BIAS_ON, within 1 mV (ns) | 5.6 | 5.7 | 5.7 | 5.3 | 5.1 |
| Cell current (mA) | 0.46 | 0.36 | 0.40 | 0.49 | 0.50 |
| Leakage with BIAS_ON low (uA) | 0.001 | 0.000 | 0.001 | 0.004 | 0.041 |

The drop is 213 mV on average and within -12% to +5% of it over the corners.

## Gain stages (`design/amp_chain.sp`, `design/amp_signal.sp`, `design/stage.sp`)

The four stages in place, from the detector to the buffer, with the loop's devices on gain1's outputs.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Stage gains, gain1 / gain2 / gain3 / gain4 | 1.80 / 2.03 / 2.09 / 2.05 | 1.94 / 2.12 / 2.26 / 2.17 | 1.67 / 1.87 / 1.98 / 1.89 | 1.86 / 2.11 / 2.17 / 2.14 | 1.63 / 1.87 / 1.91 / 1.87 |
| Stage bandwidths in place (GHz) | 4.3 / 5.3 / 5.4 / 5.8 | 4.0 / 4.9 / 5.0 / 5.0 | 3.9 / 4.8 / 4.9 / 5.3 | 4.5 / 5.7 / 5.8 / 6.2 | 4.5 / 5.7 / 5.8 / 6.7 |
| gain2 x gain3 x gain4 | 8.7 | 10.4 | 7.0 | 9.8 | 6.7 |
| Peaking of the chain (dB) | 1.15 | 1.34 | 0.76 | 1.18 | 0.78 |
| gain1 input from DOUT (fF) | 18.3 | 19.1 | 18.5 | 19.0 | 18.3 |
| Loop devices on each gain1 output (fF) | 13.7 | 13.6 | 13.8 | 13.7 | 13.8 |
| Loop range at gain1's input (mV) | 68 | 62 | 74 | 65 | 76 |
| Tail drains at balance, gain1 to gain4 (mV) | 293 / 279 / 337 / 312 | 182 / 138 / 200 / 169 | 194 / 177 / 231 / 201 | 410 / 404 / 460 / 437 | 436 / 439 / 495 / 471 |
| Tail current against a saturated copy, full signal | 0.89 / 0.85 / 0.91 / 0.92 | 0.78 / 0.74 / 0.84 / 0.85 | 0.80 / 0.75 / 0.83 / 0.84 | 0.94 / 0.92 / 0.96 / 0.97 | 0.96 / 0.94 / 0.97 / 0.97 |
| Stages and buffer (mW) | 32.7 | 23.2 | 23.7 | 40.4 | 41.7 |

The tails' saturation voltage is 179 to 242 mV, so gain2 and gain4 run their tails in triode at both ss corners, and gain1 and gain3 at ss_cold. Their current falls by 15 to 25% there at full signal.

## Buffer (`design/limiter.sp`)

gain3 and gain4 into the buffer, with 50 ohm and 60 fF on each pin.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Current from VTERM (mA) | 16.0 | 11.7 | 12.3 | 17.9 | 18.3 |
| Input capacitance (fF) | 114 | 115 | 107 | 125 | 116 |
| Tail drain, driven hard (mV) | 139 | 47 | 67 | 253 | 274 |
| Tail current against a saturated copy, driven hard | 0.53 | 0.33 | 0.35 | 0.64 | 0.64 |
| Swing per pin from +-64 mV into gain3 (mV) | 292 | 315 | 215 | 347 | 228 |

The buffer's tails leave saturation when it is driven hard at every corner but ff, and at the ss corners they carry a third of their current then.

## Bias (`design/bias.sp`)

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Settling after BIAS_ON, every line within 5% (ns) | 18.7 | 19.5 | 22.0 | 15.5 | 18.0 |
| Current including IBIAS (uA) | 452 | 423 | 433 | 466 | 472 |
| IBIAS in power-down (V) | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |

## Offset loop (`design/loop_parts.sp`, `design/loop_range.sp`, `design/loop_wake.sp`)

The filter sits ahead of the two sense stages, so that they see only the mean of gain4's output; the feedback pair's gates are on the second stage's loads. The loop gain is broken at the sense inputs, as in the locked loop bench. Each figure is one `signoff sim design/loop.toml BENCH --corner CORNER` run on the schematic of the committed netlists.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loop gain T | 187 | 301 | 107 | 269 | 102 |
| Sense gain, gain4's output to the feedback gates | 34.1 | 41.2 | 25.1 | 42.5 | 26.8 |
| Feedback gain, feedback gates to gain1's output | 0.63 | 0.69 | 0.60 | 0.64 | 0.57 |
| Gain from gain1's output to gain4's output | 8.76 | 10.5 | 7.06 | 9.87 | 6.72 |
| Fast-mode crossover (MHz) | 16.7 | 21.9 | 7.96 | 28.8 | 11.3 |
| Slow-mode crossover (MHz) | 3.97 | 5.33 | 1.87 | 7.07 | 2.65 |
| Phase margin, fast / slow (deg) | 72.0 / 82.0 | 65.0 / 78.3 | 80.8 / 86.2 | 62.7 / 77.2 | 78.8 / 85.4 |
| Slow pole (kHz) | 21.3 | 17.9 | 17.5 | 26.5 | 26.0 |
| Residual at the buffer input with +-60 mV forced at gain1's input (mV) | 7.1 | 7.2 | 8.7 | 6.1 | 8.0 |
| Feedback gate drive with +60 mV forced (mV) | 229 | 250 | 200 | 246 | 209 |

The loop gain is 102 to 301, above the plan's 30 to 60, on purpose: the offsets ahead of gain1 reach the buffer input divided by T, and the offset row has no margin for more. The spread of about 3 comes in equal parts from the four stages and the sense stages, whose gain rises with cold.

The wake bench drives gain1 from a stand-in of the detector (a 35 mV step through 1 kohm) with 5 Gb/s PRBS7, raises BIAS_ON at 2 ns from power-down so that the filter starts empty, and lets FAST fall one latency after a run of seven ones ends. It reads every 32-bit window at the pins from the window that ends at the switch on.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Window offset that ends at the switch (% of swing) | -1.5 | -4.9 | -2.0 | -2.9 | 1.2 |
| Window offset just after FAST falls (% of swing) | -4.6 | -5.2 | -3.3 | -7.7 | -2.7 |
| Worst window after the switch (% of swing) | -4.7 | -5.4 | -3.4 | -7.8 | -2.8 |

The plan's budget is 5%; ss_cold (5.4%) and ff_cold (7.8%) miss it, where T and the fast crossover are highest. The correction that a run of seven ones makes is the run's length over twice the closed loop's time constant, so a lower crossover would cut this residue and slow the settling from the empty filter, which the chain's wake also needs. With the sense stages ahead of the filter (the sign-off run of 5c126be) the same bench gave 18 to 28%, because they limited on the data.

## Mismatch (`make mismatch`, `bench/offset.sp`, 60 samples with the locked seeds)

| Corner | Output offset, 3 sigma (mV) | Buffer input, sigma (mV) | Detector to dummy, sigma (mV) |
|---|---|---|---|
| tt (the locked row, `signoff sim signoff/wairx.toml offset --corner tt`) | -19.06 | 1.37 | 7.18 |
| ff_hot (weakest loop gain, T 102) | -15.38 | 1.53 | 6.89 |
| ss_cold | -20.00 (met by 0.001 mV) | 1.23 | 6.66 |

The buffer's own pairs gave 4.3 mV sigma at the pins (60 samples of the buffer alone with its inputs tied, tt, a run of the earlier cut with the same buffer). The buffer input's offset reaches the pins times the buffer's small-signal gain near balance, about 2.4 differential, so the first sense pair, whose offset stands at gain4's output, was given 64 um^2. With a 160 um pair the tt row still read -18.6 mV: what is left is the buffer's own. The ss_cold run meets its limit only at the third decimal. The margin of the offset row is the open problem of this cut, and it is what holds the buffer's gain, and with it the swing, down.

## Crossings (`make crossings`, `design/crossings.toml`)

Each block's shortest bench, run once outside CI at the crossings the specification's ranges allow: slow MOS at 1.32 V and -40 C with wcs passives (ss_cold_hv), fast MOS at 1.08 V and 85 C with bcs passives (ff_hot_lv), slow MOS at 1.08 V and 85 C with bcs passives (ss_bcs), and fast MOS at 1.32 V and -40 C with wcs passives (ff_wcs).

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Detector step (mV) | 45.4 | 25.7 | 27.3 | 41.0 |
| S times the pole (mV GHz) | 132 | 94 | 104 | 113 |
| Load drop (mV) | 241 | 208 | 179 | 260 |
| Stage gain, gain2 with its loads | 2.42 | 1.73 | 1.60 | 2.46 |
| Stage tail drain (mV) | 327 | 256 | 175 | 411 |
| Buffer swing, driven hard (mV) | 624 | 422 | 380 | 639 |
| Bias settling (ns) | 18.4 | 18.5 | 20.4 | 17.0 |
| Loop gain T | 535 | 71 | 37 | 634 |
| Phase margin, fast mode (deg) | **50.6** | 82.5 | 87.3 | **46.1** |
| Slow pole (kHz) | 17.9 | 26.0 | 25.9 | 17.8 |
| Bandwidth row (GHz) | 3.72 | **2.94** | **2.92** | 3.66 |

The loop and bandwidth lines are from runs of the committed netlists (`signoff sim design/crossings.toml loop` and `bandwidth` at each crossing); the other lines are from the earlier cut, whose detector, stages, buffer and bias are unchanged. Three rows miss at a crossing. The fast-mode phase margin falls below 60 degrees where 1.32 V meets -40 C, because the four stages' gain and the sense stages' gain both rise with the supply and the cold, and T reaches 535 to 634; the fast crossover then reaches 36 to 41 MHz, where the first sense stage's output pole takes the phase. The bandwidth row falls below 3.0 GHz where the stages' current meets low-resistance passives at 85 C. The buffer's driven swing is below 440 mV at ss_bcs. No block stopped working. These cases are listed in `signoff/pending` with their figures; they were not mended in this cut.
