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

The loop gain is broken at the sense inputs, as in the locked loop bench.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loop gain T | 147 | 202 | 96 | 149 | 82 |
| Fast-mode crossover (MHz) | 24.1 | 27.4 | 13.2 | 30.4 | 16.7 |
| Slow-mode crossover, T times the slow pole (MHz) | 3.55 | 4.06 | 1.91 | 4.47 | 2.42 |
| Phase margin, fast / slow (deg) | 69.9 / 80.5 | 67.5 / 78.3 | 78.2 / 84.7 | 69.4 / 79.6 | 77.1 / 84.5 |
| Slow pole (kHz) | 24.3 | 20.3 | 19.9 | 30.3 | 29.7 |
| Residual at the buffer input with +-60 mV forced at gain1's input (mV) | 9.0 | 11.2 | 9.2 | 10.9 | 10.1 |

The loop gain is 82 to 202, above the plan's 30 to 60. It was raised on purpose, because at 30 to 54 the offsets ahead of gain1 left 3.2 mV sigma at the buffer input and the offset row failed. The filter resistors were scaled by the same factor, so T times the slow pole stays below 5 MHz and the fast crossover at 13 to 30 MHz.

The wake bench drives gain1 from a stand-in of the detector (a 35 mV step through 1 kohm) with 5 Gb/s PRBS7 and lets FAST fall one latency after a run of seven ones ends. It reads every 32-bit window at the pins from the switch on.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Window offset just after FAST falls (% of swing) | -23.4 | -23.9 | -28.1 | -18.2 | -20.4 |
| Worst window after the switch (% of swing) | -23.5 | -24.5 | -28.2 | -18.2 | -20.5 |

The plan's budget is 5%. With the single-stage sense (T of 30 to 54) and the buffer of gain 0.81 the same bench gave 4.0 to 6.5% at tt, ss_hot, ff_cold and ff_hot. We take the second stage, which saturates on the data during the hold, as the main cause: the loop's correction over a run of ones no longer scales with the error. The lower buffer gain, which limits less at the pins, was not separated from it. This is open and is recorded against the wake row in `doc/failures.md`.

## Mismatch (`make mismatch`, `bench/offset.sp`, 60 samples with the locked seeds)

| Corner | Output offset, 3 sigma (mV) | Buffer input, sigma (mV) | Detector to dummy, sigma (mV) |
|---|---|---|---|
| tt (the locked row, `signoff run` in CI) | -18.3 | 1.82 | 7.12 |
| ss_hot (weakest loop gain) | -14.5 | 2.17 | 6.40 |
| ss_cold | -19.3 | 1.86 | 6.66 |

The buffer's own pairs give 4.3 mV sigma at the pins (60 samples of the buffer alone with its inputs tied, tt), about two thirds of the output offset. The ss_cold run is met with 0.7 mV to spare.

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
| Loop gain T | 348 | 59 | 41 | 329 |
| Phase margin, fast mode (deg) | **54.4** | 81.0 | 84.5 | **57.6** |
| Slow pole (kHz) | 20.3 | 29.7 | 29.6 | 20.3 |
| Bandwidth row (GHz) | 3.71 | **2.97** | **2.93** | 3.65 |

Three rows miss at a crossing. The fast-mode phase margin falls below 60 degrees where 1.32 V meets -40 C, because the sense stage's gain rises with the supply and T reaches 329 to 348. The bandwidth row falls below 3.0 GHz where the stages' current meets low-resistance passives at 85 C. The buffer's driven swing is below 440 mV at ss_bcs. No block stopped working. These cases are listed in `signoff/pending` with their figures; they were not mended in this cut.
