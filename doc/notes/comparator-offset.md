# Comparator offset and decision time

The first cut's comparator was never simulated over mismatch. Its block bench (bisection of the threshold at the bank, both banks, 8 samples) gave a sigma of 1.55 mV at tt and 2.37 mV at ff_hot, against the plan's 0.55 mV, and a 10 uV decision took 3.94 ns at ss_cold (nominal), against 3 ns. In the channel the search stops on the comparator's threshold, so this was the largest offset term (see the note on offset terms after trim).

## Where the offset comes from

We found each device's weight by a 10 mV source in series with its gate and a bisection of the shifted threshold (nominal, tt and ff_hot, schematic, 2026-12-20). The weight times the device's threshold sigma from the kit, times the square root of 2 for the pair of devices, gives its share.

| Device | Size | Weight tt | Weight ff_hot | Share tt | Share ff_hot |
|---|---|---|---|---|---|
| input pair | 32/1 | 1 | 1 | 0.55 mV | 0.55 mV |
| latch NMOS | 2/0.3 | 0.128 | 0.269 | 0.91 mV | 1.91 mV |
| latch PMOS | 4/0.3 | 0.143 | 0.193 | 0.41 mV | 0.55 mV |
| mux NMOS | 12/0.3 | 0.065 | 0.062 | 0.19 mV | 0.18 mV |
| reset switches | 0.5/0.13 | 0.003 | | 0.06 mV | |

The kit also draws a length mismatch of 2 nm per device, whatever its width. For the pair at L 1 um this is a 0.2 % current mismatch per device, which reaches the input as 0.4 mV at tt and about 0.6 mV at ff_hot.

The weights grow at ff_hot because the pair runs with its gates at VDD/2 = 0.66 V against a threshold of 0.27 V, so its gm/ID is near 5, while at ss_cold (0.54 V against 0.43 V) it is near 15. The pair's gain before the latch engages falls with gm/ID, and every latch term rises with it. At ss_cold the same pair is barely on, which sets the decision time.

The mux weight comes from the strobe. The tail switch charged the pair's sources from VSS at each strobe, which kicked 60 mV of common mode onto the inputs and sent it back through the mux switches, whose resistance mismatch turned part of it into a differential input. The same tail started each decision of the bisection at VSS (the operating point sees no other path), while in a sequence of decisions it was still high. With the first cut the block bench therefore read up to two wrong 10 uV decisions a sample after a 0.4 V decision the other way. Those runs used 12 ns windows. The bench now uses the channel's 32 ns window, because at ss_cold the short tracking left 0.1 mV of the 0.4 V step on the bank.

## Attempts

All runs are the comparator block bench with 8 mismatch samples (schematic, 2026-12-20), unless a figure says nominal. Nominal decision times come from a single 10 uV decision after the operating point.

1. Tail on CSH instead of the strobe, so the pair conducts whenever a bank is selected and the strobe only releases the reset switches. Pair 64/1, latch PMOS 8/0.3, latch NMOS 4/0.6, reset switches of xn and xp 2/0.13. The mux weight fell from 0.065 to 0.005 and the wrong decisions went away. Sigma 0.93 mV at tt, 1.67 mV at ff_hot and 0.49 mV at ss_cold, decision 3.38 to 3.45 ns at ss_cold.
2. Longer devices on the same topology. A pair of 64/2 decided in 4.45 ns at ss_cold (nominal), and with 8/0.5 latches in 5.48 ns. This rules out the pair length that the length mismatch at ff_hot would need.
3. Speed first: pair 96/1, latch NMOS 8/0.3, a 16 um tail, 1 um reset switches on xn and xp and the SR latch and DEC stages at twice the minimum. The decision took 2.67 to 2.73 ns at ss_cold with a sigma of 0.50 mV there, but the sigma at ff_hot rose to 2.96 mV. At ff_hot the pair's current (about 0.5 mA a side) flows through the reset switches while STB is low, and the 1 um switches then weigh 0.105 against the input. With 4 um switches their weight fell to 0.044, but the latch NMOS weight rose from 0.319 to 0.489, and latch NMOS of 4.8 um2 (16/0.3 or 12/0.4) decided in 3.02 and 3.03 ns (nominal).

The cell now holds attempt 1 with two parts of attempt 3 that do not touch the offset: the SR latch and DEC stages at twice the minimum, and the tail gate on CSH, which turns the pair off while CAL is low. During calibration the pair draws about 0.3 mA at tt and 0.7 mA at ff_hot.

From this cell, the last 0.4 ns at ss_cold costs offset at ff_hot. Nominal decisions at ss_cold and weights at ff_hot (latch NMOS, latch PMOS, reset switch of xn), with the share of the three together:

| Change from the cell now | Decision, ss_cold | Weights, ff_hot | Share, ff_hot |
|---|---|---|---|
| none | 3.38 ns | 0.207, 0.290, 0.029 | 1.00 mV |
| 16 um tail, latch PMOS 6/0.3 | 2.99 ns | 0.207, 0.346, 0.040 | 1.18 mV |
| 16 um tail, latch NMOS 6/0.45 | 3.03 ns | 0.363, 0.310, 0.040 | 1.44 mV |
| both latches as above | 2.92 ns | 0.331, 0.315, 0.041 | 1.40 mV |

We kept the slower cell, because the offset row of the specification binds and the decision time is a share of the trim timing budget, whose margin to GATE is printed by the trim bench.

| Cell now, 8 samples | tt | ss_cold | ff_hot | First cut |
|---|---|---|---|---|
| offset sigma | 0.96 mV | 0.50 mV | 1.72 mV | 1.55 mV (tt), 2.37 mV (ff_hot) |
| decision for 10 uV after 0.4 V the other way | 1.71 to 1.74 ns | 3.32 to 3.40 ns | 1.26 to 1.29 ns | 3.94 ns at ss_cold (nominal) |
| wrong decisions of 10 uV | 0 | 0 | 0 | up to 2 a sample |
| DEC ahead of READY | 1.16 ns | 1.82 ns | 0.86 ns | 0.84 ns (ff_hot) |

## Status

The decision time at ss_cold and the offset at tt and ff_hot stay open. With the pair's gates at VDD/2, a 0.55 mV sigma at ff_hot needs a pair length of 2 um or more for the length mismatch and latch NMOS of about 30 um2 at the ff_hot weights, and attempts 2 and 3 show that either one alone pushes the decision at ss_cold past 3 ns. A way out is a pair current that does not grow with the corner (a tail current source, which has no headroom at ss_cold with the gates at 0.54 V) or a lower common mode at the comparator input, as the plan allows for the bank mux.
