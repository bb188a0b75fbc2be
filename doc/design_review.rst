Design review
=============

The plan was reviewed against the specification before design work. Each row is a failing case
that the review worked through, with the fix now in the design and the testbench or test that
covers it. Rows F1 to F4 come from a second reading of the plan, rows C1 to C11 from a
review of the first transistor-level cut run at the four corners, and row X1 from the op-amp
run on its bias block at a crossing of the ranges. A covering run named here is a row of
``signoff/ranpulse.toml`` unless it names another configuration; where its figure is not met
yet, or its part is not built yet, the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the L-match to 16 ohm, the Q 10 coils add about 7 ohm in series and the stage
       gives 7.3 to 8.2 dBm at 0.75 V, below the 8 dBm row.
     - serious
     - Sokal's R of about 16 ohm in total, the L-match presenting 12 ohm, an 8 mm switch
       below 1 ohm at ss_cold, one series coil.
     - ``pa_sweep`` (power, efficiency and loss split against duty); ``full`` prints duty
       and ``vint``.
   * - R2
     - A 2 nH choke loses as much as the output at 0.75 V, so efficiency falls to 34 to 36 %.
     - serious
     - 4 nH choke. The network is tuned so that power follows duty down to narrow pulses; see
       the design notes for why it switches near 2 V rather than at zero volts.
     - ``pa_sweep`` turn-on voltage and efficiency; ``full`` efficiency.
   * - R3
     - An AND pulse former folds back past P - H of excess delay and emits a pulse for a
       negative one, so the loop can latch at either end.
     - serious
     - Edge-captured pulse former: a latch pair set by the rising edges of the direct and
       delayed copies, output carrier AND direct AND NOT delayed.
     - ``pwm_sweep`` with 48 % and 52 % carriers: duty never falls as ``vint`` rises and is
       zero 50 mV above the reset level.
   * - R4
     - A follower biased by its bleed resistor has a fast envelope pole that moves with
       level, so a loop sized to R_b C_h is first order and settles too slowly.
     - serious
     - Matched rppd and cap_cmim low-pass after both followers sets the second pole; the
       followers' own pole stays at least four times faster.
     - ``detector_pole`` (pole and ratio at 300 mV and 75 mV); ``step``.
   * - R5
     - With the command on the replica, ``vint`` jumps with the command edge, a zero that
       overshoots in both modes.
     - serious
     - Command enters as a current from ``cmd_in`` at the summing node; the detector pair
       stays symmetric.
     - ``cmd_ac`` (slope of vint over vcmd); ``slow_step`` by ``make corners-long``.
   * - R6
     - With ``en`` high and no carrier, ``vint`` winds to its rail, and the first pulses
       after the carrier returns drive the drain near 4.8 V.
     - serious
     - Self-timed carrier-present detector in ``pwm_gen`` holds the integrator in reset and
       ``pwm`` low, so every restart is soft.
     - ``events`` (carrier stopped for 1 us, then restarted).
   * - R7
     - A reset level that moves with the command leaves the stage transmitting while ``en``
       is low, with a hard key-on.
     - serious
     - Reset shorts the bank so ``vint`` rests at ``vrep``, which maps to zero duty;
       ``pwm`` is also gated by ``en``.
     - ``events`` (output while ``en`` is low, key-on overshoot, ``vint`` step);
       ``pwm_sweep`` duty at the reset level.
   * - R8
     - Switching the bank while transmitting shares charge and steps the output by about
       -3 dB.
     - serious
     - ``mode`` takes effect only while ``en`` is low; the control logic will latch it there.
     - Not built yet: control logic and its testbench.
   * - R9
     - The peak detector reads the fundamental plus up to 0.6 dB from the drain's second
       harmonic, which moves with duty.
     - serious
     - Series L-C trap at 2 GHz on the tap; ``icomp`` set on the real detector transfer.
     - ``detector_trap`` (2f rejection, peak against fundamental); ``step``.
   * - R10
     - 32 full-stage runs of up to 15 minutes exceed the CI budget.
     - moderate
     - Short block benches; long benches carry ``minutes`` from measured run times.
     - ``doc/run_times.md``.
   * - R11
     - 40 um2 devices leave a 3.7 mV three-sigma offset against the 5 mV row.
     - moderate
     - Followers of 80 um2 and op-amp inputs of 80 um2.
     - ``offset`` with 30 seeded samples.
   * - F1
     - At rest the excess delay is negative. If the latch pair is released between a
       delayed edge and its direct edge, the direct edge sets its latch first, every later
       pulse is a whole high phase, and the loop cannot recover.
     - serious
     - Both latches are cleared while ``en`` is low or the carrier is absent, and released
       on the direct copy's falling edge, before the integrator leaves reset.
     - ``en_phase`` (``en`` at ten carrier phases, one copy starting with its direct latch
       set).
   * - F2
     - With ``vint`` at its top, an excess delay near 850 ps leaves too little of the period
       to clear the latches, so the pair slips a cycle and the output locks at zero.
     - serious
     - The longest excess delay is a fixed fraction of the carrier period, short of a period
       by more than the latch pair's simulated clear and recovery time at every corner. The
       clear gate takes the arm input, so the latch's precharge runs through two series
       devices, and the direct line runs on 2.25 units, which mended a lock at zero at
       ss_cold.
     - ``pwm_sweep`` headroom between the longest excess delay and a period, delayed
       edges kept and duty never falling, at every corner; ``late_vdrain`` at tt and ss_cold
       in CI, ss_hot and ff_cold by ``make corners-long``.
   * - F3
     - The driver drops short pulses whole, so the output jumps from zero to a smallest level
       near -11 dB. At a -12 dB command the loop hunts, while a model that interpolates its
       duty table across the gap finds a smooth steady state and passes.
     - serious
     - Driver and network sized for a smallest pulse at least 14 dB under full command. The
       model keeps the drop edge as a step, -12 dB is one of the ``agree`` commands, and
       hunting fails it.
     - ``pa_sweep`` floor below full command at every corner; ``model`` and ``agree`` are
       not built yet.
   * - F4
     - ``clk_rf`` is the only clock, so a ``mode`` change made while the carrier is stopped
       reaches the synchronisers in the same cycle as the release of ``en``, and the loop runs
       in the old mode.
     - moderate
     - The ``mode`` latch is transparent while the ``en`` pin itself is low, without
       ``clk_rf``, and only the release of ``en`` is synchronised.
     - Not built yet: the control logic and its self-checking testbench (this sequence).
   * - C1
     - Every unit of the PWM line is a copy of a PTAT current, so the delay range and the
       slope follow temperature. ss_hot saturates at 31 % duty (5.1 dBm), ss_cold loses a
       pulse at key-on and runs whole high phases for 45 ns, and its step overshoots 18.7 %.
     - serious
     - ``pwm_ref`` makes the line's unit current from a 50 fF capacitor switched by the
       carrier against a third of ``vdd`` (I = C V f), the steal pair runs on the same unit,
       and the carrier-present detector keeps ``ifloor``. The duty curve still spreads
       between ss_hot and ff_cold, because part of the steal pair's resistance is 2/gm.
     - ``pwm_sweep`` at every corner: monotonic, zero 50 mV above the reset level, top of
       range at least 10 % of a period above the full-command duty, headroom to a period,
       slope at mid-range within 25 % of tt.
   * - C2
     - The static transfer was set on one 6 dB step. With the first cut's currents the
       output leaves the 1 dB band near -9 dB and vanishes near -12 dB.
     - serious
     - Followers kept in weak inversion at their peak and fast against it, the reading
       taken against the real waveform, and ``icomp`` shaped for the detector over
       temperature.
     - ``detector_transfer`` at every corner; the closed-loop command staircase
       (``make staircase``, recorded in ``doc/staircase.md``).
   * - C3
     - The smallest whole gate pulse (13 % at tt, 19 % at ss) leaves the output only 11 dB
       (tt) and 8 dB (ss) under full command, so lower commands make the loop hunt.
     - serious
     - Driver chain and network sized together for whole gate pulses of about 9 % at ss and
       at least 14 dB from the full-command duty down to them, with ``vdrain`` at its top.
     - ``pa_sweep`` at every corner, down to the driver's drop edge.
   * - C4
     - Ratioed mirrors of unequal fingers, and a beta multiplier in moderate inversion, so
       the gains and ``icomp`` move with corner. ff_cold settles 2.2 dB low at full command.
     - serious
     - Unit fingers in every ratioed mirror; ``icomp`` from a cell of its own fed by a
       reference of its own in ``bias`` (a beta multiplier near weak inversion whose resistor
       is mostly rsil), which gives c the flatter-than-PTAT shape that the detector needs;
       ``i_cmd`` and ``icomp`` printed.
     - ``full`` and ``step`` at every corner; ``detector_transfer``.
   * - C5
     - ``icomp``'s mismatch (about 4 mV at three sigma at the detector input) sat outside the
       offset bench, and the total would exceed 5 mV.
     - serious
     - ``icomp`` of large matched units (96 and 5 units of 2 um by 30 um, drawn
       common-centroid) and a reference of large units, its own spread row, and an offset budget by contributor in the README.
     - ``icomp_spread`` at tt, 30 seeded samples, on the extracted ``icomp``; ``startup``
       reads ``icomp`` too; ``signoff/icomp.toml`` (DRC, LVS, extraction, spread of the drawn
       mirror alone).
   * - C6
     - Levels were taken from windows that may not have settled; at ss_cold the step
       settled inside its final window.
     - serious
     - Every level fails when its window and the 50 ns before it differ by more than 0.05 dB.
     - ``tests/test_post.py`` (settled and unsettled envelopes, rising and falling).
   * - C7
     - From reset ``vint`` crossed 170 to 300 mV of dead band before the first pulse, so
       key-on took up to 450 ns and most of the simulated time.
     - serious
     - First pulse 50 to 100 mV above the reset level at every corner.
     - ``pwm_sweep`` onset; ``full`` key-on time, at most 250 ns at every corner.
   * - C8
     - CI ran 101 minutes on eight cores and would pass CI's limit on two.
     - moderate
     - Fewer ``pwm_gen`` devices, key-on at full command in every closed-loop bench,
       self-checked windows, long event benches at tt and their hardest corner in CI.
     - Per-bench CPU time from the CI log in ``doc/run_times.md``.
   * - C9
     - The 2 GHz trap leg is inductive above resonance and resonates with the divider near
       2.8 GHz, so the third harmonic gains about 18 dB at the tap and moves the peak
       reading with duty and corner.
     - serious
     - Tap network that keeps 2f at least 15 dB further down and 3f at least 35 dB under
       the fundamental at both capacitor corners.
     - ``detector_trap`` at every corner: rejections, and peak reading over the output
       fundamental from 10 to 45 % duty within 0.15 dB.
   * - C10
     - A carrier-referenced unit stops with the carrier, so a restart can begin with a wrong
       unit current, miss an edge and give whole-high-phase pulses.
     - serious
     - The unit's gate is held while the carrier is absent, preset from ``bias`` at
       power-up, and the integrator is released on a reference-ready flag.
     - ``restart`` at ss_cold and ff_cold (carrier stopped for 200 ns at full command), a
       bench without rows that has not been run on ``pwm_ref`` yet; ``en_phase`` raises
       ``en`` after ``ready`` at the four corners.
   * - C11
     - The integrator winds up at its top rail, so after a late drain supply the output is
       still 2.2 dB high 500 ns later.
     - serious
     - ``vint_clamp`` sources current into the summing node once ``vint`` passes a
       threshold referenced to ``vrep``, set by an rppd drop from a copy of the bias, just
       above the steal pair's full steal. The clamp alone left the output 2.2 dB high, so
       ``drain_sense`` also holds the integrator in reset while the drain supply is under
       about 0.4 V, and the loop keys on from below when it returns.
     - ``late_vdrain`` at tt and ss_cold: the full-command level is taken before the supply
       is taken away, and after it returns the output must be within 1 dB of that level
       within 300 ns and never more than 1 dB above it. ss_hot and ff_cold by
       ``make corners-long``; ``clamp_sweep`` gives the clamp's start and the full steal.
   * - X1
     - At ff_passives_wcs the bias start-up stays on and doubles the op-amp's current, so
       the slow bank has 52.5 degrees.
     - serious
     - Start-up pull-down 120 um long.
     - ``opamp`` on the bias block, and in ``signoff/opamp_crossing.toml``.
