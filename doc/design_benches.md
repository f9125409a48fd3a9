# Design benches

These benches check each block against its budget with its real neighbour as load. They are not locked rows. The figures below come from `make design` on the schematic (no layout exists yet), at the corners named, with the sizes now in `ip/`. The gain1 used as the detector's load is the core's (45 um pair, 1.8 mA, 194 ohm loads).

## Detector (`design/det.sp`, `design/det_ac.sp`, `design/det_pd.sp`, `design/det_cap.sp`)

The generator is calibrated to -18 dBm into the bench balun, and the carrier is on for 4 ns.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Delivered power (dBm) | -18.00 | -18.00 | -18.01 | -18.01 | -18 +- 0.25 |
| Gate amplitude, differential peak (mV) | 102 | 106 | 98 | 96 | |
| Step DOUT-DREF (mV) | 18.5 | 29.5 | 27.3 | 11.6 | 45 |
| Load drop (mV) | 113 | 150 | 114 | 77 | 250 or less |
| Output pole with gain1 as load (GHz) | 3.95 | 2.31 | 2.83 | 6.35 | 4 |
| Input capacitance, series, differential (fF) | 36.8 | 35.0 | 37.5 | 39.7 | 30 to 60 |
| Pair density (uA/um) | 2.62 | 2.28 | 2.02 | 2.80 | |
| Cell current (mA) | 0.55 | 0.48 | 0.42 | 0.59 | |

Leakage with BIAS_ON low (`det_pd`) is below 1 nA at these corners; the ff_hot figure is in the powerdown row of the whole part.

## Gain stage (`design/stage.sp`)

gain2 with gain3 and gain4 behind it. The 45 fF cross-coupled capacitors cost a lone stage about 1.5 GHz here, while the four stages in the chain gain about 0.6 GHz from them (bandwidth row), because each stage's capacitors unload the stage ahead.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Gain | 1.77 | 1.67 | 1.91 | 1.81 | 1.7 |
| -3 dB bandwidth (GHz) | 9.06 | 8.07 | 8.16 | 9.80 | 7.6 |
| Load drop (mV) | 247 | 239 | 230 | 243 | |
| Tail drain (mV) | 329 | 207 | 167 | 454 | |
| Tail current against a saturated copy | 0.88 | 0.79 | 0.76 | 0.94 | |
| Current (mA) | 3.06 | 2.68 | 2.61 | 3.32 | 3 |

## Limiter and buffer (`design/limiter.sp`)

gain3 and gain4 into the buffer, with 50 ohm and 60 fF on each pin.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Swing per pin, gain4 switched (mV) | 454 | 354 | 390 | 505 | 440 |
| Swing per pin, +-64 mV into gain3 (mV) | 201 | 145 | 212 | 238 | |
| Buffer input capacitance (fF) | 101 | 94 | 101 | 111 | 120 or less |
| Current from VTERM (mA) | 13.0 | 10.3 | 9.9 | 14.7 | 13 |

## Bias (`design/bias.sp`)

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Settling after BIAS_ON, every line within 5% (ns) | 18.7 | 22.0 | 19.5 | 15.5 | 20 |
| Current including IBIAS (uA) | 452 | 433 | 423 | 466 | 500 |
| IBIAS in power-down (V) | 1.20 | 1.08 | 1.08 | 1.32 | at VDD |

## Offset loop range (`design/loop_range.sp`)

A forced offset of +-60 mV at gain1's input, loop closed, slow mode.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Residual at the buffer input (mV) | 23.9 | 27.6 | 29.7 | 22.0 |
| Feedback pair drive (mV) | 206 | 212 | 289 | 208 |

The residual grows with the forced offset because the feedback pair is near full steering at +-60 mV. The detector's own offset against its dummy is 5.3 mV sigma at tt (offset bench), and its largest step is 30 mV, so the loop must cover about +-31 mV at the amplifier input. The residual at that level was not run.
