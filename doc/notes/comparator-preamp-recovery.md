# Comparator preamplifier recovery from 0.4 V

The comparator bench decides 0.4 V on a bank and then, 32 ns later, 10 uV beyond the offset the other way. The new level reaches the bank about 16 ns before the strobe. Whatever the preamplifier still remembers of the 0.4 V at the strobe must stay well under 10 uV at its input, or the bench counts a wrong decision. Three terms of the first preamplifier did not.

## Input and output time constants

The first preamplifier (pair 144/1, loads straight on the pair's drains, mux of the StrongARM cell) gave two wrong decisions at ss_cold (nominal, working copy of the cell, 2026-12-21). Its output was still 0.3 mV (45 uV at the input) from the new value at the strobe and settled with about 1.8 ns. An AC run at ss_cold split this into 1.2 ns at the input, from the mux resistance with the pair's gate and the Miller capacitance of its 144 um drain, and 0.9 ns at the output.

The mux devices are now three times wider, and a cascode on each side keeps the output node and the Miller swing off the pair's drains. The input settles with about 0.4 ns and the output twice as fast as before.

## The off side's cascode

During a 0.4 V input one pair device is off. Its cascode's source is then left with the cascode's own subthreshold current and discharged to about 20 mV within the 16 ns of the decision. When the input returned, half the tail current (about 25 uA at ss_cold) had to recharge about 200 fF by 0.7 V before that cascode conducted again. That took 7 ns, and the output was still 0.2 to 0.4 mV off at the next strobe.

A 100 kohm rppd from the tail to each cascode source now keeps the off side's cascode on. It carries about 2.5 uA, whose mismatch reaches the input as a few microvolts.

## Triode at ff_hot

At ff_hot the output level V_R is 0.69 V, and a 0.4 V input drives twice the side current into one load, which would take that output to 1.4 V. The conducting pair device then ran in triode, the tail node rose 0.1 V and took about 3 ns to return, and the output common mode was still 8.6 mV high at the next strobe (mismatch sample 1 of the comparator bench, working copy of the cell with the latch tail on while a bank is selected, 2026-12-21). The preamplifier's own output offset, 1.4 mV in that sample, scales with the output level, so 1.25 % more level moved the threshold by 0.16 mV at the output, 19 uV at the input. Six of the eight ff_hot samples made a wrong decision.

A PMOS clamp from each output to VSS, with its gate on a tap a third above the cascode bias, now holds the outputs near 0.95 V at ff_hot and leaks 0.2 uA at V_R. The common mode is back within 1 mV of its level 12 ns after the input returns, and no sample makes a wrong decision at any corner.
