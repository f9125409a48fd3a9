# Design benches

These benches check each block against its budget with its real neighbour as load. They are not locked rows. The first section compares the drawn cells with their schematics; its figures name their runs. The sections after it are `signoff sim design/CONFIG.toml BENCH --corner CORNER` runs on the schematic, the runs that `make design` makes, here run three at a time. Each gain stage is its own cell with fixed sizes (`ip/wairx_gain1.spice` to `ip/wairx_gain4.spice`), and the design decks instantiate those cells. The stages were resized for the drawn core (bandwidth, attempt 3, in `doc/failures.md`): the tables of the gain product, the gain stages and the buffer are from the schematic netlists before that change (commit 7b44728, buffer of four units), and the stage figures there no longer hold; the drawn core's figures are in the first section. The crossings come from `make crossings` and the mismatch runs from `make mismatch`. The detector's output level that the stand-in decks use is set once, in `design/det_level.spice`.

## Drawn core

The detector and the four stages are drawn (`layout/`), and `signoff extract` gives their capacitance-only netlists. The extracted RF units carry rfmode=1 (all 28 devices whose gate is RFP or RFN in `build/extracted/wairx_det.spice`; the dummy and replica units do not) and are simulated finger by finger.

Detector with gain1 as load, -18 dBm delivered into the bench balun (`bench/det_step.sp`). Schematic: `signoff sim signoff/wairx_det.toml det_step --corner CORNER --schematic`; extracted: `signoff run signoff/wairx_det.toml`.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Step S, schematic / extracted (mV) | 51.9 / 72.1 | 63.3 / 88.5 | 51.7 / 71.2 | 49.8 / 70.4 | 40.0 / 55.6 |
| k, isolated "1", schematic / extracted | 0.685 / 0.660 | 0.631 / 0.607 | 0.644 / 0.613 | 0.712 / 0.695 | 0.721 / 0.695 |
| S k, schematic / extracted (mV) | 35.6 / 47.6 | 40.0 / 53.7 | 33.3 / 43.7 | 35.5 / 48.9 | 28.9 / 38.6 |

The extracted RF units keep the kit's 40 ohm gate resistance, but the extraction's pre_layout=0 takes the model's overlap and fringe capacitance from behind it, and Magic puts the gate nets' wiring capacitance in front of it. The gate capacitance stays about the same and the input's real part falls to 0.56 to 0.61 of the schematic's, so the balun delivers more gate swing for the same power (107.3 against 92.1 mV at tt) and the step rises by 38 to 41% (Detector bracket, below). The wiring on TAP and TAPREF (39 and 34 fF, 25 fF of TAP's to VSS) slows the output, and k falls by 0.02 to 0.03. With the units' strips on Metal1 and Metal2 over their whole length TAP carried 84 fF and k fell by 0.08 to 0.10 (wake, attempt 3, in `doc/failures.md`). S k, which the chain's swing follows, rises by 31 to 38%. DOUT and DREF carry 4.8 and 4.7 fF of wiring.

Stage gain-bandwidth in the core, each with its next stage as load (`bench/stages.sp`), in GHz. Schematic: `signoff sim signoff/wairx_gain1.toml stages --corner CORNER --schematic`, which runs every stage from its schematic; extracted: `signoff run signoff/wairx_gainN.toml`, with only that stage drawn.

| Stage | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain1, schematic / extracted (row min 6.33) | 8.98 / 8.54 | 8.00 / 7.65 | 6.66 / 6.34 | 10.48 / 9.93 | 8.99 / 8.46 |
| gain2, schematic / extracted (row min 9.57) | 12.23 / 11.70 | 11.36 / 10.92 | 10.07 / 9.65 | 14.00 / 13.38 | 12.20 / 11.61 |
| gain3, schematic / extracted (row min 9.37) | 12.28 / 11.72 | 12.01 / 11.50 | 9.86 / 9.40 | 13.74 / 13.12 | 11.53 / 10.97 |
| gain4, schematic / extracted (row min 10.15) | 12.94 / 12.16 | 11.75 / 11.05 | 10.68 / 10.00 | 14.77 / 13.94 | 13.54 / 12.72 |

The drawn stages keep 93.7 to 95.8% of the schematic's gain-bandwidth at ss_hot, the corner each row guards, and gain4's row is missed there (pending, `doc/failures.md`, gain4_gbw). The loss is the finger-by-finger simulation of the pair and the pair's drain-to-source coupling.

The bandwidth row on the extracted core reads 3.62, 3.56, 3.26, 3.66 and 3.34 GHz at tt, ss_cold, ss_hot, ff_cold and ff_hot (`signoff run signoff/wairx.toml`), with 0.9, 2.0, 0.5, 1.4 and 0.5 dB of peaking (the same deck with a peaking measure, scratch configuration). A from DOUT-DREF to gain4's output is 16.8, 19.5, 10.0, 22.5 and 11.8.

When the one parameterised stage cell became the four fixed cells, the bandwidth bench at tt gave 3.333 GHz and a gain to the buffer input of 15.82, as before the change (`signoff sim signoff/wairx.toml bandwidth --corner tt` on commit eb25a59, schematic).

### Detector bracket

We bracket the extracted detector's step between two netlists that differ only in where the RF units' overlap and fringe capacitance sits. The plain extraction is `signoff extract`'s netlist, with pre_layout=0 on every device. The low end is a copy of it with pre_layout=1 on the 28 RF units (rfmode=1, gate on RFP or RFN) and nothing else changed. `design/pre_layout.tcl` writes it into `build/bracket/wairx_det.spice` and stops unless it finds exactly 28 such units. Both extracted views take gain1 and gain2 from their layout, and the schematic view takes every cell from its schematic. The bench is `design/det.sp` at -18 dBm delivered (-17.99 to -18.01 dBm in every run).

- Schematic: `signoff sim design/det.toml det --corner CORNER`
- Extracted, pre_layout=0: `signoff sim design/bracket.toml det -D rf_netlist= --corner CORNER`
- Extracted, RF units at pre_layout=1: `signoff sim design/bracket.toml det --corner CORNER`

`make bracket` extracts the detector, writes the low end's netlist and runs all fifteen, three at a time, into `build/bracket/`. Each run costs about 1.7 CPU-minutes, and the whole target took 25.6 CPU-minutes and 10.4 minutes of wall time.

| Figure, schematic / extracted / extracted at pre_layout=1 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Step S (mV) | 51.9 / 72.1 / 52.0 | 63.3 / 88.5 / 63.4 | 51.7 / 71.2 / 52.2 | 49.8 / 70.4 / 49.6 | 40.0 / 55.6 / 40.1 |
| Gate amplitude, differential peak (mV) | 92.1 / 107.3 / 91.3 | 89.6 / 104.7 / 88.9 | 95.3 / 110.8 / 95.0 | 86.5 / 101.3 / 85.4 | 91.4 / 106.4 / 90.6 |
| Input capacitance, series (fF) | 36.6 / 37.7 / 49.6 | 37.1 / 38.2 / 50.1 | 34.8 / 36.4 / 47.9 | 39.5 / 39.9 / 52.4 | 37.2 / 38.1 / 50.3 |
| Input real part, series (ohm) | 19.8 / 11.5 / 10.5 | 21.2 / 12.3 / 11.3 | 19.6 / 11.0 / 10.1 | 20.6 / 12.5 / 11.3 | 19.6 / 11.6 / 10.5 |
| k, isolated "1" | 0.685 / 0.639 / 0.585 | 0.631 / 0.583 / 0.530 | 0.644 / 0.588 / 0.537 | 0.712 / 0.677 / 0.622 | 0.721 / 0.675 / 0.622 |
| S k (mV) | 35.6 / 46.0 / 30.4 | 40.0 / 51.6 / 33.6 | 33.3 / 41.9 / 28.0 | 35.5 / 47.7 / 30.8 | 28.9 / 37.6 / 24.9 |
| DOUT pole (GHz) | 1.86 / 1.59 / 1.56 | 1.64 / 1.40 / 1.38 | 1.62 / 1.38 / 1.35 | 2.17 / 1.88 / 1.84 | 2.21 / 1.89 / 1.86 |
| S times the pole (mV GHz) | 96.4 / 114.8 / 81.0 | 103.7 / 124.0 / 87.2 | 83.9 / 98.4 / 70.6 | 108.2 / 132.4 / 91.5 | 88.3 / 105.0 / 74.5 |

The plain extraction holds the gate capacitance within 1.7 fF of the schematic's, but its real part is 11.0 to 12.5 ohm against 19.6 to 21.2. The balun delivers the same power into about 0.6 of the resistance, so the gate swing rises by 16 to 17% and the square-law step by 38 to 41%. With pre_layout=1 the model's overlap and fringe capacitance (11.5 to 12.5 fF differential) returns behind the gate resistance, while Magic's stays in front. The real part stays low (10.1 to 11.3 ohm), the capacitance rises to 47.9 to 52.4 fF, and at every corner the gate swing comes back to within 1.2% of the schematic's and the step to within 1%.

The low end is the likelier one physically. The overlap and fringe capacitance lies along the gate fingers, behind their resistance, and Magic's extraction holds little of it. Its capacitance on RFP and RFN is their wiring (6.8 fF between them, 8.5 and 9.1 fF to VSS, 3.7 fF each to the dummy's gates), with only 0.55 and 0.54 fF to TAP, the units' drains. The plain extraction's 38 to 41% is therefore most likely an artefact of where the netlist puts that capacitance, not a gain of the layout.

At the low end k falls by a further 0.05, so S k is 13 to 16% below the schematic's, and S times the pole 15 to 16%. The runs do not separate the overlap that pre_layout=1 also restores on TAP from the slower build-up of the gate swing behind the larger capacitance. k here lies about 0.02 below the `bench/det_step.sp` figures above at pre_layout=0 with the same step, because gain1 and gain2 are drawn here and schematic there.

The chain runs at the low end from `design/bracket_chain.toml`, the chain bench of `signoff/wairx.toml` with this netlist for the detector, one corner a call (`make bracket-chain CORNER=tt`). We ran it at tt and ss_hot on the netlists of commit adbb0f9, beside the same chain on the plain extraction (`signoff sim signoff/wairx.toml chain --corner CORNER`), each with the loop's defined power-down state:

| Chain figure, plain extraction / RF units at pre_layout=1 | tt | ss_hot |
|---|---|---|
| Swing per pin (mV) | 445.8 / 339.2 | 213.6 / 157.5 |
| Wake (ns) | 24.6 / 107.0 | 100.2 / 100.2 |
| Bit errors after EN + 100 ns | 0 / 0 | 0 / 0 |
| Delivered power (dBm) | -18.10 / -18.03 | -18.12 / -18.02 |

At the likelier end the swing falls by 24 to 26%, less than S k does in `design/det.sp` (33 to 34%). The swing row would then be missed at tt as well, and the wake at tt reads 107.0 ns, past the row as at ss_hot; we have not taken that run's windows apart. The gain redesign therefore sizes the product on the schematic's step.

## Gain product

The swing is the product S k A G. The budget asked for S of at least 40 mV, k of at least 0.9, A of at least 12 and G of at least 1.0, which predicts 430 mV per pin at ss_hot. The chain does not limit at -18 dBm except near ss_cold and ff_cold, so its swing follows S k rather than S times the pole: the detector's load is now 1.9 kohm, which puts the DOUT pole near 2 GHz and raised S k by 31 to 36% over the 1.2 kohm load (`doc/failures.md`). The built chain still falls short on k and G at every corner and on A at the hot corners. The buffer's gain is bounded by the offset row, because its pairs sit outside the offset loop, by the pins' headroom at ff, and by the bandwidth row, because its input loads gain4.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| S, detector step (mV) | 51.9 | 63.3 | 51.7 | 49.8 | 40.0 | 40 |
| DOUT pole with gain1 as load (GHz) | 1.92 | 1.69 | 1.66 | 2.21 | 2.24 | 3.3 |
| S times the pole (mV GHz) | 100 | 107 | 86 | 110 | 90 | 132 |
| k, isolated "1" | 0.69 | 0.63 | 0.64 | 0.72 | 0.72 | 0.9 |
| k, isolated "0" | 0.71 | 0.66 | 0.67 | 0.74 | 0.75 | 0.9 |
| S k, isolated "1" (mV) | 35.6 | 40.0 | 33.4 | 35.6 | 29.0 | 36 |
| A, DOUT-DREF to gain4's output | 15.8 | 20.1 | 11.3 | 19.0 | 11.2 | 12 |
| gain4 limit, differential (mV) | 559 | 550 | 551 | 554 | 549 | 450 to 550 |
| G, per pin for each volt (small signal) | 0.73 | 0.69 | 0.60 | 0.81 | 0.68 | 1.0 |
| Buffer swing per pin, driven hard (mV) | 615 | 563 | 526 | 625 | 533 | 440 |
| Bandwidth row (GHz) | 3.33 | 3.37 | 3.19 | 3.17 | 3.05 | 3.0 (aim 3.15) |

S, the pole, k and the drop come from `design/det.sp` and `design/det_ac.sp`, A from `design/amp_chain.sp` (it equals `gain_to_buffer_input` of `bench/bandwidth.sp`), the limit, G and the driven swing from `design/limiter.sp`, and the bandwidth row from `bench/bandwidth.sp`.

## Detector (`design/det.sp`, `design/det_wake.sp`, `design/det_ac.sp`, `design/det_cap.sp`, `design/det_pd.sp`)

The generator is calibrated to -18 dBm into the bench balun (delivered -17.99 to -18.00 dBm). An isolated "1", 2.5 ns of carrier and an isolated "0" follow. Code 000 is used throughout. The dummy's gates sit on DGATE, the midpoint of a second resistor pair from the RF gates, so DREF follows the gates' common-mode error after a carrier edge.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gate amplitude, differential peak (mV) | 92 | 90 | 95 | 86 | 91 |
| Gate common-mode dip at the edge (mV) | 2.29 | 2.71 | 2.28 | 2.29 | 1.96 |
| Common-mode error 200 ps after the edge (mV) | 1.48 | 1.69 | 1.50 | 1.39 | 1.22 |
| DREF movement (mV) | 5.9 | 7.4 | 5.7 | 6.0 | 4.5 |
| Load drop (mV) | 339 | 291 | 330 | 323 | 334 |
| Input capacitance, series (fF) | 36.6 | 37.1 | 34.8 | 39.5 | 37.2 |
| Capacitance at DOUT, detector / gain1 (fF) | 15.1 / 19.0 | 13.7 / 21.7 | 14.7 / 20.3 | 14.9 / 19.1 | 14.7 / 18.4 |
| Settling after BIAS_ON, within 1 mV (ns) | 6.0 | 6.3 | 5.7 | 6.1 | 4.4 |
| Cell current (mA) | 0.48 | 0.36 | 0.41 | 0.51 | 0.52 |
| Leakage with BIAS_ON low (uA) | 0.001 | 0.000 | 0.001 | 0.004 | 0.043 |

The drop is 323 mV on average and within -10% to +5% of it over the corners. Against the 1.2 kohm load, S rose by 48 to 50% and k fell by 0.07 to 0.09; the isolated bits lie (k - 0.5) S = 7.5 to 10.7 mV from the threshold, against 7.8 to 9.7 mV with 1.2 kohm. gain1's input capacitance rose by 1 to 2 fF at the ss corners, where its input common mode is 0.1 V lower. With the dummy on DGATE, k rose by 0.01 to 0.016 and S by 1 to 2.5% against the dummy on VGATE (runs on the 1.2 kohm load); DREF moves with the error it makes up for. Two experiments with behavioural sources on the 1.2 kohm load (not in the IP, not committed) bound what is left there: an ideal common mode at the pair's gates gives k of 0.90 at tt, and an ideal copy of the gate common mode on the dummy's gates gives 0.86.

## Gain stages (`design/amp_chain.sp`, `design/amp_signal.sp`, `design/stage.sp`)

The four stages in place, from the detector to the buffer, with the loop's devices on gain1's outputs.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Stage gains, gain1 / gain2 / gain3 / gain4 | 1.65 / 2.04 / 2.09 / 2.25 | 1.70 / 2.18 / 2.25 / 2.42 | 1.42 / 1.93 / 1.97 / 2.09 | 1.75 / 2.12 / 2.17 / 2.37 | 1.53 / 1.87 / 1.91 / 2.06 |
| Stage bandwidths in place (GHz) | 4.5 / 5.1 / 4.8 / 5.2 | 4.1 / 4.6 / 4.5 / 4.5 | 4.1 / 4.6 / 4.4 / 4.7 | 4.7 / 5.5 / 5.0 / 5.5 | 4.7 / 5.6 / 4.9 / 6.0 |
| gain2 x gain3 x gain4 | 9.6 | 11.9 | 7.9 | 10.9 | 7.3 |
| Peaking of the chain (dB) | 0.94 | 1.58 | 0.58 | 1.35 | 0.60 |
| gain1 input from DOUT (fF) | 18.7 | 21.4 | 20.0 | 18.7 | 18.1 |
| Loop devices on each gain1 output (fF) | 13.8 | 13.2 | 13.1 | 14.9 | 14.6 |
| Loop range at gain1's input (mV) | 65 | 71 | 80 | 61 | 70 |
| Tail drains at balance, gain1 to gain4 (mV) | 195 / 297 / 334 / 327 | 111 / 163 / 191 / 183 | 117 / 211 / 221 / 217 | 305 / 415 / 458 / 451 | 325 / 450 / 494 / 487 |
| Tail current against a saturated copy, full signal | 0.96 / 0.86 / 0.90 / 1.29 | 0.71 / 0.79 / 0.82 / 1.19 | 0.76 / 0.79 / 0.82 / 1.18 | 1.05 / 0.92 / 0.96 / 1.37 | 1.08 / 0.94 / 0.97 / 1.36 |
| Stages and buffer (mW) | 37.3 | 26.6 | 27.5 | 45.8 | 47.4 |

The tails' saturation voltage is 179 to 242 mV, so every stage runs its tail in triode at ss_cold, and gain1 and gain2 at ss_hot; gain1's tail sits lower than before (111 to 118 mV at the ss corners against 165 to 177), because the detector's larger drop lowers its input common mode, and at full signal it carries 0.71 to 0.76 of a saturated copy there. That cost gain1 about 5% of its gain at the ss corners and raised the loop's range there, which is referred to gain1's input. The chain's peaking at ss_cold rose from 1.49 to 1.58 dB with it. The full-signal ratio of gain1 and gain4 exceeds 1 where the stage's output common mode rises with the signal and the tail's drain with it. gain1 carries 52 uA/um into a 0.45 kohm load; gain4 is 1.4 times wider than gain3 at the same current density, and its pair runs at a lower density still (140 um).

## Buffer (`design/limiter.sp`)

gain3 and gain4 into the buffer, with 50 ohm and 60 fF on each pin. The outer devices of the fT doubler (gates on the input) are 100 um and the inner ones (gates on the midpoint) 130 um, all at 0.13 um with 5 um fingers. Each device is four units, drawn common-centroid with its partner's (the outer units of 5 fingers, the inner ones of 7, 6, 6 and 7).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Current from VTERM (mA) | 17.3 | 13.0 | 13.6 | 19.3 | 19.8 |
| Input capacitance (fF) | 172 | 170 | 157 | 190 | 173 |
| Tail drain, driven hard (mV) | 162 | 54 | 80 | 277 | 309 |
| Swing per pin from +-64 mV into gain3 (mV) | 381 | 409 | 291 | 436 | 297 |

The buffer's tails leave saturation when it is driven hard at both ss corners (saturation voltage 182 and 237 mV there), further than with 0.2 um inner devices (76 and 95 mV of drain then). The kit's mismatch model draws a length error of about 2 nm for each instance whatever its area, which at short gates sets most of the buffer's own offset; in a 60-sample run of the buffer alone (a scratch deck, not committed) 0.2 um devices gave 2.7 mV sigma at the pins where 0.15 um devices of the same width and current gave 5.0 mV. As one instance each, inner devices at 0.13 um failed the offset row (-21.8 mV at tt); as two units each they passed it (18.4 mV), and the swing from +-64 mV rose by 6 to 8% at tt, ss_hot and ff_hot against 0.2 um inner devices. Four units each bring the row to 16.5 mV (see Mismatch below) and leave G, the driven swing, the swing from +-64 mV, the tail drain and the current unchanged to 0.1% at every corner. The cost is 6 fF more input capacitance, because the model adds about 3 fF of gate capacitance for every outer unit; the bandwidth row at ff_hot fell from 3.05 to 3.04 GHz with it, and the single 200 ps bit at the pins by 2 to 3% (451 against 460 mV at tt, 322 against 330 mV at ss_hot). Splitting only the inner devices costs no capacitance, because MID does not move with a differential input, but it takes the 300-sample figure only from 16.0 to 15.7 mV.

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
| Loop gain T | 181 | 299 | 111 | 260 | 99 |
| Fast-mode crossover (MHz) | 16.2 | 21.8 | 8.2 | 27.9 | 10.9 |
| Slow-mode crossover (MHz) | 3.9 | 5.3 | 1.9 | 6.8 | 2.6 |
| Phase margin, fast / slow (deg) | 72.4 / 82.2 | 65.0 / 78.3 | 80.2 / 86.0 | 63.3 / 77.5 | 79.1 / 85.6 |
| Slow pole (kHz) | 21.4 | 17.9 | 17.5 | 26.5 | 26.0 |
| Residual at the buffer input with +-60 mV forced at gain1's input (mV) | 8.0 | 4.4 | 7.0 | 13.4 | 9.2 |
| Feedback gate drive with +60 mV forced (mV) | 256 | 174 | 177 | 393 | 238 |

The loop gain is 99 to 299, above the plan's 30 to 60, on purpose: the offsets ahead of gain1 reach the buffer input divided by T. The spread of about 3 comes in equal parts from the four stages and the sense stages, whose gain rises with cold. The feedback pair covers 61 to 80 mV at gain1's input (`design/amp_signal.sp`, with gain1's input at the detector's new common mode, VDD - 0.32 V), and +-60 mV forced there is now corrected at every corner (the residual above; 72 and 42 mV at ss_cold and ff_cold with the 1.2 kohm detector load, whose higher input common mode gave gain1 more gm). What the range must cover is the detector-to-dummy offset (3 sigma of 28 to 29 mV at the three mismatch corners below, up from 19 to 21 mV with the 1.2 kohm load) and half the largest step (32 mV at ss_cold), 60 mV at ss_cold and about 53 mV at ff_cold, within the 71 and 61 mV there. The feedback devices take 13.1 to 14.9 fF off each of gain1's outputs (`loop_cap_ff`), within the 15 fF of the plan, since the PMOS sources that carry part of the pair's standing current were cut from 12 to 8 um (15.8 to 17.5 fF before).

The wake bench drives gain1 from a stand-in of the detector (a 52 mV step through 1.9 kohm, at VDD - 0.32 V) with 5 Gb/s PRBS7, raises BIAS_ON at 2 ns from power-down so that the filter starts empty, and lets FAST fall one latency after a run of seven ones ends. It reads every 32-bit window at the pins from the window that ends at the switch on.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Window offset that ends at the switch (% of swing) | -0.7 | -5.2 | -0.5 | -0.6 | 2.7 |
| Window offset just after FAST falls (% of swing) | -4.1 | -5.9 | -3.2 | -4.9 | -2.4 |
| Worst window after the switch (% of swing) | -4.2 | -5.9 | -3.3 | -5.1 | -2.6 |

The plan's budget is 5%; ss_cold (5.9%) and ff_cold (5.1%) miss it, where T and the fast crossover are highest. The correction that a run of seven ones makes is the run's length over twice the closed loop's time constant, so a lower crossover would cut this residue and slow the settling from the empty filter, which the chain's wake also needs. The chain's wake row is met at every corner with this residue (49 to 81 ns, `signoff run`). In the chain's waveform at tt and ss_cold (the sign-off runs, read by a scratch script that is not committed, with both loads) the 32-bit windows at one phase of the PRBS period stand 10 to 14% off centre, both just after FAST falls and one period later; the cause is taken to be intersymbol interference, through which a window's share of ones moves its mean, and it was not isolated. The eye measure's wake therefore moves in steps of one PRBS period (25.4 ns): it read 56 ns at tt with the 1.2 kohm load and 81 ns with this one.

## Power-down state (`design/loop_sleep.sp`)

The deck runs the amplifier, the offset loop and the bias with the detector's stand-in: BIAS_ON and FAST rise together as the sequencer drives them, the loop centres for 98 ns, the part sleeps 12 ns and wakes again, and FAST falls 48 ns after each wake. It prints the state at the end of the sleep and the wake from BIAS_ON, by the chain's rule (every bit right and every 32-bit window within 10% of its swing). Runs: `signoff sim design/loop.toml loop_sleep --corner CORNER` on the schematic, with the loop and bias of commit adbb0f9.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Filter, difference (mV) | 0.002 | 0.083 | 0.228 | 0.000 | 0.000 |
| Filter, common mode (mV) | 1.1 | 2.1 | 3.5 | 0.3 | 0.9 |
| VBN (mV) | -0.8 | -1.6 | -2.6 | -0.1 | -0.7 |
| VBP below VDD (mV) | 0.1 | -0.1 | 0.2 | 0.0 | 0.1 |
| Wake from BIAS_ON (ns) | 13.3 | 18.9 | 26.7 | 7.3 | 14.9 |

The start-up bench (`bench/startup.sp`, a locked row) judges VBN, VBP and one tail finger's current. The detector's own lines inside its drawn cell, VGATE and VCAS, are pulled to VSS in power-down by their own devices, and neither bench prints or judges them.

Before the power-down state was built, the same deck at tt left 2.83 mV on the filter and its common mode at 1.14 V after the sleep, and woke in 23.7 ns from that warm state. A sleep of 2 us on that netlist did not finish within signoff's 30-minute limit, because the data keeps running through the sleep, and was not repeated. The chain at every corner with this state is in `doc/failures.md` (power-down state) and in the README's results.

## Mismatch (`make mismatch`, `bench/offset.sp`)

The offset row is the 3 sigma of 60 samples with the locked seeds, whose standard error is about 9% (1.7 mV), so `make mismatch` also runs tt with 300 samples. The buffer sits outside the offset loop and sets most of the output variance. Each of its devices is now four units, so that each unit draws the kit's per-instance length error. Every figure below is on the schematic, made by the command in its row (`make mismatch` runs the last three), with the buffer's devices as four units and, for comparison, as two.

| Run | Output offset, 3 sigma, four units (mV) | Same, two units (mV) | Buffer input, sigma, four / two units (mV) | Detector to dummy, sigma (mV) |
|---|---|---|---|---|
| tt, 60 samples, the locked row (`signoff sim signoff/wairx.toml offset --corner tt --samples 60 -j 2`) | 16.46 | 18.38 | 1.26 / 1.37 | 9.8 |
| tt, 300 samples (`signoff sim signoff/wairx.toml offset --corner tt --samples 300 -j 2`) | 13.60 | 16.04 | 1.33 / 1.44 | 9.5 |
| ff_hot, 60 samples, weakest loop gain, T 99 (`signoff sim signoff/wairx.toml offset --corner ff_hot --samples 60 -j 2`) | 14.45 | 15.79 | 1.44 / 1.56 | 9.3 |
| ss_cold, 60 samples (`signoff sim signoff/wairx.toml offset --corner ss_cold --samples 60 -j 2`) | 16.07 | 18.15 | 1.09 / 1.19 | 9.4 |

With the stages resized for the drawn core (bandwidth, attempt 3), the 300-sample run at tt on the schematic gives an output sigma of 4.53 mV and a 3 sigma of 13.4 to 13.8 mV about the mean (`signoff sim signoff/wairx.toml offset --corner tt --samples 300 --schematic`), and the locked row's 60 samples on the extracted core give 14.7 mV (`signoff run signoff/wairx.toml`).

The split took 1.3 to 2.1 mV off the 60-sample figures and 2.4 mV off the 300-sample one, whose sigma fell from 5.32 to 4.46 mV. The first 60 of the 300 samples use the locked row's seeds and give its figure exactly. The two-unit figures at ff_hot and ss_cold are the earlier `make mismatch` runs and were not repeated. The buffer input's sigma moved as well, although no device ahead of it changed, which we take to be the random draws falling in a new order; the detector-to-dummy offset did not move.

The shortest gate for all the buffer's devices bought 6 to 8% more buffer gain (0.60 to 0.81 per pin) against 0.2 um inner devices as one instance each, which gave 17.2 mV at tt. The detector-to-dummy offset grew with the load resistance, from 6.3 to 6.6 mV sigma to 9.3 to 9.8, and reaches the buffer input divided by the loop gain.

## Crossings (`make crossings`, `design/crossings.toml`)

Each block's shortest bench, run once outside CI at the crossings the specification's ranges allow: slow MOS at 1.32 V and -40 C with wcs passives (ss_cold_hv), fast MOS at 1.08 V and 85 C with bcs passives (ff_hot_lv), slow MOS at 1.08 V and 85 C with bcs passives (ss_bcs), and fast MOS at 1.32 V and -40 C with wcs passives (ff_wcs). Every line is a run of the committed netlists.

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Detector step (mV) | 69.3 | 38.6 | 41.3 | 62.2 |
| S times the pole (mV GHz) | 122 | 82 | 92 | 106 |
| Load drop (mV) | 366 | 313 | 273 | 392 |
| Stage gain, gain2 with its loads | 2.42 | 1.73 | 1.60 | 2.46 |
| Stage tail drain (mV) | 327 | 256 | 175 | 411 |
| Buffer swing, driven hard (mV) | 730 | 492 | 486 | 694 |
| Bias settling (ns) | 18.4 | 18.5 | 20.4 | 17.0 |
| Loop gain T | 517 | 70 | 41 | 612 |
| Phase margin, fast mode (deg) | **51.5** | 82.5 | 86.7 | **47.0** |
| Slow pole (kHz) | 17.9 | 26.0 | 25.9 | 17.8 |
| Bandwidth row (GHz) | 3.59 | **2.87** | **2.90** | 3.51 |

Two rows miss at a crossing, as in the earlier cut. The fast-mode phase margin falls below 60 degrees where 1.32 V meets -40 C, because the four stages' gain and the sense stages' gain both rise with the supply and the cold, and T reaches 517 to 612; the fast crossover then reaches 35 to 40 MHz, where the first sense stage's output pole takes the phase. The bandwidth row falls below 3.0 GHz where the stages' current meets low-resistance passives at 85 C and 1.08 V. No block stopped working. Both cases are listed in `signoff/pending` with their figures; they were not mended. The buffer's driven swing is 486 mV or more, above the 440 mV budget. The detector's drop spans 273 to 392 mV over the crossings, -15% to +21% of its mean at the locked corners.
