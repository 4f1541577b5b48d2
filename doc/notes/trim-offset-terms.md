# Offset terms after trim

The offset after trim is the comparator threshold seen through the search, plus whatever differs between calibration and operation. We measured the terms one at a time on the samples that read worst in the first cut, with the comparator, DAC, core and integrator of the first cut.

## Runs

All runs are schematic, 2026-12-20.

- trim bench, `signoff sim` at ff_hot and at tt, mismatch samples 1 and 2 each. The bench now reads the two clean windows of LFSR chips on each bank, then two windows of steady chips and two of the sfdr pattern, and bounds the comparator threshold from the comparator input at each of the six strobes of the search and the DEC that followed.
- the same ff_hot decks with the carrier moved past the end of the run (ngspice on a copy of the run folder's deck), to separate the carrier's memory from the quad's charge.
- comparator block bench, 8 samples at tt and at ff_hot, and DAC block bench, 8 samples at ss_cold.

Mismatch draws follow the order of the devices in the netlist, so a sample of a block bench is not the same draw as the sample of the same number in the channel. The search bound is the comparator's threshold in the channel sample itself.

## Results

Offsets are held-output differentials in mV, signed where the sign matters. The steady and sfdr values are the mean of banks A and B.

| Term | ff_hot sample 2 | ff_hot sample 1 | tt sample 2 | tt sample 1 |
|---|---|---|---|---|
| offset after trim, LFSR chips (the offset row) | 9.26 | 6.23 | 3.34 | 1.82 |
| offset before trim | 1.07 | 0.31 | 0.12 | 2.93 |
| trim code | 35 | 33 | 33 | 31 |
| comparator threshold from the search, no carrier | 5.65 ± 1.47 | 1.95 ± 1.26 | | |
| comparator threshold from the search, with carrier | | | 1.32 ± 1.03 | 0.53 ± 2.50 |
| steady chips | 5.36 | 1.81 | 1.19 | -0.85 |
| LFSR minus steady, no carrier (quad charge) | 0.33 | 0.02 | | |
| sfdr pattern minus steady | 0.25 | -0.07 | 0.16 | -0.09 |
| carrier memory, bank B (window 7) | 3.70 | 3.86 | | |
| carrier memory, bank A (window 8) | 1.61 | 1.70 | | |
| bank A minus bank B, steady chips | 0.12 | -1.20 | 0.34 | -1.04 |

The carrier memory is the LFSR reading with the carrier minus the reading without it. The tt samples were not rerun without the carrier, so their LFSR minus steady (1.73 and 1.54 mV) still holds the memory.

| Block bench | Corner | Figure |
|---|---|---|
| comparator offset, sigma of 8 samples | tt | 1.55 mV |
| comparator offset, sigma of 8 samples | ff_hot | 2.37 mV |
| comparator decision for 10 uV after 0.4 V, nominal | ss_cold | 3.94 ns |
| DAC worst DNL, 8 samples | ss_cold | 0.14 LSB |
| DAC settling to a quarter step, 8 samples | ss_cold | 0.83 to 1.10 ns |

## Reading

- The comparator offset is the largest term. In ff_hot sample 2 the residual with steady chips (5.36 mV) lies inside the search bound on the comparator threshold (4.18 to 7.12 mV), so the search did its job and stopped on the comparator's own threshold. The block bench gives a sigma of 1.55 mV at tt and 2.37 mV at ff_hot, three and four times the plan's 0.55 mV, so 5.65 mV is a draw of about 2.4 sigma at ff_hot.
- The carrier memory comes next, 3.70 mV in the first clean window and 1.61 mV in the second. It is the integrator's one-window memory and is tracked under memory in the pending list.
- The quad's charge injection in operation is small. LFSR chips read 0.33 mV above steady chips at ff_hot sample 2 and 0.02 mV at sample 1, and the sfdr pattern at most 0.25 mV, well inside the 0.5 mV budget.
- Banks A and B differ by up to 1.20 mV after trim (ff_hot sample 1, 1.04 mV at tt sample 1), against the plan's 0.3 mV sigma for their pedestals. Successive bits are decided on alternate banks, so this difference also moves the search by up to half of it.
- The DAC meets its DNL target but settles in 0.83 to 1.10 ns at ss_cold against 0.5 ns. The trim code still settles 7.3 ns or more before GATE rises at tt and ff_hot, so the slow settling costs charge in the first half nanosecond of each GATE window but no decision.

The comparator is therefore sized first, see the note on the comparator offset.

## After the comparator change

The same trim bench with the comparator of that note (`signoff sim`, samples 1 and 2 at each corner, schematic, 2026-12-20). The comparator's new finger counts change the order of the kit's mismatch draws after it, so the bias and DAC of a sample are not the same draw as before, and the offsets before trim moved.

| Figure | ff_hot 2 | ff_hot 1 | tt 2 | tt 1 | ss_cold 1 | ss_cold 2 |
|---|---|---|---|---|---|---|
| offset after trim, LFSR chips | 7.18 | 6.14 | 3.56 | 2.08 | 1.45 | 2.09 |
| offset before trim | 0.81 | 1.22 | 0.88 | 2.31 | 8.25 | 3.61 |
| trim code | 34 | 33 | 33 | 31 | 31 | 31 |
| comparator threshold from the search | 3.11 ± 0.85 | 1.96 ± 1.27 | 1.29 ± 1.01 | 0.48 ± 2.51 | 4.33 ± 4.90 | 0.42 ± 3.24 |
| steady chips | 3.11 | 1.82 | 1.24 | -0.84 | -0.64 | -3.26 |
| bank A minus bank B, steady chips | 0.12 | -1.21 | 0.36 | -1.05 | -0.94 | 0.50 |
| trim code settled before GATE | 7.80 ns | 7.85 ns | 7.07 ns | 7.12 ns | 5.32 ns | 5.26 ns |
| DEC ahead of READY | 0.89 ns | 0.83 ns | 1.22 ns | 1.11 ns | 1.71 ns | 1.95 ns |

At ff_hot sample 2 the comparator threshold fell from 5.65 to 3.11 mV and the offset with steady chips from 5.36 to 3.11 mV. The offset row still reads 7.18 mV there, because the first clean window carries about 3 mV of the carrier's memory (LFSR minus steady 3.06 mV). Without that memory it would read about 3.5 mV (3.17 mV on bank A with steady chips, plus the 0.33 mV that LFSR chips added before).

The smallest settling margin of the trim code at ss_cold is set in window 0, before the search starts. The logic's output bridges first drive the reset code 4 ns after the first READY, which follows a strobe at 4.3 ns on a near-zero input, and that first decision took 2.60 ns with the new comparator against 2.20 ns with the first cut (same decks with the first cut's comparator, run by hand, ss_cold samples 1 and 2). Over the search windows the code settles 7.09 ns or more before GATE with the new comparator and 6.47 ns or more with the first cut, because every READY of the search comes 0.6 ns sooner (4.05 to 4.67 ns after the strobe against 4.67 to 5.34 ns). The figure the bench prints, 5.26 ns (5.58 ns with the first cut), still counts window 0.
