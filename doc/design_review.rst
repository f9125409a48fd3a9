Design review
=============

The plan was reviewed before any sizing by reviewers who had only the
specification, the plan, the locked limits and the reference paper. Each
finding came with a failing case worked by hand from the kit's device points,
and the figures in that column are from those hand calculations, not from
simulation. A second reading of the plan added the cases C1 to C3. The first
transistor cut was then read as netlists and waveforms, and the revised plan
reviewed again, which gave V1 to V11. We fixed the plan for every finding, and
the table names the test or run that now covers it. Figures in the fix column name the bench that gave them, on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stages at 25 uA/um give gm/ID of 9.0 at ss_hot, so 0.2 V of load drop
       gains 1.8 and the buffer sees only +-0.1 V (swing about 240 mV).
     - high
     - gain1 to gain3 linear, gain4 a limiter, detector step at least 45 mV.
       As built, gain2 to gain4 run at 40 uA/um with 0.25 V of drop, which
       gives the same gain at more bandwidth than 20 uA/um; the detector
       step is 12 to 30 mV (``design/det.sp``, schematic), so the swing row
       is still open.
     - ``design/stage.sp`` at every corner; ``gain_to_buffer_input`` of the
       bandwidth bench; chain ``swing_mv`` at ss_hot.
   * - R2
     - Each pair of the fT-doubler sees half of the input, so +-0.2 V of drive
       gives 214 mV per pin.
     - high
     - gain4 limits at +-0.5 V (0.25 V drop), buffer at 13 mA, input up to
       120 fF, offset budget with the doubler's gain of 1.2.
     - ``design/limiter.sp`` (gain4 into the buffer); chain ``swing_mv`` at
       every corner.
   * - R3
     - With the real load of about 2 Cgg a stage reaches fT/2; at 14 uA/um the
       chain falls to 2.3 GHz.
     - high
     - Planned at 20 uA/um; built at 40 uA/um and 0.25 V for gain2 to
       gain4, with cross-coupled capacitors of about three times Cgd sized
       on the whole chain.
     - Bandwidth row at every corner; ``design/stage.sp``.
   * - R4
     - The clock-gate latch draws 3.5 uA at 250 MHz in power-down, and
       d_cosim draws no supply current, so the bench would pass a failing part.
     - high
     - A kit NAND2 stops CLK at the pin with EN; the powerdown deck holds that
       cell as kit transistors with the clock running.
     - Powerdown row at ff_hot.
   * - R5
     - Saturated tails of 1600 to 3000 um leak 12 nA/um at l = 0.26 um.
     - high
     - PMOS headers on VDD-fed branches, small NMOS off width elsewhere.
     - Powerdown row at ff_hot.
   * - R6
     - IBIAS has no path in power-down and drags the pin past a rail.
     - high
     - The IP pulls IBIAS to VDD in power-down; the bench source is a PMOS on
       VDD.
     - Powerdown deck (``ibias_min_v``, ``ibias_max_v``); startup row.
   * - R7
     - Loop gain 60 with a 300 kHz slow pole droops 15 to 18% over a 7-bit
       run, and the fast mode leaves 47 to 54 degrees.
     - high
     - Loop gain times slow pole at most 5 MHz at bcs, fast crossover at most
       0.55 of the next loop pole, the ff_cold corner.
     - Rows loop_pm_fast, loop_pm_slow, slow_pole at every corner.
   * - R8
     - A 0.4 mA feedback pair covers +-14 to 23 mV at the amplifier input,
       while +-60 mV is needed.
     - high
     - Planned as a 1.2 mA feedback pair with gain1's tail cut by its DC
       share, which left gain1 at a gain of 1.0. Built as a 0.6 mA pair
       whose standing current comes from PMOS sources, covering +-68 mV (worked
       from its current and gain1's load and gain) at
       gain1's input.
     - ``design/loop_range.sp``; offset row.
   * - R9
     - An AC calibration at the power-down operating point sets the generator
       1.5 to 6 dB high.
     - high
     - A calibration run with EN high inside the chain deck sets the
       generator; it measures the middle half of the pattern's "1" bits, as
       the post script does, which refuses figures when ``pin_dbm`` is off
       by more than 0.25 dB.
     - Chain ``pin_dbm``; ``tests/eye.test`` (eye-pin-off, eye-pin-inside).
   * - R10
     - The detector step ranges from 13 to 86 mV for 100 down to 40 fF of
       input capacitance.
     - medium
     - Input 30 to 60 fF, step at least 45 mV at every corner.
     - ``design/det.sp`` at every corner.
   * - R11
     - Errors counted from an absolute 100 ns fail a part that wakes in 99 ns.
     - medium
     - Errors count from EN + 100 ns.
     - ``tests/eye.test`` (eye-error-before-window, eye-error-in-window).
   * - R12
     - A short EN low pulse clears some flops and not others, leaving READY
       high while the bias restarts.
     - medium
     - Only the reset synchroniser sees raw EN; the rest clears synchronously.
     - ``tests/wairx_seq_tb.sv`` (EN glitch while ready and during the hold).
   * - R13
     - The model's transistor runs and a powerdown run with RF leave no CI
       margin.
     - medium
     - No RF in powerdown. The model's short transistor run carries 12.5 ns
       of carrier, started centred so that it needs no wake, and its
       detector fit 4 ns with gain1 and gain2 as load. The model fault is
       aimed at the bandwidth row, an AC bench, and the power-down deck with
       the gate-level sequencer takes steps of up to 100 ps.
     - ``.ci/run`` prints its wall time and the CPU time of all it ran, and
       gates the work on ngspice's counts (E5); README (Use).
   * - R14
     - At 0.5 mA the detector's 5 GHz pole allows 80 fF, less than gain1's
       input.
     - medium
     - Planned as 1 mA each with a 4 GHz pole. Built at 2 to 3 uA/um
       (about 0.27 mA each at tt) for a larger step, with a pole of 2.3 GHz
       at ss_hot (``design/det_ac.sp``, schematic).
     - ``design/det_ac.sp``; bandwidth and chain rows.
   * - C1
     - EN falls with READY high; the NAND stops the clock, so READY stays high
       through sleep and into the next wake.
     - high
     - READY, like BIAS_ON and FAST, is gated by raw EN and the synchroniser.
     - ``tests/wairx_seq_tb.sv`` (two sleeps and wakes through the gate,
       READY checked while EN is low); powerdown ``ready_max_v``.
   * - C2
     - The offset frozen when FAST falls can exceed 10% at 100 ns, and the
       chain bench tested one pattern phase.
     - medium
     - The chain bench ends the hold on a run of seven ones. The filter is
       ahead of the sense stages and its fast crossover is 8 to 28 MHz, so
       the correction that such a run makes stays at 2.4 to 5.9% of the
       swing when FAST falls (``design/loop_wake.sp``). The chain wakes in
       49 to 81 ns; windows at one PRBS phase stand 10 to 14% off centre
       just after FAST falls, so the wake figure moves in steps of one PRBS
       period.
     - Chain ``wake_ns`` and ``errors`` at every corner;
       ``design/loop_wake.sp``.
   * - C3
     - If the burst starts after READY, the fast loop has centred on the zero
       level and a "0" sits on the threshold.
     - medium
     - The interface states that balanced OOK data must be present from
       BIAS_ON until READY.
     - README, interface table. No bench covers a late burst.
   * - V1
     - The chain gives 22 to 61 mV per pin against 400 mV; S 18.5 mV, k 0.68,
       A 8.0 and G 0.55 predict 55 mV at tt, and gain4 never limits.
     - high
     - The gain product S k A G budgeted at every corner. As built: S 40 to
       63 mV, k 0.63 to 0.75, A 11.2 to 20.1, G 0.60 to 0.81 (design benches,
       schematic). The swing is 194 to 418 mV, met at ss_cold and ff_cold;
       the row stays open after three recorded attempts; see
       ``doc/failures.md`` (swing, attempts 1 to 3).
     - Chain ``swing_mv`` at every corner; ``make design`` (S, k, A, G,
       driven swing).
   * - V2
     - The gate common mode dips 3.3 mV at a carrier edge and recovers over
       about 2 ns; DREF moves 2 mV for about 1 ns; 68% of S arrives in a bit.
     - high
     - The dummy's gates sit on DGATE, the midpoint of a second 1.4 kohm
       pair from the RF gates, so DREF follows the gates' common-mode error
       instead of being held still; k rose by 0.01 to 0.016. The common mode
       is still 1.2 to 1.7 mV low 200 ps after the edge. With an ideal
       common mode at the gates k was 0.90 at tt on the 1.2 kohm load, the
       ceiling that the balun and the DOUT pole left. The 1.9 kohm load
       trades k (now 0.63 to 0.75) for S, because the chain does not limit
       (V7). Open.
     - ``design/det.sp`` (``k_one``, ``k_zero``, ``cm_err_mv``,
       ``dref_move_mv``); chain ``wake_ns``.
   * - V3
     - 25 RF units as one instance with m draw one mismatch, overstating the
       detector-to-dummy offset about fivefold; the loop's range and its
       loading of gain1 were sized from it.
     - high
     - Every RF unit of the detector, dummy and replica is its own instance
       (14 units of 4 um a side). With the 1.9 kohm load the
       detector-to-dummy offset is 9.3 to 9.8 mV sigma over 60 samples at
       tt, ff_hot and ss_cold, so the range must cover about 60 mV at
       ss_cold (3 sigma and half the largest step). The feedback pair covers
       61 to 80 mV at gain1's input, and +-60 mV forced there is corrected at
       every corner. With 8 um PMOS sources its devices add 13.1 to 14.9 fF
       to each of gain1's outputs, within the 15 fF asked.
     - Offset row (60 samples); ``design/amp_signal.sp`` (``loop_cap_ff``,
       ``loop_range_mv``).
   * - V4
     - The buffer's tails leave saturation at the ss corners; 10.3 mA and
       354 mV per pin driven hard at ss_hot.
     - high
     - 18 mA with 100 um outer and 130 um inner devices at 0.13 um, each
       two units: 526 to 625 mV driven hard at every corner and 486 mV at
       the ss_bcs crossing. The tails still leave saturation when driven hard
       at the ss corners (54 and 80 mV of drain); that is open.
     - ``design/limiter.sp`` (``buffer_swing_mv``, ``buffer_tail_ma``) at
       every corner.
   * - V5
     - A chain run costs 25 to 40 CPU-minutes, six run in CI, and a 2-core
       machine would not finish in 120 minutes.
     - medium
     - A profile put the cost in device evaluation at the carrier's step,
       not in the co-simulation. The trapezoidal rule at trtol 7, a carrier
       keyed off where nothing is measured, a shorter calibration window and
       a shorter run took a run at tt from 47.6 CPU-minutes (``.ci/run`` of
       26c4201) to 19.9 (``.ci/run`` of bf1dc3d) with the swing within 0.9%.
       Keying the carrier on after the second wake cut the time points by
       7.4% more at the same figures. A run at tt costs 17.3 CPU-minutes
       with one other run beside it (``signoff sim`` on the netlists of
       060a239) and 18.4 in ``.ci/run`` of fdd3487; the 15-minute target is
       not met.
     - ``.ci/run`` prints each chain run's ``cpu_min`` and its wall time.
   * - V6
     - The bandwidth row reads 3.37 to 3.79 GHz with stages at 8 to 10 GHz.
     - medium
     - Stages tapered at 25 to 30 uA/um, 4 to 7 GHz each in place, the
       margin traded for gain: the row reads 3.05 to 3.37 GHz.
     - Bandwidth row at every corner; ``design/amp_chain.sp``.
   * - V7
     - A larger drop does not buy step: S times the pole is fixed by the
       rectified current over the node capacitance.
     - high
     - gain1 cut to a 12 um pair (19 fF), a narrower cascode and an rppd
       base load: DOUT near 40 fF, S times the pole 86 to 110 mV GHz against
       132; open. The finding holds for S times the pole, but the chain does
       not limit at -18 dBm, so its swing follows S k: a 1.9 kohm load (pole
       1.7 to 2.2 GHz) raised S k by 31 to 36% over 1.2 kohm and, with the
       buffer change of swing, attempt 3, the swing by 21 to 43%.
     - ``design/det.sp`` (``step_pole_mv_ghz``), ``design/det_cap.sp``.
   * - V8
     - Isolated bits lie only (k - 0.5) S from the centred threshold.
     - medium
     - k defined one bit after a carrier edge on isolated bits and printed
       for both polarities; it is 0.63 to 0.75, below the 0.9 budget, and
       the isolated bits lie (k - 0.5) S = 7.5 to 10.7 mV from the
       threshold, against 7.8 to 9.7 mV with the 1.2 kohm load. No bit
       error at any corner.
     - ``design/det.sp``; chain ``eye_mv`` and ``errors``.
   * - V9
     - gain1 to gain3 cannot give 12 within the bandwidth, so the product
       must come from the detector and the buffer too.
     - high
     - A of the four stages is 11.2 to 20.1 (ss_hot and ff_hot short of
       12). Wider
       stages cost the bandwidth row, and a stage bias that rises with
       temperature failed the start-up row. The swing row at the hot corners
       is short as stated.
     - ``design/amp_chain.sp`` (``a_gain``); chain ``swing_mv`` at ss_hot.
   * - V10
     - The triode load's drop moves twofold over corners.
     - medium
     - An rppd base load with a replica-set current: the drop is 291 to
       339 mV (mean 323 mV, -10% to +5%), and 273 to 392 mV at the
       crossings. The DL bits switch triode PMOS legs across it.
     - ``design/det.sp`` (``drop_mv``); ``design/amp_signal.sp`` (tail
       drains).
   * - V11
     - Higher stage gain raises the loop gain: at ff_cold T would reach 86
       to 113 and break the droop and phase-margin limits.
     - high
     - The loop gain was raised on purpose, to 99 to 299, for the offset
       row. The filter now sits ahead of the two sense stages, so they see
       only the mean of gain4's output and the loop centres the level
       rather than the sign (two sense stages behind the filter limited on
       the data, and the chain made bit errors in the sign-off run of
       5c126be). A 10 pF filter puts the fast crossover at 8 to 28 MHz
       with 63.3 degrees or more, and the slow pole at 17 to 27 kHz.
       At the crossings T spans 41 to 612 and the fast margin falls to
       47 to 52 degrees at 1.32 V and -40 C; that is listed in
       ``signoff/pending`` (crossing_loop_pm), not mended.
     - Rows loop_pm_fast, loop_pm_slow and slow_pole at every corner;
       ``design/loop_parts.sp``; ``design/loop_wake.sp``; ``make crossings``.

Review of the drawing plan
--------------------------

The plan for drawing the core was read by one reviewer who had the
specification, the plan, the landed netlists and design-bench figures, and the
sign-off command's help. Nothing was simulated for it. The fix column gives
what was built; figures there are from the extracted core unless they say
schematic, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Dropping every wire-load estimate of a drawn cell also drops those on
       DOUT, DREF and O1 to O4, which run between cells and lie in no
       extraction; the bandwidth row would read about 4% high.
     - high
     - Only wiring inside a drawn cell comes from extraction (the cells had
       no estimates inside). The routes between cells keep estimates sized
       from the drawn ports: gain1 to gain4 abut with their ports facing,
       and the detector's outputs face gain1's inputs, so DOUT, DREF, O2 and
       O3 carry 1 fF each; O1 and O4 also run to the loop and the buffer,
       which are not drawn, and keep 8 and 10 fF. The README lists them.
     - Bandwidth row at every corner on the extracted core, 3.26 to
       3.66 GHz (``signoff run signoff/wairx.toml``).
   * - D2
     - Analog rows with the architecture's budget limits fail on the
       schematic, and one minimum set by ss_hot lets a stage lose 7 to 21% at
       ff_hot unseen.
     - high
     - Each drawn cell has its own configuration of kind analog with one
       row, a regression guard at 95% of its schematic figure at its weakest
       corner: the detector's S k with gain1 as load (27.4 mV), and each
       stage's gain-bandwidth in the core with its next stage as load. The
       bandwidth row judges the fast corners. gain4's row misses at ss_hot
       (93.7%) after three recorded attempts and is pending.
     - ``signoff/wairx_det.toml`` and ``signoff/wairx_gain1.toml`` to
       ``wairx_gain4.toml`` in CI; bandwidth row at every corner.
   * - D3
     - 18.4 mV against 20 mV is within one standard error of a 3-sigma
       figure from 60 samples, and extraction reorders the random draws.
     - medium
     - The buffer's four devices are four interleaved units each. 300
       samples at tt on the schematic: 13.6 mV (16.0 with two units); the
       60-sample row: 16.5 mV on the schematic and 14.7 mV on the extracted
       core; 300 samples on the schematic of the final stages: 13.8 mV.
     - ``make mismatch`` (300 samples at tt); offset row.
   * - D4
     - With a cell drawn, a patch to its schematic changes only LVS, and a
       missing contact among many is seen by nothing.
     - medium
     - The circuit fault is in the offset loop, which stays schematic: its
       filter capacitor with a digit dropped from its length, which took
       loop_pm_fast to 2.8 to 40.1 degrees at tt, ff_cold and ss_hot, the
       corners run by hand; CI reruns it at all five. The loop's gate
       capacitors left out, the plan's example, no longer fail the bandwidth
       row on the drawn core (3.15 GHz at ff_hot), so that fault was not
       kept. The model's fault is in the loop too: its feedback pair written
       80 um wide instead of 8 um, which fails the bandwidth row (2.72 GHz at
       ff_hot) and moves the model's fitted loop gain from 16.5 to 32.7 and
       its SNR from 25.1 to 19.6 dB at tt. The layout fault puts one RF
       unit's drain on the TAPREF track, a connection made once, which LVS
       refuses.
     - ``tests/faults/filter_cap_digit_dropped.patch`` and
       ``tests/faults/feedback_pair_width_digit.patch``
       (``signoff/wairx.toml``) and
       ``tests/faults/rf_unit_drain_on_tapref.patch``
       (``signoff/wairx_det.toml``), all in CI.
   * - D5
     - At 25 CPU-minutes a chain run, six chain runs take 91 to 98 minutes
       on 2 cores and leave too little of CI's 120 minutes.
     - medium
     - ``.ci/run`` prints each chain run's CPU time, its wall time and the
       CPU time of all it ran (the shell's ``times``). It failed above 200
       CPU-minutes until that gate failed on a slower host, and now gates
       the work on ngspice's counts (E5). The drawn stages multiplied the devices to simulate;
       the headers were drawn in 30 um fingers to cut them. A chain run
       cost 22.6 to 23.9 CPU-minutes (22.95 at tt) in ``signoff run`` with
       the six side by side, against 25.
     - Every CI run; README (Use).

Review of the gain-hold plan
----------------------------

With the specification built and the core drawn, the landed tree was run again
on a fresh clone on another host of the same kind, the detector was bracketed,
and the plan for holding the gain over corners was read by one reviewer who had
the specification, the plan, the landed netlists, the datasheet and the
design-bench figures. Nothing was simulated by the reviewer. E1 to E3 belong to
the gain redesign, which is not built yet, and stay open with it. The same
review found that the datasheet's reason for the extracted detector's larger
step (less gate resistance) is not what the bracket shows; that text now gives
the bracket's reading. Figures in the fix column are from the extracted core
and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The stages give 6.5 to 7.5 of gain per volt of load drop, and at
       both ss corners the tails carry 0.71 to 0.82 of a saturated copy's
       current at full signal, so a reference that raises the current there
       would drive the tails further into triode.
     - high
     - Open: tails widened for a saturation voltage of at most 0.1 V at the
       ss_hot current, before the gm reference. Not built yet.
     - ``signoff/pending`` (swing); the stage design bench's tail drain at
       every corner, once built.
   * - E2
     - The product S k A G holds the swing only at the optimistic end of the
       detector bracket, and raising A and G costs past 48 mW.
     - high
     - Open: the product sized on the schematic's step, k first. The
       bracket is built and run: with the RF units at pre_layout=1 the step
       is within 1% of the schematic's at every corner, and the chain's
       swing falls to 339.2 mV at tt and 157.5 mV at ss_hot (``make
       bracket-chain``, design runs outside CI).
     - ``make bracket``; ``make bracket-chain``; ``signoff/pending``
       (swing).
   * - E3
     - The loop's range at gain1's input is short at ss_cold (71 mV
       against 72.5) and moves with a held gm.
     - medium
     - Open: the feedback pair's current set with the held gm in view. Not
       built yet.
     - The loop range design bench at every corner, once built.
   * - E4
     - The chain's 12 ns sleep left the loop's 10 pF filter charged (7 us
       to discharge) and VBN still falling, so the wake row was measured
       from the centring of the first wake; the start-up bench judged each
       line against its own final value.
     - high
     - In power-down the filter is cleared and both plates held at VSS, and
       VBN and VBP are driven off by 8 um and 4 um devices. At the end of the
       sleep the filter holds at most 0.27 mV, its common mode 4.5 mV, VBN
       1.8 mV and VBP is within 0.2 mV of VDD at every corner (CI run of
       commit 16986ee). The wake from
       that state is met at tt, ss_cold, ff_cold and ff_hot and stays
       pending at ss_hot. The start-up bench judges VBN, VBP and one tail
       current against an always-on reference bias, from a dead supply and
       after a run and a sleep.
     - Chain ``sleep_*`` figures, refused by ``meas/eye.tcl`` outside their
       limits (tests ``eye-sleep-*``); wake row at every corner; start-up
       row; ``design/loop_sleep.sp``.
   * - E5
     - A limit in CPU-minutes failed on a slower host with no change of
       design (348.5 against 200), and counting iterations alone would miss
       the devices that drawing adds.
     - high
     - Every transient run prints ngspice's counts, and ``.ci/run`` sums
       transient iterations times circuit equations over every run against
       a fixed ceiling, failing on a run whose counts cannot be read. CPU
       and wall time are printed, not gated.
     - ``meas/cost.tcl`` in every CI run (tests ``tests/cost.test``);
       README (Use).
   * - E6
     - From power-up with EN low, the co-simulated sequencer of the top
       level never sees its clear, so FAST and READY stay unknown.
     - low
     - The d_cosim shell takes EN's level from always_comb.
     - Rows seq_first_hold and seq_first_ready (``bench/seq_wake.sp``).
