# Chopper phase latch

The first chopper phase generator used a cross-coupled pair of three-input NOR gates, with CALD as the third input so that calibration held both phases low. Its non-overlap at PHP and PHM was 107 ps at tt against a target of 20 to 40 ps. The cause was the rise of a NOR3 with three series PMOS, which sets the non-overlap directly.

The second version gated CAL in two NAND2 gates in front of a NOR2 latch with two inverters behind it. It gave 45, 75 and 31 ps at tt, ss_cold and ff_hot, and it switched eleven nodes at every chip edge.

We now use one NAND3 per phase (request, CALDB and the other phase's latch node through a short rppd) and a single output inverter that drives the two bootstraps. Six nodes switch per chip edge. Two limits set the sizes:

- Below about 25 ps of non-overlap at ff_hot the two switch gates overlap, because the bootstrap turns off 18 to 28 ps slower than it turns on at that corner. Weaker output NMOS (slower phase fall) made this worse, and 9.5 ps of non-overlap gave 95 ps of gate overlap.
- The non-overlap is a sum of gate delays, which are 2.3 to 2.5 times slower at ss_cold than at ff_hot, against a window of two to one.

| Corner | PHP/PHM non-overlap (ps) |
|---|---|
| tt | 36 |
| ss_cold | 60 |
| ff_hot | 24 |

The ss_cold figure misses the 40 ps target. Even at ff_hot the switch gates are both above VIN + 0.45 V for up to 16 ps at 12 of 13 chip edges with a 245 MHz input of 0.2 V per side, and at tt for up to 4 ps at 3 edges. Meeting the target at ss_cold needs a delay that tracks the corners less than gates do, and the rppd and MIM delay we tried tracks them by about 1.9 to 1 in this loop.
