# Hold node capacitance in the drawn core

The first drawing of the core placed the four capacitors 2 um apart, so the top plates of CAN and CBN faced each other across the centre line. Its extraction (`signoff run signoff/core.toml --only lvs,pex`, 2026-12-20) gave 1.38 fF between HOLDAN and HOLDBN and nothing between HOLDAP and HOLDBP. The tracking bank thus moved the N plate of the holding bank by about 0.14 % of its own swing, on one side only.

Widening the gap between the banks to 6 um left 0.59 fF. We kept the 6 um and added a grounded TopMetal1 strip down the middle of the gap, on a Metal5 strip stacked down to the substrate ring. The extraction then shows no capacitance between the plates of the two banks. The shield adds about 1.2 fF from HOLDAN and HOLDBN to VSS, which leaves them 0.47 fF above HOLDAP and HOLDBP.

The same first run gave 10.05 fF between HOLDAP and HOLDAN, because the M2 tracks of the two plates alternated over the clear switch. The tracks of each plate are now kept together, with one plate's pair below the other's, and the coupling is 8.58 fF. What remains is mostly the clear switch's own strips, which alternate between the two plates along 36 um of gate width.

Each hold node now carries 18.9 to 19.5 fF of wiring against the schematic's estimate of 8 fF. Of that, 6.5 to 7.0 fF is to VSS, 8.58 fF is between the bank's plates and 2.7 fF is to the output on its own side, through the track switch's strips.
