# Offset after trim read through the carrier's memory

With the trim carrier raised from about -3 dBFS to -1 dBFS, the offset after trim at ff_hot grew although the search stored the same codes. Three `signoff sim` runs of the trim bench at ff_hot, two mismatch samples each (schematic, 2026-12-20), gave:

| Carrier through calibration | Sample 1 | Sample 2 | Codes |
|---|---|---|---|
| none | 2.37 mV | 5.71 mV | 33, 35 |
| about -3 dBFS | 5.39 mV | 8.44 mV | 33, 35 |
| -1 dBFS | 6.23 mV | 9.26 mV | 33, 35 |

The added part grows in proportion to the carrier's amplitude (3.0 and 3.5 mV for amplitudes in the ratio 1.28 at sample 2), and the codes do not move, so the search is not disturbed. The likely cause, not yet isolated by a run of its own, is the channel's one-window memory. DONE rises in window 6 and the quad starts chopping in the rest of that window with the carrier still on, so the first two windows at zero input keep a few per cent of that sample. The function bench measures the same memory as 20 to 41 mV between +FS after -FS and +FS after +FS, against the plan's 0.5 mV; it is listed in the pending list under memory.

Fix: none yet. The offset row is read as the specification asks, with the carrier removed only for the two measured windows, so the memory counts against it. Clearing the memory (see the note on the dump residual: the bank's own switch resistance leaves a share of the previous sample) is the expected fix, and it stays open with the memory row. The offset without a carrier still misses 5 mV at ff_hot sample 2 (5.71 mV), which is the part outside the calibration loop.
