# Chopper phase latch

The first chopper phase generator used a cross-coupled pair of three-input NOR gates, with CALD as the third input so that calibration held both phases low. Its non-overlap at PHP and PHM was 107 ps at tt against a target of 20 to 40 ps.

The cause was the rise of a NOR3 with three series PMOS, which sets the non-overlap directly.

We moved the CAL gating into two NAND2 gates in front of the latch and made the latch from NOR2 gates with wide PMOS. The non-overlap fell to 45 ps at tt. It is still above the target and needs another pass (a shorter feedback path or a smaller latch load).
