# wairx

wairx is the envelope detector and limiting amplifier of a 50 GHz on-off-keying receiver for short wireless links between boards. It takes the differential 50 GHz signal from the LNA's balun, detects its envelope with a class-AB push-push pair, and amplifies the 5 Gb/s data to an open-drain differential output into 50 ohm. Between bursts it sleeps, and it must show an open eye within 100 ns of enable. It is built in IHP SG13G2 from sg13_lv MOS, rppd and cap_cmim only, for 1.08 V to 1.32 V and -40 C to 85 C.

```
 balun (bench)
 50 ohm -> 150 pH : 150 pH -RFP/RFN-> [det] -DOUT-+-> [gain1]->[gain2]->[gain3]->[gain4]-> [buf] -> OUTP/OUTN
                          bias -> [dummy det] -DREF-+       ^                          |      open drain, 50 ohm
                                                            +---- [dcoc: sense, fast/slow pole, feedback pair]
 IBIAS -> [bias: mirror, power-down, start-up] -> every tail, source and detector bias
 CLK -> NAND2(EN) -> [seq] -> BIAS_ON, FAST (kit buffers), READY
```

The detector and its dummy are one cell, so the dummy that sets the amplifier's reference matches the detector. Gain1 to gain3 are linear stages with rppd loads and cross-coupled cap_cmim; gain4 limits and drives an fT-doubler buffer with open drains. The offset loop senses at the buffer input and injects at gain1's outputs through a feedback pair whose standing current comes from PMOS sources, so it neither loads the detector nor takes gain1's load current. The sequencer starts the bias, holds the loop's fast pole for HOLD clock cycles and then raises READY.

## Results

RESULTS_TABLE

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

`make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner, `make design` runs the block design benches (figures in `doc/design_benches.md`), `make budget` prints the error budget, and `make signoff` runs the whole sign-off as CI does.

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
