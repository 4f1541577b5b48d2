# Dump window length

The first DMP window opened about 0.7 ns after the BANK edge at ss_cold and was closed by DUMP falling, so it ran 0.28 ns into chip 1.

DMP is now closed by its own rppd and MIM delay from DUMPL, and opened by a shorter one from the inverted DUMP, after the old bank's switch gate has fallen. It ends 0.60, 0.89 and 0.44 ns after the BANK edge at tt, ss_cold and ff_hot. The gate delays in the path are 1.5 times slower at ss_cold than at tt, so the window is only 0.30 ns long at tt and 0.23 ns at ff_hot, against 0.48 ns at tt before.

The shorter window costs dump residual. In the function testbench at tt the output left at the fall of DMP after a full-scale window rose from 2.6 mV to 11.6 mV. Lengthening the end delay by 15 % gained 50 ps at tt and left only 10 to 25 ps of margin to the end of chip 0 at ss_cold.

The chopper phases lag the CHIP port by 0.35 ns at tt and 0.53 ns at ss_cold, so the charge of chip 1 reaches the integrator that much later than the port edge. The end delay was therefore lengthened to close DMP before the chopper's chip 1 edge rather than before the port's, and the bank switches were widened from 8 to 12 um so the new bank clears in the window. At tt DMP now runs from 0.35 to 0.85 ns after the BANK edge and GDO from 0.45 to 0.95 ns. In the function testbench at tt the memory figure (+FS after -FS against +FS after +FS) fell from 83 mV to 20 mV and the output left at the fall of DMP from 6.9 mV to 1.9 mV. Both still miss their goals of 0.5 mV and 0.4 mV.

CM2 used to rise with DUMP falling, which the longer window would overlap at ss_cold. CM2 is now a NOR of DMP and DUMPL followed by two inverters, so the bootstrapped refresh gate is off before the hold switches close.
