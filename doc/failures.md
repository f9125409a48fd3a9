# Design failures

Each entry is a failure met while building the first transistor cut, with its cause and the fix. Every figure is from the schematic. Detector figures come from `design/det.sp` and `design/det_ac.sp`, stage and buffer figures from `design/stage.sp` and `design/limiter.sp`, bias figures from `design/bias.sp`, loop figures from `bench/loop.sp`, bandwidth figures from `bench/bandwidth.sp`, and chain figures from `bench/chain.sp`, each run with `signoff sim` at the corner named.

## Detector

- **Step far below budget (6 to 14 mV against 45 mV).** The RF gate model of sg13_lv_nmos gives the pair a series resistance of about 13.5 ohm with 42 fF (a Q of about 6 at 50 GHz), so the bench balun delivers 90 to 106 mV differential to the gates rather than the 140 to 173 mV of a lossless load. At 10 uA/um the pair's current rose only 6 to 9%. Fix so far: the pair moved to 2 to 3 uA/um (moderate inversion), which doubled the step to 12 to 31 mV. The step is now bounded by the output pole at ss_hot, and the row that needs it (swing) stays pending.
- **One multi-finger instance gave 54 mV at the gates.** The RF model adds a fixed gate resistance to each instance whatever its width. Fix: the pair is 25 parallel units a side.
- **Input capacitance read as 17 fF.** The parallel form of the admittance was taken, but the gate is a series R and C at 50 GHz. Fix: the design bench prints the series form.
- **The detector woke in about 75 ns.** Its gate bias line (600 fF of cap_cmim and the dummy's gates) was charged by a 5 uA replica source, so the first chain run showed no data until 110 ns after EN. Fix: a four-unit replica at 20 uA and a 216 fF cap; the line now settles within about 10 ns.
- **Replica cascode starved its source at ss_cold**, running the pair at 0.6 mA a side. Fix: the cascode bias has its own diode stack.
- **A source-follower replica loop failed at ss_cold.** The follower's Vgs with body effect pushed the replica drain to 1.07 V and the pair fell to 0.24 uA/um. Fix: dropped in favour of the diode stack.
- **0.87 GHz output pole at ss_hot with a 2.8 um load leg.** The triode leg is near saturation there and its incremental resistance is 1.35 times the DC value. Fix: 5 um leg and smaller DL legs (0.2, 0.4, 0.8 um).

## Gain stages and buffer

- **A 120 um PMOS header dropped 106 mV.** A triode sg13_lv_pmos at l = 0.26 um needs 4 to 5.5 kohm um. Fix: 480 um, the most the leakage budget allows, still 21 to 34 mV.
- **Cross-coupled capacitors judged on a lone stage.** On one stage with its next stage as load, a capacitor larger than about 0.7 Cgd lowered the bandwidth, so the first cut kept them small. In the chain each stage's capacitors also unload the stage ahead, and the bandwidth row rose from 2.73 to 3.37 GHz at its worst corner when they grew to about three times Cgd (45 fF on gain2 and gain3, 37 fF on gain4), with no peaking. Fix: sized on the chain's bandwidth bench, not on the lone stage.
- **gain1 gave 1.0 instead of 1.7.** The plan ran the offset loop's 1.2 mA through gain1's loads and cut gain1's tail by that much, so gain1's gm fell while its load resistance was set by the whole current. Fix: the loop's feedback pair carries 0.6 mA, PMOS sources from VBP supply its standing current, and gain1's loads carry only gain1's own 1.8 mA (gain 1.52). The sources add drain capacitance on gain1's outputs, whose pole is now 4.4 GHz and limits the bandwidth row (2.39 GHz at tt). Without them gain1 reaches 6.4 GHz at a gain of 1.25 (2.71 GHz overall); we kept the gain.
- **Chain bandwidth 2.15 to 2.65 GHz with 20 uA/um stages.** A stage at 20 uA/um and 0.175 V reaches about 12 GHz of gain-bandwidth at ss_hot, and gain1 (narrow, with the loop's devices on its outputs) drove a 75 um gain2 with a pole at 4.4 GHz. More stages were rejected because the specification fixes four, and cross-coupled negative-resistance loads and a Cherry-Hooper stage gave less gain-bandwidth than a plain pair. Fix: gain2 to gain4 run at 40 uA/um with a 0.25 V drop, which halves their input capacitance and raises a stage's gain-bandwidth by about 40%, and gain4 is a 50 um pair. The row then read 2.73 to 3.34 GHz, short at the ss corners, where the tails run at 100 to 170 mV and out of saturation; larger cross-coupled capacitors closed the rest (above).
- **The buffer leaked 2.6 uA at ff_hot.** gain4's outputs stayed high in power-down, so the buffer pairs sat on over their off tails. Fix: small NMOS clamps pull every stage output to VSS in power-down (0.60 uA now).
- **Buffer tails near triode at ss with gain4 switched.** Each inner device carries the whole tail with its gate at the input common mode. Wider inner devices raised the swing by 19 mV but the leakage by 0.2 uA, so they stayed at 70 um.

## Bias and offset loop

- **The 100 uA reference diode settled the 9 pF VBN line in about 10 ns a time constant.** Fix: the line has its own diode at 2.5 times the current and a start-up kicker.
- **VBN drifted by up to 28 mV from the reference over corners** through channel-length modulation of the copies that feed it. Fix: a slow servo with a trim PMOS.
- **The servo wound up during the start-up kick and VBN overshot by 60 mV.** Fix: the servo is held while the kicker runs, and its cap returns to VBP.
- **An NMOS switch on IBIAS dropped 0.5 V at ss_cold.** Fix: a transmission gate.
- **First slow pole at 37 kHz** from miscounted rppd squares. Fix: the length was corrected.
- **Resistor-loaded sense stage gave a loop gain of 10.** Fix: PMOS sources from VBP carry most of the sense current.

## Sequencer and benches

- **FAST lasted half of HOLD through d_cosim.** Each input change reaches the Verilog through an unknown value, and 0 to X to 1 counts as two rising edges. Fix: the co-simulation shell passes only settled ones to the sequencer, and `tests/cosim.test` runs five hold codes through ngspice.
- **The chain run lost its sequencer after `reset`.** An Icarus co-simulation cannot be run twice in one ngspice process, so the second transient ran with no sequencer. Fix: the calibration stops the transient at 34 ns, sets the generator and resumes; EN sleeps the part and wakes it again for the measured run.
- **pin_dbm 0.22 dB off after a CW calibration.** The power that a CW run delivers and the power over the middle of the "1" bits of the pattern differed by about 0.2 dB, in opposite directions at 5 and 10 Gb/s (-18.22 and -17.82 dBm); the cause was not isolated. Fix: the calibration runs on the pattern itself and measures the middle half of its "1" bits, as the post script does.
- **pin_dbm -17.69 dBm at ss_cold.** The calibration period began 22 ns after EN, while the detector's input was still settling (the delivered power rose by 1 dB across that period at ss_cold), so the generator was set low. Fix: the calibration period starts 40 ns after EN and covers one whole PRBS period.
- **A chain run with no open eye printed no figures at all.** `meas/eye.tcl` stopped on the missing wake, so the errors, swing and power of that run were lost with it. Fix: with no wake it leaves `wake_ns` out, so that row fails as unmeasured, and it still prints the other figures. `tests/eye.test` (eye-swapped-pins) covers it.
- **The chain transient stopped at its first time point** ("timestep too small") with the full carrier applied at t = 0. Fix: the carrier ramps up over 0.5 ns.
- **A `>` in an ngspice control expression was taken as a redirection.** Fix: `gt`.
