# wairx

wairx is the envelope detector and limiting amplifier of a 50 GHz on-off-keying receiver for short wireless links between boards. It takes the differential 50 GHz signal from the LNA's balun, detects its envelope with a class-AB push-push pair, and amplifies the 5 Gb/s data to an open-drain differential output into 50 ohm. Between bursts it sleeps, and it must show an open eye within 100 ns of enable. It is built in IHP SG13G2 from sg13_lv MOS, rppd and cap_cmim only, for 1.08 V to 1.32 V and -40 C to 85 C.

```
 balun (bench)
 50 ohm -> 150 pH : 150 pH -RFP/RFN-> [det] -DOUT-+-> [gain1]->[gain2]->[gain3]->[gain4]-> [buf] -> OUTP/OUTN
                          bias -> [dummy det] -DREF-+       ^                          |      open drain, 50 ohm
                                                            +---- [dcoc: filter, sense, feedback pair]
 IBIAS -> [bias: mirror, power-down, start-up] -> every tail, source and detector bias
 CLK -> NAND2(EN) -> [seq] -> BIAS_ON, FAST (kit buffers), READY
```

The detector and its dummy are one cell, so the dummy that sets the amplifier's reference matches the detector unit for unit. Each side of the push-push pair is 14 RF units of 4 um, each its own instance, over an NMOS cascode and an rppd load across which the DL bits switch triode PMOS legs. The dummy's gates follow the RF gates' common mode through a resistor pair of their own, so DREF moves with the error that a carrier edge leaves there. Gain1 to gain3 are linear stages with rppd loads and cross-coupled cap_cmim, tapered toward the buffer, each its own cell with fixed sizes (wairx_gain1 to wairx_gain4). Gain1 is a 12 um pair, because it is the detector's load. Gain4 limits at about +-0.6 V and drives an fT-doubler buffer with open drains, each of whose devices is four interleaved units, so that the kit's per-instance length error, which the loop does not correct there, averages over them. The offset loop takes the buffer input through a passive filter, whose fast and slow poles FAST switches, amplifies its mean in two sense stages and injects at gain1's outputs through a small feedback pair whose standing current comes from PMOS sources. The sequencer starts the bias, holds the loop's fast pole for HOLD clock cycles and then raises READY. In power-down the loop's filter is cleared and held at VSS and every bias line is driven off, so each wake starts from the state that a long sleep leaves.

The detector and the four gain stages are drawn in Magic from the kit's device generators (`layout/`), and every bench simulates them from their extracted layout. The buffer, the offset loop and the bias stay schematic.

## Results

Every figure below comes from `signoff run signoff/wairx.toml` on the netlists, layout scripts, model and benches committed with this table, in the CI run of commit 16986ee (`.ci/run` on a fresh clone), and the drawn cells' rows from `signoff run signoff/CELL.toml` in the same run. The detector and the four gain stages are simulated from their extracted layout ("extracted" below, capacitance only); the buffer, the offset loop and the bias are schematic. signoff's own table calls these rows "schematic", because the netlist holds schematic blocks. The model's rows come from the Verilog-A model with its parameters fitted at the same corner, and the flow's rows from the routed gate-level sequencer. The worst corner is named where a row is measured at every corner; `doc/datasheet.md` gives every corner, the schematic view too.

| Row | Limit | tt | Worst (corner) | Bench | View | Status |
|---|---|---|---|---|---|---|
| Bit errors after wake, tt (function_tt) | 0 | 0 | 0 (every corner) | chain | extracted | met |
| Bit errors after wake (function) | 0 | 0 | 0 (every corner) | chain | extracted | met |
| Swing per pin, 5 Gb/s, -18 dBm | at least 400 mV | 445.7 mV | 213.6 mV (ss_hot); 286.5 at ff_hot, met at tt, ss_cold (445.9) and ff_cold (582.3) | chain | extracted | pending |
| Enable to open eye, from the power-down state | at most 100 ns | 24.6 ns | 100.17 ns (ss_hot); 17.7 to 45.7 elsewhere | chain | extracted | pending |
| Active power | at most 48 mW | 43.0 mW | | chain | extracted | met |
| Delivered input power (check of the bench) | -18 +- 0.25 dBm | -18.10 dBm | -18.12 dBm (ss_hot) | chain | extracted | held |
| Bandwidth, detector output to buffer output | at least 3.0 GHz | 3.62 GHz | 3.26 GHz (ss_hot) | bandwidth | extracted | met |
| Output offset, 3 sigma of 60 samples | within +-20 mV | 14.8 mV | | offset | extracted | met |
| Offset loop phase margin, fast pole | at least 60 deg | 73.5 deg | 63.0 deg (ff_cold) | loop | extracted | met |
| Offset loop phase margin, slow pole | at least 60 deg | 82.8 deg | 77.5 deg (ff_cold) | loop | extracted | met |
| Offset loop slow pole | at most 450 kHz | 21.3 kHz | 26.5 kHz (ff_cold) | loop | extracted | met |
| Bias start-up after a supply ramp and after a sleep, lines and a tail current within 5% of their operating point | at most 100 ns | 22.8 ns | 25.8 ns (ss_hot) | startup | extracted | met |
| Power-down current, ff_hot | at most 5 uA | | 1.80 uA (ff_hot), with the gate-level sequencer | powerdown | extracted | met |
| Open eye at 10 Gb/s (stretch) | at least 0 mV | -359.8 mV | | chain | extracted | missed, gates nothing |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | seq | RTL | met |
| Sequencer path from power-up, first wake: FAST held from BIAS_ON, HOLD = 12 | 11.75 to 12.25 cycles | 12 cycles | | seq_wake | RTL in d_cosim, kit clock gate | met |
| Sequencer path from power-up, first wake: READY's rise after FAST's fall | within +-0.1 ns | 0 ns | | seq_wake | RTL in d_cosim, kit clock gate | met |
| Output SNR, -18 dBm, noise from .noise | at least 17 dB | 25.0 dB | 22.8 dB (ss_hot) | model | model | met |
| Model swing against the transistors | within +-1 dB | -0.60 dB | -0.77 dB (ff_hot) | model | model and extracted | met |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 ns | | 0.311 ns | flow | routed netlist | met |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 ns | | 0.054 ns | flow | routed netlist | met |
| Sequencer routing and timing violations | 0 | | 0 | flow | routed netlist | met |

Each drawn cell passes the kit's DRC with no error and matches its schematic in LVS, and holds one row of its own, a regression guard at 95% of its schematic figure at its weakest corner:

| Configuration | Row | Limit | Worst (corner), extracted | Status |
|---|---|---|---|---|
| `signoff/wairx_det.toml` | detector step times one-bit fraction, gain1 as load | at least 27.4 mV | 38.6 mV (ff_hot) | met |
| `signoff/wairx_gain1.toml` | gain1's gain-bandwidth in the core | at least 6.33 GHz | 6.34 GHz (ss_hot) | met |
| `signoff/wairx_gain2.toml` | gain2's gain-bandwidth in the core | at least 9.57 GHz | 9.65 GHz (ss_hot) | met |
| `signoff/wairx_gain3.toml` | gain3's gain-bandwidth in the core | at least 9.37 GHz | 9.40 GHz (ss_hot) | met |
| `signoff/wairx_gain4.toml` | gain4's gain-bandwidth in the core | at least 10.15 GHz | 10.00 GHz (ss_hot) | pending |

The pending rows, with their reasons, are in `signoff/pending`, which CI prints. The chain receives the pattern without error after EN + 100 ns at every corner. The swing is met at tt and the cold corners and short at the hot ones, where every stage's tail current, fixed by IBIAS, gives A of 10.0 and 11.8 against 16.8 to 22.5 elsewhere. It is also missed at fast MOS, 1.08 V and 85 C, a crossing outside the five corners where it is lower than at ss_hot, so 213.6 mV is not the row's worst figure. No chain run at that crossing is recorded, so no figure is given. The wake is measured from the power-down state: the chain deck prints the loop's filter, VBN and VBP at the end of its 12 ns sleep (at most 0.27 mV across the filter, 4.5 mV of its common mode, 1.8 mV on VBN and VBP within 0.2 mV of VDD at every corner), and the post script refuses the figures unless they sit within 0.5 mV, 10 mV, 10 mV and 10 mV of that state. From it the wake is met at four corners, at most 3.0 ns slower than from the warm start that the bench measured before, and missed at ss_hot, where the detector's intersymbol interference leaves the 32-bit windows 8 to 10% off centre to the end of the run in a chain that does not limit. The wake figures are for the bench's phase of the data, with the hold ending on the PRBS7's run of seven ones. At the hot corners a hold that ends elsewhere in the pattern wakes later by whole PRBS periods. The start-up bench wakes the part once from a dead supply and again after a 40 ns sleep, and judges VBN, VBP and a tail finger's current against an always-on copy of the bias block. Drawing the stages first cost a fifth of the bandwidth; the stages now carry about 1.3 times the current into lower loads, which holds the bandwidth row at every corner and costs 4 mW. gain4's own row misses by 1.5% at ss_hot, the cost of its output wiring against the buffer's load. Each missed row has three recorded attempts in `doc/failures.md`, the wake's from the warm start. The 10 Gb/s stretch eye is closed. The block design figures, the comparison of each drawn cell with its schematic, the mismatch runs and the crossings are in `doc/design_benches.md`, and the review findings in `doc/design_review.rst`.

The extracted detector's step is bracketed (`make bracket`, `doc/design_benches.md`, Detector bracket). The plain extraction takes the RF model's overlap and fringe capacitance from behind its gate resistance (pre_layout=0) and puts the gate nets' wiring in front of it, so the input's real part falls to about 0.6 of the schematic's and the step rises by 38 to 41%. With the 28 RF units at pre_layout=1 the step is within 1% of the schematic's at every corner, and that is the likelier end, because the capacitance along the gate fingers sits behind their resistance and Magic's extraction holds little of it. At that end the chain swings 339.2 mV at tt and 157.5 mV at ss_hot, and wakes in 107.0 ns at tt (`make bracket-chain`, design runs outside CI on the netlists of commit adbb0f9), against 445.8 and 213.6 mV on the plain extraction. The swing met at tt therefore rests on the optimistic end of the bracket.

The error budget (`make budget`, equation 3 of the reference paper, Section II) takes this chain's sigma_int and a2 from the model bench at tt: 1.64 mV rms at the detector output from `.noise` of the closed chain, and a2 of 89.1 per volt from the detector's step over the delivered mean-square input. With the paper's LNA ahead (25 dB of gain, a noise figure of 10 dB, -43 dBm into it for -18 dBm at the balun) the equivalent noise figure is 16.18 dB and the input margin 0.78 dB (0.72 to 0.82 dB over the five corners). The detector and the amplifier then add about 0.2 dB to the LNA's share, so the margin is set by the LNA's noise figure. About 58% of the output noise power at tt lies between 1.6 and 160 MHz, just above the slow loop's 3.6 MHz crossover, where the loop no longer suppresses it (`model/noise.sp` at tt in a scratch folder, on the netlists of commit f96a714, its spectrum integrated by hand); at the decisions it is a slow wander, and the model carries it as white noise of the same power.

## Interface

The pins, their levels and the wake sequence are in `doc/datasheet.md` (Interface). Balanced OOK data must be present from BIAS_ON until READY, because the fast loop centres on the mean of the detected signal during the hold.

## Layout

`make layout` draws the five cells into `build/gds/` with Magic and the kit's device generators (`layout/wairx_det.tcl`, and `layout/wairx_gain.tcl` for the four stages from their sizes), and adds the EXTBlock marker that Magic leaves off the rppd cells (`layout/extblock.py`). `signoff extract` gives the capacitance-only netlists that every bench simulates.

| Cell | Size (um) | Drawn as |
|---|---|---|
| wairx_det | 74.0 x 37.1 | RFP's, RFN's and the dummy's 4 um units in two rows of mirrored groups (P D D N, N D D P) about one centre, dummy devices at the row ends, the replica row between them, a ptap guard ring; RFP and RFN on Metal5 spines at the left edge; the two loads split and interleaved; DOUT and DREF on matched Metal4 routes to the right edge |
| wairx_gain1 | 22.2 x 79.0 | input pair as four units A B B A, loads as two halves each placed A B A B, cross-coupled capacitors mirrored about the pair's axis, tail below, header above |
| wairx_gain2 | 22.2 x 82.1 | as gain1 |
| wairx_gain3 | 24.2 x 114.3 | as gain1 |
| wairx_gain4 | 33.0 x 113.7 | as gain1 |

The stages' inputs sit on the left edge and their outputs on the right edge at the same heights (29.8 and 31.0 um), so gain1 to gain4 abut in a row behind the detector. The extraction holds only the wiring inside a cell, so the routes between cells keep estimated wire loads (cparasitic), sized from that plan:

| Net | Estimate | Route |
|---|---|---|
| DOUT, DREF | 1 fF each | the detector's outputs cross to gain1's inputs across the cells' common edge |
| O2, O3 | 1 fF each | abutting ports |
| O1 | 8 fF each | also to the offset loop's feedback pair, which is not drawn |
| O4 | 10 fF each | also to the buffer and the loop's filter, which are not drawn |

1 fF covers about 15 um of Metal3: Magic extracted 0.065 fF/um for a minimum-width Metal3 wire 100 um long, and 0.057 to 0.073 fF/um from Metal5 to Metal2 (a scratch extraction with the kit's rules, not committed). The plots below are made by `make plots` (`layout/plot.py`) from the GDS that make builds.

![wairx_det](doc/layout_wairx_det.png)

| ![wairx_gain1](doc/layout_wairx_gain1.png) | ![wairx_gain2](doc/layout_wairx_gain2.png) | ![wairx_gain3](doc/layout_wairx_gain3.png) | ![wairx_gain4](doc/layout_wairx_gain4.png) |
|---|---|---|---|

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with its Icarus co-simulation (ivlng), OpenVAF, Icarus Verilog, Tcl with tcllib, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots need gnuplot (Debian's gnuplot-nox), which CI does not use. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

```
make layout   # the five drawn cells into build/gds
make chain    # the whole receiver at tt: 5 Gb/s PRBS7 at -18 dBm, prints its figures
make test     # Tcl tests of the measurements and the budget, sequencer testbench, d_cosim check
make flow     # the sequencer through OpenROAD into build/flow, and its gate-level SPICE
make model    # the Verilog-A model into build/model/wairx.osdi
```

CI runs `.ci/run`: it installs Tcl, make and patch, builds the sequencer, the model, the layout and the sequencer's flow, runs `make test`, then `signoff run` on each configuration in `signoff/`, the five drawn cells' configurations beside the chain's. Every transient run prints ngspice's own counts (`rusage all`), and `meas/cost.tcl` sums each run's transient iterations times its circuit equations over every configuration, planted-fault reruns included. CI fails when a transient run's counts cannot be read or when the sum passes the ceiling written in `.ci/run`, 9171702287, which is the sum of the CI run of commit f04505d (8337911170) plus 10%. The ceiling is not raised, so work added later must be paid for by cutting work elsewhere. CI also prints each chain run's CPU time, the count table, the pending list, its own wall time and the CPU time of everything it ran; none of these gates anything, because hosts of one kind differ about twofold in speed. In the CI run behind the table (commit 16986ee, a fresh clone with an empty HOME, eight cores of an AMD EPYC host) `.ci/run` took 1456 s of wall time and 133.5 CPU-minutes in all, with a count sum of 8400066144, and a chain run cost 15.3 to 16.8 CPU-minutes (16.3 at tt, 17.7 at 10 Gb/s) with the six side by side. The six chain runs make 76% of the count sum, the five model benches 12%, the five start-up runs 9%, and the detector's step bench, the power-down run and the sequencer's first-wake run the rest. The CI run of commit f04505d did nearly the same work (a count sum of 8337911170) in 411.8 CPU-minutes on a 2.0 GHz Xeon host. On two cores of that slower host the work would need about 206 minutes, past CI's 120, so cutting the chain's work remains open. The cost is device evaluation at the carrier's time step, and the extracted stages are simulated finger by finger; `doc/failures.md` (the drawn core, and chain bench) gives what was cut.

`make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner, `make design` runs the block design benches at the five corners (figures in `doc/design_benches.md`), `make mismatch` runs the offset bench with 60 samples at ff_hot (the weakest loop gain) and ss_cold and with 300 samples at tt, `make extract` writes the drawn cells' extracted netlists into `build/extracted/`, `make plots` redraws the layout plots, `make crossings` runs each block's shortest bench at the crossed corners of `design/crossings.toml`, `make bracket` runs the detector's design bench at the five corners on its schematic, its plain extraction and its extraction with the 28 RF units at pre_layout=1, `make bracket-chain CORNER=tt` runs the chain with the detector at that low end, `make budget` prints the error budget from the inputs that the model bench wrote at tt in the last sign-off run, `make datasheet-plots` redraws the datasheet's plots from it, and `make signoff` runs the whole sign-off as CI does. `make design`, `make mismatch`, `make crossings`, `make bracket` and `make bracket-chain` are not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: `wairx_det`, `wairx_gain1` to `wairx_gain4`, `wairx_buf`, `wairx_dcoc`, `wairx_bias`; `wairx_amp` and `wairx_core` wire them, `wairx` adds the sequencer through d_cosim (`wairx_seq_cosim`, with its bridges) |
| `layout/` | Magic scripts of the detector and the four stages, the GDS fix-up and the plot script |
| `rtl/` | the sequencer and its d_cosim shell |
| `flow/` | the sequencer's configuration of the stock OpenROAD flow, its constraints, the script that reads its figures, and the generator of its gate-level SPICE for the power-down bench |
| `bench/` | the ngspice decks that signoff runs |
| `design/` | block design benches, not locked rows, and the detector bracket's configurations and netlist script |
| `model/` | the Verilog-A model, its bench (Tcl) and the bench's decks |
| `meas/`, `budget/` | the chain's eye measurement, the sum of the sign-off's ngspice counts that CI gates, and the error budget (Tcl) |
| `tests/` | tests of both, the sequencer testbench, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the chain's configuration, one configuration of kind analog for each drawn cell (their corners in `signoff/analog/`), the locked limits and the pending list |
| `doc/` | datasheet and its plot script, review table, failure notes, design bench figures, layout plots |
