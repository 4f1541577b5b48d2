# Chopper row wiring

The first drawing of the chopper row ran eight M2 tracks over the row, in the order XP, XN, INP, INN twice, each from its trunk to its farthest strip. Its extraction (`signoff run signoff/core.toml --only lvs,pex`, 2026-12-20) gave these couplings:

| | INP | INN |
|---|---|---|
| XP | 5.37 fF | 5.44 fF |
| XN | 6.89 fF | 5.09 fF |

The differential feedthrough C(XP,INP) + C(XN,INN) - C(XP,INN) - C(XN,INP) was -1.88 fF, a path by which the input reaches the integrator without being chopped. XN and INP were neighbours twice in the track order, and the tracks, being of different lengths, crossed different numbers of strips.

Running every track over the full width, with the X and IN tracks interleaved, balanced the couplings but put 10.0 fF between XP and XN and about 25 fF on each X node. We now run one full-width track for each X net, with grounded tracks between the two and between the X and IN groups, tied to the dummies. XP and XN carry 16.93 and 17.02 fF, the four couplings above are 4.40 to 4.41 fF, and the feedthrough is -0.002 fF.

The four gate tracks above the row had different lengths, because GQ1 joins the outer fingers and GQ4 only the centre ones, and gave 3.75, 3.14, 4.13 and 2.47 fF on GQ1 to GQ4. They now run the same length, with Q1 and Q2 (which switch together) on neighbouring tracks, Q3 and Q4 likewise, and grounded tracks between and around the two pairs. The loads are 5.68, 5.80, 6.06 and 6.07 fF, so each gate carries 1.9 to 3.6 fF more than before in exchange for matching within 0.12 fF between switches of one phase. Note that the chopper bootstrap already misses its rise time (see the note on the bootstrap rise time), and the extra load counts against it.
