# Chip-0 sequence

In the first cut the bank that started tracking was cleared through the OTA output node while the dump was on, and the output dump switch opened after the summing-node switch. A zero window after two +FS windows held +10.1 mV at tt. Each bank now has its own bootstrapped clear switch across its two plates (24/0.13 in four fingers, in two halves), and the whole chip-0 sequence comes from one chain in `cells/clocking.spice`.

## The sequence

All steps but the ends of the dump start from the rising edge of DUMP. BANK only selects the bank.

| Step | Made from | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| both banks stop tracking (HLD rises) | DUMPN | 0.67 | 0.44 | 0.33 |
| summing-node dump switch closes (DMP) | STEP1 | 0.73 | 0.47 | 0.34 |
| clear switch of the next bank on | two stages after DUMPL | 0.86 | 0.55 | 0.40 |
| output dump switch closes (GDO, GDON) | STEP1 | 0.95 | 0.60 | 0.43 |
| clear switch off | STEP2 | 1.09 | 0.71 | 0.51 |
| next bank joins (HLD falls) | STEP2 | 1.20 | 0.77 | 0.55 |
| output dump switch opens | DUMP falling, two stages | 1.47 | 1.31 | 1.24 |
| summing-node dump switch opens, integration starts | DUMP falling, about thirteen stages | 1.67 | 1.43 | 1.32 |
| chopper's chip 1 edge at the quad | CHIP | 1.94 | 1.61 | 1.45 |

Times are in ns after the nominal edge, from a timing deck of the clocking cell with its bootstraps and the core (schematic, 2026-12-20). A switch counts as on while its gate is 0.5 V above the node it passes. The function bench prints the margins between the steps at every corner.

## Failures met on the way

- **Hold instant at the chopper's edge.** The hold instant (0.67 ns at ss_cold) fell within 50 ps of the chopper's own edge at the end of chip 31 (0.72 ns), and within 20 ps at ff_hot. A delay element on CHIP now puts that edge 0.31 ns after the hold at ss_cold and 0.12 ns after it at ff_hot.
- **Clear bootstrap on VCM.** The clear bootstraps first took their charge from VCM, the CMFB reference. VCM fell 130 mV at each clear and took 30 ns to recover, so the output common mode moved through every window (seq deck, tt). They then took it from OUTP, but at ss_cold the clear starts before the output dump closes, so the charge it drew depended on the sign of the last window and reached the output common mode (function deck copy, tt, traced while the OTA was being reworked). Each clear switch is now two halves whose bootstraps take their charge from OUTP and OUTN.
- **Dump too short at tt.** With the dump ended by a fixed chain from the rising edge, it lasted 0.45 ns at tt, and the held value of a +FS window after a +FS window stood 7.3 mV above one after a zero window (seq deck, tt, first-cut OTA). Ending the dump on the falling edge of DUMP lengthened it to about 0.9 ns at every corner, and the difference fell to 2.2 mV.
- **Output step into a running integrator.** With the summing-node switch opening first, the OTA was back in its loop while its outputs were still shorted, and their release kicked the summing nodes by 35 to 45 mV at tt. The output switch now opens first, while the summing nodes are still shorted, so the OTA sees no input step. With the first-cut OTA this did not lower the memory (2.9 mV at tt), and with the boosted OTA the function bench reads 38 mV at tt and 123 mV at ss_cold. The OTA's recovery from the dump is now the limit, and it stays open under memory in the pending list.
- **Charge of one output bootstrap.** The output dump bootstrap took its charge from OUTP and returned it there after the switch had opened, with the summing nodes shorted, so nothing corrected it: every held sample carried -27 mV at tt and -31 mV at ff_hot. The switch is now two halves whose bootstraps take their charge from OUTP and OUTN, and the offset fell to 0.2 mV.
- **Select racing the track gates.** When the select of a bank changed while its track gate was falling, that bank stopped tracking 10 ps earlier than the other. The selects now reach the track gates through weak pull-downs and change after HLD has risen, and the two hold instants agree within 6 ps.
- **Select inside the clear pulse.** A select that changed inside the clear pulse briefly cleared the bank that had just stopped tracking. The clear gates take BANK directly, which has settled before the clear pulse starts.
- **Loading of DUMPN.** Each gate added on DUMPN moved the hold instant later (0.58 to 0.67 ns at ss_cold), because the bench drives DUMP through a kit inverter of the smallest size. DUMPN drives only the hold pulse, DUMPL and the two dump ends.
