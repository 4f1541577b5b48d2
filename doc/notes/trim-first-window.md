# The first window after the operating point, read by the search

## Failure

In the CI run on a clean clone of 2026-12-20 (commit 4a49903, core extracted) the offset after trim read 6.56 mV at tt mismatch sample 7, against 5 mV, with an offset before trim of only 0.27 mV. A `signoff sim` of the trim bench at tt (8 samples, schematic of the blocks with the core extracted) repeated it: 0.36 to 6.56 mV, one sample outside.

## Cause

The comparator input at each of the six strobes of the search, read from the sample's own run, shows that the first decision saw a different channel from the other five:

| Sample | Code 32 read by the first decision | Code 32 from the later decisions (slope about 2 mV per code) |
|---|---|---|
| 1 | -8.95 mV | about -13.6 mV |
| 7 | +1.00 mV | about -6.5 mV |
| 8 | -10.38 mV | about -16.5 mV |

The first decision came out 4.7 to 7.5 mV high. In sample 7 this turned its sign: the search went to the lower half, every later decision read -34 to -8.5 mV and said 0, and the code stopped at 31, 9.5 mV from code 32.

A run by hand of sample 7 (ngspice on a copy of the run folder's deck, RST_N released after 8 windows in reset, everything else as the bench) held these offsets at code 32 in reset:

| Window | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Held offset, mV | +0.31 | -4.58 | -5.45 | -5.37 | -5.48 | -5.40 | -5.51 | -5.41 |

Only window 0 differs. It is the first window after the operating point, where the integrator, banks and bootstraps start from DC levels that no running chip has. VCMI and the bias lines were already within 0.5 mV of their later levels in window 0. The output common mode drifted by 5.6 mV over the 8 windows while the held offset stayed within 0.9 mV from window 1 on, so that drift does not explain window 0 either. Which part of the first window's start makes the term is not yet isolated. The bench released RST_N just before the first DUMP edge, so the first decision read window 0.

## Fix

The chip never starts a calibration from an operating point: the minimum reset is 1 us with the clocks running. The trim bench now keeps window 0 in reset as well and releases RST_N just before the DUMP edge of window 1, which is still the fastest release relative to DUMP. The offset before trim (held_0) is read on window 1, and the two clean windows after DONE are windows 8 and 9; the run is 32 ns longer (351 ns). The chip streams of the trim stimulus have one more LFSR window (tools/stimulus.py).

The start-up case with a ramping supply and the minimum reset stays with `make startup-cal`.

## Result

`signoff sim signoff/digra.toml trim`, all three corners, 8 samples each, core extracted, 2026-12-20:

| Corner | Offset after trim | Offset before trim | Search bracket |
|---|---|---|---|
| tt | 0.21 to 3.27 mV | 1.27 to 14.05 mV | 1.83 to 2.24 mV |
| ss_cold | 0.52 to 2.44 mV | 1.02 to 9.34 mV | 1.23 to 2.66 mV |
| ff_hot | 0.14 to 5.35 mV | 0.88 to 19.41 mV | 2.22 to 2.86 mV |

The brackets are now about one code wide, as a search whose decisions agree with each other gives, and tt and ss_cold meet the limit. ff_hot sample 3 still reads 5.35 mV. Its search read 0.25 mV at code 32 and 2.89 mV at code 33 and stopped at 32, so the comparator threshold lies between those two readings. The two clean windows then held 4.40 mV (bank A) and 5.35 mV (bank B) at that same code, 4.15 and 5.10 mV more than the calibration read: a term of operation that the calibration, with the quad open and its outputs at VCMI, does not see. The second window reads more than the first, so this is not the carrier's memory, which decays. Its cause is not yet isolated, and the row stays in the pending list with this figure.

In the CI runs on clean clones of 2026-12-20 (commits 8313f34 and d7b0454, the same figures), with the trim bench at reltol 2e-3, the offset after trim read 0.20 to 3.27 mV at tt, 0.52 to 2.50 mV at ss_cold and 0.10 to 5.37 mV at ff_hot, where sample 3 read 0.34 mV at code 32 in calibration and 4.48 and 5.37 mV on the clean windows.
