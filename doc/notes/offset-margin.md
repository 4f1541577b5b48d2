# Offset after trim against the 3.5 mV design target

The specification's limit is 5 mV. Since any change of a cell redraws which mismatch sample is worst, the plan holds the offset after trim to 3.5 mV at each of the 24 samples (row offset_margin), and the trim bench prints each term per sample.

## The terms

With the centering unit the search's comparisons sit midway between two codes, so the residual after trim is the comparator's threshold in the channel, plus up to half a step, plus what differs between calibration and operation: banks A and B (the row takes the worse of the two clean windows), the quad and the bootstraps in operation, and the memory of the live carrier. The trim bench prints:

- search_threshold_mv, the midpoint of the bracket that the six decisions of the search put on the comparator's threshold, read at the comparator's input, and search_bracket_mv, the bracket's width, about one step there;
- bank_difference_mv, bank A minus bank B in the two clean windows;
- xdiff_cal_mv and xdiff_clean_mv, XP-XN over chips 2 to 31 of the last calibration window and of the clean windows;
- slope_cal_mv_ns and slope_clean_mv_ns, the integrator's slope over chips 2 to 15 in the same windows, and cal_clean_mv, their difference times 31 ns.

## Figures

Trim bench in the CI run on a clean clone of commit 04670c0 (2026-12-21, schematic blocks with the extracted core), all in mV. The CI run of commit bbb7a95, with a 100 ps step bound, read the same within 0.1 mV (4.95 mV at ss_cold sample 3, bank A minus bank B 1.55 mV).

| Sample | Offset after trim | Before trim | Threshold | Bracket | Bank A - B | Slope term | Code |
|---|---|---|---|---|---|---|---|
| tt 1 | 0.43 | 0.93 | -0.05 | 1.89 | 0.25 | 0.03 | 31 |
| tt 2 | 0.54 | 5.18 | -0.53 | 1.52 | -0.44 | 0.36 | 34 |
| tt 3 | 2.66 | 13.67 | -1.94 | 1.45 | 0.26 | 0.29 | 23 |
| tt 4 | 1.81 | 3.95 | -1.07 | 1.71 | 0.60 | 0.10 | 29 |
| tt 5 | 0.96 | 8.41 | 0.08 | 2.16 | -0.31 | 1.08 | 28 |
| tt 6 | 1.39 | 5.50 | 1.70 | 2.01 | -0.22 | -0.49 | 35 |
| tt 7 | 1.30 | 1.17 | -0.03 | 1.83 | -0.59 | 1.31 | 31 |
| tt 8 | 0.75 | 6.99 | 0.11 | 1.86 | 0.20 | 1.02 | 28 |
| ss_cold 1 | 1.72 | 1.85 | -0.74 | 2.23 | 1.17 | -0.20 | 32 |
| ss_cold 2 | 0.83 | 9.08 | -0.36 | 2.38 | -0.70 | -0.10 | 37 |
| ss_cold 3 | 4.85 | 9.67 | -2.18 | 2.27 | 1.45 | -0.17 | 23 |
| ss_cold 4 | 2.14 | 4.67 | -0.83 | 1.48 | 0.90 | -0.38 | 28 |
| ss_cold 5 | 1.36 | 8.54 | -0.85 | 1.79 | 0.34 | 0.38 | 26 |
| ss_cold 6 | 1.07 | 2.91 | 1.24 | 1.93 | 1.38 | -0.39 | 34 |
| ss_cold 7 | 1.72 | 1.88 | -1.54 | 1.85 | -0.65 | 0.71 | 29 |
| ss_cold 8 | 1.50 | 7.09 | 0.02 | 1.09 | 1.33 | -0.02 | 27 |
| ff_hot 1 | 1.03 | 3.75 | -0.30 | 2.62 | 0.38 | -0.29 | 30 |
| ff_hot 2 | 0.55 | 1.30 | -0.42 | 2.23 | -0.54 | 0.40 | 32 |
| ff_hot 3 | 1.37 | 18.10 | -0.55 | 2.74 | 0.33 | 0.23 | 24 |
| ff_hot 4 | 1.18 | 3.82 | -0.35 | 2.44 | 0.87 | -0.10 | 30 |
| ff_hot 5 | 1.29 | 8.14 | -2.31 | 2.80 | -0.20 | 1.39 | 28 |
| ff_hot 6 | 1.25 | 7.71 | 1.81 | 2.66 | -0.30 | -1.08 | 35 |
| ff_hot 7 | 0.94 | 0.74 | -0.69 | 2.32 | -0.72 | 1.25 | 31 |
| ff_hot 8 | 0.40 | 7.69 | -1.06 | 2.45 | 0.34 | 1.20 | 28 |

23 of the 24 samples are within 2.66 mV. ss_cold sample 3 reads 4.85 mV, inside the limit and 1.35 mV over the target. Its comparator threshold lies between -3.31 and -1.04 mV (midpoint -2.18 mV), its banks differ by 1.45 mV, and its slope term is -0.17 mV.

The thresholds' midpoints have a standard deviation of 0.98, 0.96 and 1.06 mV at tt, ss_cold and ff_hot over 8 samples each, and a mean of -0.22, -0.66 and -0.48 mV. A threshold placed evenly within a bracket of about 2.1 mV adds about 0.6 mV of spread to a midpoint, which leaves about 0.8 mV for the threshold itself, against 0.46 to 0.53 mV for the comparator alone on its block bench (8 samples a corner). What adds the rest in the channel is not yet isolated.

The steps follow the held gain: brackets of 1.45 to 2.16 mV at tt, 1.09 to 2.38 mV at ss_cold and 2.23 to 2.80 mV at ff_hot. Half a step, up to 1.4 mV at ff_hot, is a term of the residual by design.

## The chip stream

`make trim-chips` at the three corners (commit 69207f7, 2026-12-21) continues each trim run with two windows of steady chips and two of the sfdr pattern at zero input. At ss_cold sample 3 the offset after trim reads 4.85 mV with LFSR chips, 2.90 mV with steady chips and 3.10 mV with the sfdr pattern: the LFSR windows hold 1.35 mV that steady chips do not, and the sfdr pattern 0.17 mV. Over the 24 samples LFSR minus steady reads -0.84 to 0.75 mV at tt, -1.35 to 0.19 mV at ss_cold and -1.19 to 0.86 mV at ff_hot, and XP-XN in the last calibration window lies within 0.006 mV of XP-XN with steady chips at every sample, so the CAL short presents what steady chips do. The chip-dependent term is thus the largest that separates the worst sample from the target; the bootstraps still take 3.2 to 3.9 gate charges from the pins at turn-on (bootstrap_charge), and whether that charge carries the 1.35 mV is not yet isolated.

## Attempts

Three revisions aimed at the terms that the review of the third landing measured (E1, E2, E4), and they landed together in one CI run:

1. The bootstraps' input switch on a gate of its own (note on the bootstrap input gate). Each input pin gives 123 to 141 fC per chip edge in the function bench's chopping burst (extracted core), against about 224 fC before. XP-XN reads -0.05 to 0.03 mV in the last calibration window and -0.23 to 0.23 mV in the clean windows over the 24 samples (CI run of 04670c0).
2. The CAL short with the operating path's impedance (note on the CAL short's impedance): 10.5 to 14.1 % from it over the three corners, against 20 %.
3. A preamplifier ahead of the StrongARM (note on the comparator offset): sigma 0.46 to 0.53 mV on the comparator bench.

Before them, the CI run on the landed channel read 0.20 to 3.27 mV at tt, 0.52 to 2.50 at ss_cold and 0.10 to 5.37 at ff_hot. After them (CI run of bbb7a95): 0.43 to 2.65, 0.83 to 4.95 and 0.40 to 1.37 mV; with the 500 ps step bound (CI run of 04670c0) 0.43 to 2.66, 0.83 to 4.85 and 0.40 to 1.37 mV. Each revision redrew every sample, and their shares were not run apart, so the gain of each alone is not known.

## Still open

The worst sample misses the target on three terms that no revision has cut enough yet: the chip-dependent term above, the threshold in the channel beyond the comparator's own, and the difference of the banks. A finer last step, or a search whose last decisions are read on both banks, has not been tried.
