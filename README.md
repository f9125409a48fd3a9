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

The detector and its dummy are one cell, so the dummy that sets the amplifier's reference matches the detector unit for unit. Each side of the push-push pair is 14 RF units of 4 um, each its own instance, over an NMOS cascode and an rppd load across which the DL bits switch triode PMOS legs. The dummy's gates follow the RF gates' common mode through a resistor pair of their own, so DREF moves with the error that a carrier edge leaves there. Gain1 to gain3 are linear stages with rppd loads and cross-coupled cap_cmim, tapered toward the buffer. Gain1 is a 12 um pair, because it is the detector's load. Gain4 limits at about +-0.55 V and drives an fT-doubler buffer with open drains, each of whose devices is two units, so that the kit's per-instance length error, which the loop does not correct there, averages over both. The offset loop takes the buffer input through a passive filter, whose fast and slow poles FAST switches, amplifies its mean in two sense stages and injects at gain1's outputs through a small feedback pair whose standing current comes from PMOS sources. The sequencer starts the bias, holds the loop's fast pole for HOLD clock cycles and then raises READY.

## Results

Every figure below comes from `signoff run signoff/wairx.toml` on the schematic netlists and benches committed with this table (no block is drawn yet), the run that CI makes. The model has not been built, so no figure comes from it. The worst corner is named where a row is measured at every corner.

| Row | Limit | tt | Worst (corner) | Bench | View | Status |
|---|---|---|---|---|---|---|
| Bit errors after wake, tt (function_tt) | 0 | 0 | 0 (every corner) | chain | schematic | met |
| Bit errors after wake (function) | 0 | 0 | 0 (every corner) | chain | schematic | met |
| Swing per pin, 5 Gb/s, -18 dBm | at least 400 mV | 336.8 mV | 194.2 mV (ss_hot); met at ss_cold (403.3) and ff_cold (417.8) | chain | schematic | pending |
| Enable to open eye | at most 100 ns | 81.4 ns | 81.4 ns (ss_cold) | chain | schematic | met |
| Active power | at most 48 mW | 38.8 mW | | chain | schematic | met |
| Delivered input power (check of the bench) | -18 +- 0.25 dBm | -18.07 dBm | -18.09 dBm (ss_hot) | chain | schematic | held |
| Bandwidth, detector output to buffer output | at least 3.0 GHz | 3.33 GHz | 3.05 GHz (ff_hot) | bandwidth | schematic | met |
| Output offset, 3 sigma of 60 samples | within +-20 mV | 18.4 mV | | offset | schematic | met |
| Offset loop phase margin, fast pole | at least 60 deg | 72.4 deg | 63.3 deg (ff_cold) | loop | schematic | met |
| Offset loop phase margin, slow pole | at least 60 deg | 82.2 deg | 77.5 deg (ff_cold) | loop | schematic | met |
| Offset loop slow pole | at most 450 kHz | 21.4 kHz | 26.5 kHz (ff_cold) | loop | schematic | met |
| Bias start-up after a supply ramp | at most 100 ns | 21.5 ns | 21.5 ns (tt) | startup | schematic | met |
| Power-down current, ff_hot | at most 5 uA | | 2.92 uA (ff_hot) | powerdown | schematic | met |
| Open eye at 10 Gb/s (stretch) | at least 0 mV | -263.9 mV | | chain | schematic | missed, gates nothing |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | seq | RTL | met |
| Output SNR (model) | at least 17 dB | | | model | model | not built |
| Model swing against transistors | within +-1 dB | | | model | model | not built |
| Sequencer slack and routing | 0 or more | | | flow | flow | not built |

The pending rows, with their reasons, are in `signoff/pending`, which CI prints. The chain receives the pattern without error after EN + 100 ns at every corner and wakes in 49.0 to 81.4 ns. The swing is met where the chain limits (ss_cold and ff_cold) and short elsewhere, because the gain product falls short of its budget: the detector's step is 40 to 63 mV with a one-bit fraction of 0.63 to 0.75, the four stages give 11.2 to 20.1, least at the hot corners, and the buffer gives 0.60 to 0.81 per pin, bounded by the offset row, the pins' headroom and the load its input puts on gain4. After three recorded attempts the row stays pending with these figures. The 10 Gb/s stretch eye is closed, more so since the detector's output pole moved to about 2 GHz for the step. The block design figures, the mismatch runs at ff_hot and ss_cold and the crossings are in `doc/design_benches.md`, the failures met on the way and the three attempts on the swing row in `doc/failures.md`, and the review findings in `doc/design_review.rst`.

The error budget (`make budget`, equation 3 of the reference paper with the LNA's 25 dB and the paper's sigma_int of 500 nV^2 and a2 of 1, as no .noise of this chain exists yet) gives an equivalent noise figure of 33.1 dB and a margin of -8.3 dB at -43 dBm into the LNA, that is -18 dBm at the balun. With the paper's a2 the detector's noise dominates. The chain's own a2 and sigma_int replace them once the chain's .noise runs.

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

Balanced OOK data must be present from BIAS_ON until READY, because the fast loop centres on the mean of the detected signal during the hold. READY does not indicate a carrier. A burst that starts after READY meets an offset of half the swing, which only the slow pole removes.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

```
make chain    # the whole receiver at tt: 5 Gb/s PRBS7 at -18 dBm, prints its figures
make test     # Tcl tests of the measurements and the budget, sequencer testbench, d_cosim check
```

CI runs `.ci/run`: it installs Tcl, make and patch, builds the sequencer, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints each chain run's CPU time, the pending list and its own wall time. A chain run at tt cost 17.3 CPU-minutes on this tree with only its 10 Gb/s run beside it, and the five corners 21.0 to 22.7 CPU-minutes in a `signoff run` with two more chain runs beside it on eight cores, which took 1716 s for the sign-off alone. That is above the 15 CPU-minutes set for a chain run at tt. The cost is device evaluation at the carrier's time step, and `doc/failures.md` (chain bench) gives the profile and what was cut. On a 2-core machine the six chain runs alone would take about 55 minutes.

`make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner, `make design` runs the block design benches at the five corners (figures in `doc/design_benches.md`), `make mismatch` runs the offset bench with 60 samples at ff_hot (the weakest loop gain) and ss_cold, `make crossings` runs each block's shortest bench at the crossed corners of `design/crossings.toml`, `make budget` prints the error budget, and `make signoff` runs the whole sign-off as CI does. `make design`, `make mismatch` and `make crossings` are not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: `wairx_det`, `wairx_gain`, `wairx_buf`, `wairx_dcoc`, `wairx_bias`; `wairx_amp` and `wairx_core` wire them, `wairx` adds the sequencer through d_cosim |
| `rtl/` | the sequencer and its d_cosim shell |
| `bench/` | the ngspice decks that signoff runs |
| `design/` | block design benches, not locked rows |
| `meas/`, `budget/` | the chain's eye measurement and the error budget (Tcl) |
| `tests/` | tests of both, the sequencer testbench, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | review table, failure notes, design bench figures |
