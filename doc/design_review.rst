Design review
=============

The plan of the channel was read by reviewers who had no part in it, each hunting one kind of failure by hand calculation: ordinary operation, limits and mode changes, and budgets. R1 to R9 were fixed in the plan before design work. A second reading of the plan, made while the first cut was built, added five cases (S1 to S5), which were fixed in the design. No limit was eased. The last column names the bench or test that covers it; a coverage that is not built yet is marked *to come*.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single hold capacitor reconnected mid-window puts the previous sample across the running integral. At -1 dBFS the summing nodes jump 80 to 150 mV, the OTA slews and a nonlinear one-window memory follows (about -45 dBc).
     - serious
     - Two hold banks in turn. The bank that starts tracking is cleared with the integrator in chip 0, so the OTA always drives Cf and one bank that starts from zero.
     - ``sfdr`` and ``function`` print the summing-node peak (``summing_peak_mv``). ``function`` prints ``memory_mv``, +FS after -FS against +FS after +FS (goal 0.5 mV). The memory is 20 to 41 mV and is listed, together with its trace in the first two windows after calibration.
   * - R2
     - A plain OUTP to OUTN dump switch at VDD/2 does not turn on at 1.08 V and -40 C. The residual of about 20 mV gives -32 dBc at the third harmonic.
     - serious
     - The OUTP to OUTN dump switch is driven by the bootstrap cell. Every switch that passes a signal between 0.3 and 0.8 V is bootstrapped or has its Ron checked at ss_cold.
     - ``function`` prints ``dump_residual_mv``. The dump case for starting values of 0.1, 0.25 and 0.5 V at every corner is *to come* as a bench of its own.
   * - R3
     - With loose comparator and logic targets the trim code can change after the DAC current starts at chip 16, so a bit is decided on a mixed window and the search ends 6.4 mV off.
     - serious
     - One closed budget from the hold edge: strobe 0.3 ns, decision 3 ns, READY delay 0.8 ns, code 4 ns, DAC buffers 0.5 ns, at least 5 ns of margin to GATE.
     - ``trim`` prints ``trim_margin_ns`` from the last change at the DAC input inverters to GATE rising. The flow constraint of 4 ns is *to come* with the logic flow.
   * - R4
     - Shorting INP to INN during calibration leaves Ron/(Ron + 100 ohm) of a live carrier in the trim, up to ten steps off.
     - serious
     - The quad is held open during calibration and XP and XN are shorted to VCMI. Quad charge injection is left out of the trim and budgeted under 0.3 mV.
     - ``trim`` keeps a -1 dBFS carrier at 245.117 MHz through reset and calibration. The second carrier at 5 MHz is *to come*.
   * - R5
     - An asynchronous RST_N release can make the first decision on a live window, or release the pointer and code flops on different edges.
     - serious
     - Reset asserts asynchronously and releases through a flop on DUMP and a flop on GATE, so the search starts at chip 16 and the first decided window was integrated wholly in reset.
     - ``function`` releases RST_N 0.5 ns after a DUMP edge, the slowest case, and prints ``cal_periods``. The reset-pulse and release-sweep cases are *to come* in the logic bench and the trim bench.
   * - R6
     - READY and the decision leave the same regenerating edge one gate apart, so the routed logic can capture the previous decision.
     - serious
     - DEC comes from the SR latch and READY follows through at least 0.8 ns of delay. The flow constrains DEC as arriving before READY.
     - ``trim`` prints ``dec_ready_lead_ns``. The gate-level run of the routed logic is *to come*.
   * - R7
     - A plain search ends up to one step from zero. At ff_hot this breaks the 5 mV offset limit, and the untrimmed offset is (G + 1 + Cp/Cf) times the OTA offset, not G times.
     - serious
     - A half-step centering unit during calibration, comparator sigma 0.8 mV or less, OTA offset sigma 1.5 mV or less.
     - ``tests/test_trim_search.py`` sweeps the offset through the reference model. ``trim`` runs 8 mismatch samples at each corner.
   * - R8
     - Third-order terms of the chopper, the OTA and the banks fall in the same bin and add in amplitude, failing 48 dB.
     - serious
     - Budgets of -66 dBc (chopper), -60 dBc (integrator) and -60 dBc (banks), -52 dBc in sum.
     - ``sfdr`` prints ``bin15_dbc`` and ``bin15_phase_deg``. The model's per-term phasors are *to come*.
   * - R9
     - The CPU time of a sign-off run was not counted and exceeded what 8 cores give in 30 minutes.
     - moderate
     - One channel run of 1.35 us (E) must cost 6 CPU minutes or less at ss_cold. The trim bench keeps one reset window and two clean windows, and faults aim at short rows.
     - Every channel bench prints ``cpu_s``. The README records E at ss_cold and one whole CI run.
   * - S1
     - At each BANK edge the comparator mux moves onto the newly held bank while its input still carries the previous sample, about 6.5 % of it. In operation nothing opens the mux.
     - serious
     - The mux is open, with the comparator inputs shorted, whenever CAL is low. During calibration it joins the comparator to the tracking bank at chip 16 and keeps it there through the hold edge and the decision, so the input settles with the OTA driving it and no earlier sample reaches the held bank. The first form of this fix, which joined the newly held bank at the hold edge, raced the strobe and was replaced.
     - The bank latch, SELA, SELB and CSH of the clocking cell. The calibration in ``function`` and ``trim``.
   * - S2
     - The sign of the centering unit was open. Adding half a step makes the search end 0.5 to 1.5 steps away.
     - serious
     - The unit subtracts half a step, so the DAC gives (2 code - 64) units while CAL is high and (2 code - 63) after.
     - ``tests/test_trim_search.py`` has a case with the wrong sign that must miss.
   * - S3
     - A 500 MHz cosine aligned to the chip edges integrates to zero in every chip, so one model column is blind and a band-edge carrier can vanish.
     - serious
     - Four of the eight model paths run their chip and window clocks half a chip late, and the model's frames always include 500 MHz carriers in each quadrature.
     - *to come* with the model.
   * - S4
     - The OTA headroom was budgeted at 0.35 V input common mode, but the port allows 0.40 V, which leaves the PMOS tail source 0.08 to 0.13 V at ss_cold.
     - serious
     - The tail source is sized at 0.40 V input common mode at ss_cold, and the channel benches drive 0.40 V at the 1.08 V supply.
     - ``sfdr``, ``function`` and ``trim`` at ss_cold.
   * - S5
     - Calibration can run before the common-mode loop has settled after power-up, and stores a wrong code.
     - serious
     - RST_N must stay low, with all clocks running, until at least 1 us after the supply is in range.
     - ``startup_cal`` (``make startup-cal``, run by hand, not in CI) ramps the supply over 1 us with the clocks running and releases RST_N 1 us after the ramp. With mismatch sample 1 the search stored code 33 at ff_hot, as a settled start does, and code 32 at ss_cold against a settled start's 31 (offsets after trim 2.32 and 1.18 mV). The second samples, and a release right after the ramp, are still to be run on the ramping supply. The datasheet that states the reset time is *to come*.
