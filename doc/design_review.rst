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
     - ``trim`` prints ``trim_margin_ns`` from the last change of the search at the DAC input inverters to GATE rising, the change that RST_N makes in reset left out, and the row ``trim_settling`` holds it to 5 ns at every sample (7.08 ns or more in the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21). ``logic_flow`` takes trim_sar through the kit's stock flow with TRIM, CAL and DONE required 4 ns after READY at a 5 % derate. Its slack on that path was 3.10 ns at the slow corner and 3.61 ns at the fast one (``signoff sim signoff/digra.toml logic_flow``, commit 72464e8, 2026-12-21).
   * - R4
     - Shorting INP to INN during calibration leaves Ron/(Ron + 100 ohm) of a live carrier in the trim, up to ten steps off.
     - serious
     - The quad is held open during calibration and XP and XN are shorted to VCMI. Quad charge injection is left out of the trim and budgeted under 0.3 mV.
     - ``trim`` keeps a -1 dBFS carrier at 245.117 MHz through reset and calibration. The second carrier at 5 MHz is *to come*.
   * - R5
     - An asynchronous RST_N release can make the first decision on a live window, or release the pointer and code flops on different edges.
     - serious
     - Reset asserts asynchronously and releases through a flop on DUMP and a flop on GATE, so the search starts at chip 16 and the first decided window was integrated wholly in reset.
     - ``function`` releases RST_N 0.5 ns after a DUMP edge, the slowest case, and prints ``cal_periods``. ``logic_rtl`` runs the RTL against the reference model of the search with a behavioural comparator, the release of RST_N swept every 0.25 ns across a window, and an 8 ns RST_N pulse at chip 18 in six windows of the search and two after DONE: 394 cases, no failure, DONE 6.13 to 7.12 periods after the release (commit 72464e8, 2026-12-21). The same cases on the transistor trim bench are not built and stay in the pending list.
   * - R6
     - READY and the decision leave the same regenerating edge one gate apart, so the routed logic can capture the previous decision.
     - serious
     - DEC comes from the SR latch and READY follows through at least 0.8 ns of delay. The flow constrains DEC as arriving before READY.
     - ``trim`` prints ``dec_ready_lead_ns``. ``logic_flow`` constrains DEC to change at least 0.8 ns before READY (setup slack 0.32 ns at the slow corner) and reruns the logic testbench on the routed netlist with the slow corner's SDF: no failure in 43 cases with DEC 0.8 ns ahead of READY, and every case failing (1624 failures in all) with DEC changing 0, 0.1, 0.2 or 0.3 ns after READY (commit 72464e8, 2026-12-21). The rows ``logic_gate_level`` and ``logic_late_decision`` hold both.
   * - R7
     - A plain search ends up to one step from zero. At ff_hot this breaks the 5 mV offset limit, and the untrimmed offset is (G + 1 + Cp/Cf) times the OTA offset, not G times.
     - serious
     - A half-step centering unit during calibration, comparator sigma 0.8 mV or less, OTA offset sigma 1.5 mV or less.
     - ``tests/test_trim_search.py`` sweeps the offset through the reference model. ``trim`` runs 8 mismatch samples at each corner.
   * - R8
     - Third-order terms of the chopper, the OTA and the banks fall in the same bin and add in amplitude, failing 48 dB.
     - serious
     - Budgets of -66 dBc (chopper), -60 dBc (integrator) and -60 dBc (banks), -52 dBc in sum.
     - ``sfdr`` prints ``h3_dbc`` and ``h3_phase_deg``. The ``model`` bench prints the bin-15 phasor of each nonlinearity alone (``h3_chopper``, ``h3_charge``, ``h3_ota``, ``h3_virtual_ground``, ``h3_hold``) and all together, in dBc and degrees. At tt the quad's charge per chip edge and the virtual ground read -77.3 dBc each, the OTA's gain -95.5 dBc, the hold switch -119.8 dBc and the quad's on-resistance -140.6 dBc, -72.1 dBc together, against -72.5 dBc on the all-schematic transistors and -65.3 dBc with the core extracted (CI run of commit 0f2f538, datasheet). What the extracted core adds is not yet isolated and is listed.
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
     - The ``model`` bench's paths 4 to 7 run half a chip late, and its 20 frames hold 500 MHz carriers in each quadrature. ``tests/test_model.py`` checks that a 500 MHz cosine integrates to zero on the on-time paths and not on the late ones. Both ran in the CI run of commit 0f2f538, where the model read 50.5 dB of four-tone SNDR at ss_cold.
   * - S4
     - The OTA headroom was budgeted at 0.35 V input common mode, but the port allows 0.40 V, which leaves the PMOS tail source 0.08 to 0.13 V at ss_cold.
     - serious
     - The tail source is sized at 0.40 V input common mode at ss_cold, and the channel benches drive 0.40 V at the 1.08 V supply.
     - ``sfdr``, ``function`` and ``trim`` at ss_cold.
   * - S5
     - Calibration can run before the common-mode loop has settled after power-up, and stores a wrong code.
     - serious
     - RST_N must stay low, with all clocks running, until at least 1 us after the supply is in range.
     - ``startup_cal`` (``make startup-cal``, run by hand, not in CI) ramps the supply over 1 us with the clocks running and releases RST_N 1 us after the ramp. In the first cut, with mismatch sample 1, the search stored code 33 at ff_hot, as a settled start does, and code 32 at ss_cold against a settled start's 31 (offsets after trim 2.32 and 1.18 mV). On the revised design, ``startup_cal_early`` releases RST_N right after the ramp: codes 40 and 35, offsets after trim 3.17 and 1.99 mV at ff_hot, samples 1 and 2 (README). With the 1 us minimum reset on the revised design (``make startup-cal``, ff_hot, samples 1 and 2): codes 38 and 35, offsets after trim 1.09 and 0.70 mV from 13.50 and 7.74 mV untrimmed, and at ss_cold codes 39 and 37, offsets 0.88 and 1.80 mV from 10.70 and 8.86 mV (README). The datasheet states the reset time.

Review of the first cut
-----------------------

The first transistor cut was read as netlists and waveforms, and its CI run was repeated on a clean clone (C1 to C7). One more reviewer then read the revised plan and worked cases by hand (D1 to D6). The figures in the last column come from the runs named there, on the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A zero window after two +FS windows held +10.1 mV, because the new bank was cleared through the OTA output node and the OTA was left unsettled when the dump opened.
     - serious
     - Each bank has its own bootstrapped clear switch across its plates. The whole chip-0 sequence comes from one chain on DUMP, the next bank joins while the outputs are shorted, the outputs are released before the summing nodes, and the dump ends on the falling edge of DUMP (see the note on the chip-0 sequence).
     - ``function`` prints ``memory_mv``, ``dump_residual_mv`` and ``bank_at_open_mv`` at every corner. The memory is not yet met, and stays in the pending list with its figures.
   * - C2
     - About 5 mS of gm left the summing nodes 13 to 15 mV apart through a full-scale ramp, and the held swing short.
     - serious
     - A folding OTA with 12.4 to 13.5 mS of input-pair gm, 0.25 to 0.83 V of output range at ss_cold, and phase margins of 84 and 99 degrees or more.
     - ``ota_loop`` prints ``gm_ms`` and the range, ``function`` and ``sfdr`` print ``summing_ramp_mv``.
   * - C3
     - The function drive was set at the typical gain, so at ss_cold it reached only 2.5 % beyond full scale.
     - moderate
     - The function bench probes the held gain on two windows at half scale, then drives 25 % beyond full scale at that gain in the same run.
     - ``function`` prints ``held_gain``.
   * - C4
     - The offset after trim read 9.26 mV at ff_hot.
     - serious
     - The terms were measured one by one (see the note on the offset terms). The comparator, the largest term in the channel sample, was resized; the carrier's memory is the next.
     - ``trim_chips`` (``make trim-chips``, run by hand) prints the offset on each bank, with steady chips and with the sfdr pattern; ``comparator`` and ``dac`` print their own terms over 8 samples. The offset after trim still misses at ff_hot sample 3 (5.35 mV) and is in the pending list (note on the first trim window).
   * - C5
     - The noise and loop benches stood resistors in for the quad and bank switches and typed in 45 uV for the DAC.
     - moderate
     - The benches use the kit's switches with their gates at the bootstrapped level and the DAC cell in its gated state. The dump and hold kT/C terms stay estimates, and the bench says so.
     - ``noise``, ``ota_loop`` and ``cm_loop`` at every corner.
   * - C6
     - The sfdr run cost 39 CPU minutes at ss_cold, and the drawn core doubles the sfdr runs.
     - moderate
     - The sfdr bench holds the trim logic at its levels after calibration and measures windows 8 to 39, and the two configurations run side by side.
     - Every transient bench prints ``cpu_s``. The README records each bench's CPU time and the solver comparison.
   * - C7
     - Three spurs of the first cut sat within 4.4 dB of each other at ss_cold, the worst at -49.4 dBc.
     - serious
     - The chopper's chip 31 edge was moved clear of the hold instant, both banks hold on one edge, and the integrator's gain and range were raised.
     - ``sfdr`` prints the levels of bins 10, 11 and 15 at every corner.
   * - D1
     - The quad's charge injection in operation was estimated at 1.6 to 3 mV, unseen by calibration.
     - serious
     - Measured before any change: LFSR chips against steady chips differ by 0.02 to 0.33 mV, so no dummies were added. Over 8 samples at ff_hot, with the revised OTA and chip-0 sequence and the trim bench of that time (steady and pattern windows in the same run, 2026-12-20), LFSR minus steady read -0.58 to 1.07 mV and pattern minus steady -0.35 to 1.51 mV.
     - ``trim_chips`` (``make trim-chips``, run by hand, not in CI) prints the offset with LFSR chips, steady chips and the sfdr pattern, and their differences. It was split from ``trim`` to keep CI under an hour. Since the split (8 samples at tt, ss_cold and ff_hot, commit b97b031, README): LFSR minus steady -0.78 to 1.05 mV and pattern minus steady -0.43 to 1.38 mV; offset with steady chips at most 4.12 mV, met; offset with the sfdr pattern at most 5.28 mV, at ff_hot sample 3, the sample that also misses with LFSR chips, listed.
   * - D2
     - A 200 ohm clear switch and a one-plate bootstrap could not clear the bank within chip 0.
     - serious
     - A 24/0.13 clear switch whose bootstrap takes its charge from OUTP while the outputs are shorted, and the sequence from one chain.
     - ``function`` prints the four margins (``clear_margin_ns``, ``join_margin_ns``, ``release_margin_ns``, ``chip1_margin_ns``) and ``open_margin_ns`` at every corner.
   * - D3
     - Calibration ran at a fixed VCMI while the OTA ran at the input common mode.
     - serious
     - VCMI is the mean of INP and INN through two 100 kohm halves and 2 pF, and the replica that biases the OTA's pair runs at VCMI.
     - ``function_cm`` and ``trim_cm`` (``hand/design.toml``, run by hand) at 0.30 and 0.40 V, at ss_cold and ff_hot: held swing 0.992 to 0.997 V, calibration 7.17 to 7.28 periods, offset after trim 0.16 to 1.98 mV on mismatch samples 1 and 2 (README, runs by hand).
   * - D4
     - The banks' hold edges were one stage apart, which puts an image at fs/2 - f.
     - serious
     - Both track gates fall on the same edge of HLD, and the selects reach them through weak pull-downs.
     - ``function`` prints ``hold_skew_ps``; ``sfdr`` prints the image bin (bin 11).
   * - D5
     - The summing-node error is 2I/gm, so 8 mS would leave 7.8 mV.
     - moderate
     - gm of 12.4 mS or more at every corner.
     - ``ota_loop`` and ``summing_ramp_mv``.
   * - D6
     - A drive set from R and Cf sits 10 to 13 % below its aim.
     - moderate
     - The function drive and the sfdr tone both come from the held response in the same run; the sfdr figure fails when the fundamental is more than 0.2 dB from -1 dBFS.
     - ``function`` and ``sfdr``.

Review of the third landing
---------------------------

The landed channel was read as netlists and waveforms, and its CI run was repeated on a clean clone. The trim deck of the worst mismatch sample was rerun with the quad nodes, summing nodes, VCMI and input pins saved, and the chopper bootstrap was run alone with ammeters in its bottom-plate paths (E1 to E4). One more reviewer then read the revised plan and the netlists (F3). The rows below are the ones that this revision of the channel covers; the others of those reviews (E5 to E8, F1, F2, F4 and F5: the model's offset unknowns, the SFDR's input drive, the band's floor, the eight paths and their chip generator) belong to the work that follows and are not covered here; the SFDR's input drive, the model's gap and the eight-path array are listed in ``signoff/pending``. Figures come from the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21, unless the row names another run; the bootstrap, comparator, DAC and CAL-path benches simulate their blocks from the schematic, and the channel benches simulate the core from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At each turn-off of a chopper bootstrap the bottom plate's pull-down closed while GATE, and so the input switch XMIN, still conducted: VIN fed VSS for about 50 ps. Each bootstrap took about 230 fC a cycle from VIN at ff_hot against about 40 fC of switch gate charge, the pin behind 50 ohm dipped 100 to 160 mV at each chip edge, and at one mismatch sample the mismatch of those pulses left 4 to 5 mV after trim that calibration never saw.
     - serious
     - XMIN has a gate of its own (GIN), bootstrapped through XMSI and pulled down from CLKB; the plate's pull-down XMCB has its own gate (PB), which falls three stages after CLK at turn-on and rises only once GIN's pull-down node has fallen at turn-off (note on the bootstrap input gate). A second pass with a static NOR for PB gained 5 % of rise and was not merged (note on the bootstrap rise time).
     - ``bootstrap`` (VIN 0.05 to 0.7 V, three corners): charge from the input 3.23 to 3.87 switch gate charges at the worst edge, the turn-on at VIN 0.7 V, against 1.5 (``bootstrap_charge``, missed, listed); the turn-off within 1.3 gate charges. GATE's rise at the worst level 242 ps at tt, 359 ps at ss_cold and 190 ps at ff_hot, against 150 ps (``bootstrap_rise``, missed, listed). Largest terminal pair 1.437 V, met. ``function``'s chopping burst: 123 to 141 fC from each pin per chip edge, against about 224 fC before; deepest pin dip 75 to 139 mV against 30 mV (``pin_dip``, missed, listed). The bench reads the input source's charge net of the switch's load; it has no ammeter in XMIN, XMSW or XMCT.
   * - E2
     - In calibration XP and XN hung on 2/0.13 switches to VCMI, a 50 kohm node, while in operation they see the quad and the 50 ohm source. The OTA's offset current through the input resistors put -0.36 mV on XP-XN in calibration at the worst sample, about 1.2 mV at the held output that operation does not have.
     - serious
     - The CAL short is an rppd of 6/0.62 on each side and an NMOS bridge of 33/0.45 between XP and XN, anchored to VCMI through 3/0.45 devices (note on the CAL short's impedance).
     - ``cal_path``: X-node impedance in calibration against operation 11.0, 12.5 and 14.1 % at tt, ss_cold and ff_hot, both phases, input common modes of 0.30 to 0.40 V, against 20 % (met). ``trim``, 24 samples: XP-XN -0.05 to 0.03 mV in the last calibration window and -0.23 to 0.23 mV in the clean windows. ``trim_chips`` (``make trim-chips`` at the three corners, commit 69207f7, run by hand): XP-XN in the last calibration window within 0.006 mV of XP-XN with steady chips at every one of the 24 samples, against the plan's 0.1 mV.
   * - E3
     - Mismatch draws follow the order of devices in the netlist, so a change of any cell redraws which sample is worst, and a row met at 4.9 mV on one draw says little about the next.
     - moderate
     - The offset after trim is held to 3.5 mV at each of the 24 samples as a design target (row ``offset_margin``), the limit staying 5 mV, and the trim bench prints each term per sample (note on the offset margin).
     - ``trim``, 8 samples a corner: offset after trim 0.43 to 2.66 mV at tt, 0.83 to 4.85 at ss_cold and 0.40 to 1.37 at ff_hot (limit met). ``offset_margin`` is missed at ss_cold sample 3 and listed with its terms: comparator threshold -2.18 mV, bank A minus bank B 1.45 mV, slope term -0.17 mV; in ``make trim-chips`` (commit 69207f7, by hand) its LFSR windows hold 1.35 mV that steady chips do not.
   * - E4
     - The comparator's offset sigma was 1.72 mV at ff_hot and 0.96 mV at tt against 0.55 mV, and three sizings of the StrongARM traded it against the 3 ns decision at ss_cold.
     - serious
     - A preamplifier ahead of the StrongARM, a PMOS pair behind cascodes on rppd loads with a constant-gm bias, powered only while a bank is selected (CAL high), with clamps for the 0.4 V recovery (notes on the comparator offset, its preamplifier's recovery and its bias).
     - ``comparator``, 8 samples a corner: sigma 0.46, 0.52 and 0.53 mV at tt, ss_cold and ff_hot (met), decision within 2.68 ns (met), no wrong decision after 0.4 V, DEC 0.90 ns or more ahead of READY (met). ``trim``, 24 samples: DEC 0.879 ns or more ahead of READY, and the code 7.08 ns or more ahead of GATE (row ``trim_settling``, at least 5 ns, met).
   * - F3
     - A bootstrap that only delays the plate's pull-down still takes charge from VIN at turn-off: XMXP lifts X only to VDD while TOP is near VIN + 0.93 VDD, so XMSW conducts, and XMCT turns on before XMIN opens and recharges TOP from VIN.
     - serious
     - The plan's order at turn-off is XMIN open, plate to VSS, GATE low, XMCT on. The cell opens XMIN from its own gate and closes XMCB only after GIN's pull-down node has fallen; GIN still falls alongside GATE, not ahead of it, since XMSI, whose gate X only reaches VDD, feeds GIN while TOP is above VDD.
     - ``bootstrap``: the turn-off takes 1.3 gate charges or less from the input at every level and corner, but the order is not yet the plan's: at tt and VIN 0.35 V XMCT turns on 82 ps after CLK, the switch is off at 94 ps, XMCB closes at 114 ps and GIN is within 0.3 V of the plate at 127 ps (a copy of the cell with ammeters, note on the bootstrap input gate). Listed (``bootstrap_order``).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Start-up common mode read on the startup bench alone; ss_cold code step read in a code-change window; SFDR pattern unnamed.
     - minor
     - Datasheet states each.
     - CI run on a clean clone of 2addddb, 2026-12-22, figures unchanged.
