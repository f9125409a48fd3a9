Design review
=============

The plan was reviewed before any sizing by reviewers who had only the
specification, the plan, the locked limits and the reference paper. Each
finding came with a failing case worked by hand from the kit's device points,
and the figures in that column are from those hand calculations, not from
simulation. A second reading of the plan added the cases C1 to C3. We fixed
the plan for every finding, and the table names the test or run that now
covers it. Figures in the fix column name the bench that gave them, on the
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
     - No RF in powerdown, at most 20 ns of carrier in the model's run.
     - ``.ci/run`` prints its wall time.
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
     - The chain bench ends the hold on a run of seven ones.
     - Chain ``wake_ns`` and ``errors``.
   * - C3
     - If the burst starts after READY, the fast loop has centred on the zero
       level and a "0" sits on the threshold.
     - medium
     - The interface states that balanced OOK data must be present from
       BIAS_ON until READY.
     - README, interface table. No bench covers a late burst.
