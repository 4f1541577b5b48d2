# Comparator latch hysteresis

With the NOR SR latch and the READY detector on the StrongARM outputs directly, a 8 uV input at typical was decided as the opposite of the previous decision. The Miller capacitance of a NOR input depends on the latch state, so each output carried a load that remembered the last decision, and the detector NOR loaded its two inputs unequally.

Each StrongARM output now drives a single inverter, which is in the same state on both sides whenever the StrongARM is reset. The latch is a NAND latch on the inverter outputs, and the READY detector sits behind the same inverters. All six decisions of the comparator bench, including 10 uV after 0.4 V, are then right at typical.
