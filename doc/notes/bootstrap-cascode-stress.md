# Bootstrap cascode stress

With XMGC and XMGD of equal width, the cascode saw 1.473 V drain to source at turn-off at ff_hot (size 1.5, VIN 0.8 V), against 1.45 V. XMGD pulled MID to ground before GATE had come down.

XMGC is now 2.5 times XMGD, so MID falls with GATE. The largest channel pair at ff_hot is 1.446 V (XMXB gate to source at VIN 0.1 V, when the bottom plate dips below ground at turn-on). XMCB was narrowed for the same reason, since the falling CLKB kicks the bottom plate through its overlap capacitance.

At ss_cold with VIN 0.8 V the cascode holds 1.46 V while the switch is on. MID cannot rise above VDD less a body-affected threshold, so this is a static limit of the cascode at 1.08 V, and it is open.

Since the cell's revision with XMIN on a gate of its own (note on the bootstrap input gate), XMGC is six times XMGD, and the bootstrap bench reads a largest terminal pair of 1.404 V at tt, 1.437 V at ss_cold and 1.426 V at ff_hot (XMGC drain to source in the bank bootstrap at ss_cold, VIN 0.86 V, at turn-off; schematic, 2026-12-21), inside 1.45 V: the ss_cold case above is met.
