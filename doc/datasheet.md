# DIGRA datasheet

DIGRA is one channel of a random-demodulation front end for a spectrum-occupancy sensor, in IHP SG13G2 sg13_lv devices. The differential input is multiplied by a 1 GHz pseudo-random chip stream in a bootstrapped switch quad, integrated over a 32-chip window by an active-RC integrate-and-dump around a folded-cascode OTA, and held for a whole window in one of two bootstrapped banks, so a converter at 31.25 MS/s reads every sample. The spectrum is rebuilt off chip by L1 recovery. After each reset the channel trims its own offset with a 6-bit current DAC, a comparator (a preamplifier powered during calibration ahead of a StrongARM latch) and a successive-approximation search.

The figures below name the run that made them and say whether they come from the schematic, from the extracted layout of the core or from the channel model. Every block but the core is simulated from its netlist in all of them, and the core from its layout wherever a figure says extracted.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | RF input, common mode 0.30 to 0.40 V set by the driving stage |
| HOLDAP, HOLDAN | output | bank A, which holds every other window's sample for a whole window, common mode VDD/2 |
| HOLDBP, HOLDBN | output | bank B, the other windows |
| CHIP | input | chip stream at 1 GHz, high for +1 |
| BANK | input | toggles at the end of each window, high while bank A tracks |
| DUMP | input | high during chip 0 |
| GATE | input | high during chips 16 to 31 |
| RST_N | input | low resets the trim logic asynchronously, and its release starts the calibration |
| IREF | input | 10 uA reference current, sunk by the channel |
| DONE | output | calibration done |
| TRIM[5:0] | output | trim code, for test |

Full scale is 0.8 V differential peak-to-peak on each bank.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | 0.30 | 0.35 | 0.40 | V |
| Input source impedance, each side | | 50 | | ohm |
| IREF | | 10 | | uA |
| Chip rate | | 1 | | GHz |
| Converter load on each bank pin | | 150 | | fF |
| RST_N low after the supply is in range, clocks running | 1 | | | us |

Digital inputs are driven at full swing with edges of about 50 ps, as from a kit inverter. RST_N must stay low, with CHIP, BANK, DUMP and GATE running, for at least 1 us after the supply is in range. In the whole channel at ss_cold the output common mode is still more than 20 mV from VCM 1 us after a 10 ns or a 500 ns supply ramp (runs by hand, core extracted, nominal devices).

## Window timing

A window is 32 chips, and chip 0 starts at the BANK edge, which is the hold instant of the window that has just ended.

| Chips | DUMP | GATE | Operation |
|---|---|---|---|
| 0 | high | low | The bank that tracked opens and holds. The other bank is cleared by its own switch while the integrator is dumped, and joins the outputs before the dump opens. During calibration the comparator is strobed 0.3 ns after the edge. |
| 1 to 15 | low | low | Integration. The tracking bank follows the OTA, and the holding bank is read by the converter. |
| 16 to 31 | low | high | Integration, with the DAC current in the summing nodes. |

Each held sample integrates 31 chips, since chip 0 is lost to the dump.

## Calibration

When RST_N falls the code is set to 100000, CAL rises and DONE falls. While CAL is high the quad is held open with its outputs shorted to the input common mode, the comparator is strobed every window, and the DAC subtracts half a step so that each comparison falls midway between two codes. The release of RST_N passes a flop on DUMP and one on GATE, so the search starts at chip 16 and decides one bit a window. DONE rises with the sixth decision, 6.13 to 7.12 sample periods after the release over the release times of the `logic_rtl` testbench, 7.19 to 7.23 periods in the transistor function bench, and 6.45 to 7.20 periods on transistors with the release swept across a window (`make trim-cases`, ff_hot), and the first clean sample is the one after the window in which DONE rises. One code step is 1.82 mV at the held output at tt (`model` bench of the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21). At ss_cold the same bench reads 1.28 mV, the step in the window in which the code changes; a code held over many windows steps the output further. The range is about plus or minus 50 mV.

## Performance

The limits are the specification's. Two runs give the figures side by side:
- Extracted: the core from its layout, extracted with capacitance only, and the other blocks from their netlists, in the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21.
- Model: the `model` bench of the same CI run, which measures the model's parameters in block runs on the extracted core at the corner and then runs the model.

An all-schematic run (every block from its netlist, the core without wire loads) was last made on the cells of commit 5341998, before the bootstraps, the CAL short and the comparator were revised, and has not been repeated on the present cells, so its figures are not given here.

| Row | Limit | Extracted | Model | Status |
|---|---|---|---|---|
| SFDR of the held output, 245.1 MHz at -1 dBFS, fixed 32-chip pattern named below, 32 samples, every corner | at least 48 dB | 56.2 dB at ss_cold (56.2 to 70.0); 56.9 dB in the core's own sign-off | 58.5 dB at ss_cold, 60.8 dB at tt | met |
| SFDR at typical | at least 48 dB, stretch 56 dB | 66.7 dB | 60.8 dB | met |
| Held swing after calibration, typical | at least 0.8 V | 0.996 V | | met |
| Held swing after calibration, every corner | at least 0.8 V | 0.991 V at ss_cold | | met |
| Calibration, reset release to DONE | at most 8 periods | 7.23 at ss_cold | | met |
| Offset after trim, 8 mismatch samples a corner | at most 5 mV | 4.85 mV at ss_cold sample 3 | 0.56 mV at tt, 0.24 mV at ss_cold, no mismatch | met |
| Offset before trim, 8 mismatch samples a corner | reported | 0.74 to 18.10 mV | | reported |
| Dynamic range at 85 C, estimate from .noise | at least 58 dB | 58.03 dB at ff_hot | | met |
| OTA loop phase margin | at least 55 deg | 83.8 deg at tt | | met |
| Common-mode loop phase margin | at least 55 deg | 96.3 deg at ff_hot | | met |
| Output common mode 1 us after a 1 us supply ramp, startup bench: integrator and bias alone, ideal clocks and dump gate | at most 20 mV | 17.1 mV at ss_cold | | met |
| Power in operation, chip drivers included, typical | at most 8 mW | 4.50 mW | | met |
| Reconstructed four-tone SNDR, slow-corner parameters | at least 32 dB, stretch 38 dB | | 51.4 dB | met |
| Model SFDR against the transistors' at typical | within 3 dB | 66.65 dB | 60.77 dB, 5.9 dB apart | missed, listed |

Every SFDR row, the model's too, drives one fixed pattern, chips 0 to 31 = 01001111010011100100111011101110 with 1 for CHIP high, and sets the carrier for a held fundamental of -1 dBFS. The figure depends on the pattern.

The offset after trim meets the limit at every sample but misses the plan's design target of 3.5 mV at ss_cold sample 3; the other 23 samples are within 2.66 mV (note on the offset margin). The sfdr deck reads within 1 dB in the channel's and the core's sign-offs at tt and ss_cold and 1.7 dB apart at ff_hot; the two differ in the bench's input inverters, the schematic of the kit cell in the channel's and its extracted cell in the core's (README). The sfdr figure depends on the transient's largest step, 100 ps in the bench: at ss_cold copies of the deck read 52.2 dB with 500 ps and 61.0 dB with 50 ps, so the transistors' third harmonic there has not converged and the extracted column's SFDR lies below what a finer step reads (README). The model runs at tt and ss_cold only, the corners of its rows, and without mismatch, so its offset is the residual of a search on the nominal circuit.

Trim under the cases of the plan, on transistors with the core extracted (`make trim-cases CORNER=ff_hot` and `make trim-chips` at tt, ss_cold and ff_hot, commit 69207f7, 2026-12-21):

| Case | Offset after trim | Limit |
|---|---|---|
| Carriers at 245.1 and 5 MHz through reset and calibration, 2 samples at ff_hot | 0.54 and 1.03 mV | at most 5 mV |
| An 8 ns RST_N pulse at chip 18 of the search, 2 samples at ff_hot | 0.49 and 0.98 mV, DONE 6.39 periods after the pulse | at most 5 mV, 8 periods |
| RST_N released 0.25, 8, 15.75 and 24 ns after a DUMP edge, 2 samples at ff_hot | 0.64 and 0.99 mV at every phase, DONE 6.45 to 7.20 periods after the release | at most 5 mV, 8 periods |
| Steady chips after trim, 8 samples a corner | at most 2.51 mV at tt, 2.90 mV at ss_cold and 2.50 mV at ff_hot | at most 5 mV |
| The sfdr pattern at zero input after trim, 8 samples a corner | at most 2.61 mV at tt, 3.10 mV at ss_cold and 1.38 mV at ff_hot | at most 5 mV |

## Trim logic

The trim search is synthesisable SystemVerilog, checked in Icarus against the reference model of the search and taken through the kit's stock OpenROAD flow (`logic_rtl` and `logic_flow`, in the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21).

| Figure | Value | Limit |
|---|---|---|
| Self-checking testbench, 394 cases (offsets from -49.6 to +49.6 mV, comparator offsets and DAC bit errors, release of RST_N every 0.25 ns across a window, an 8 ns RST_N pulse at chip 18) | 0 failures | none |
| Outputs unknown after reset in Icarus | 0 | none |
| DONE after the release of RST_N | 6.13 to 7.12 periods | at most 8 |
| Violations after detailed routing | 0 | none |
| Worst setup slack, slow and fast corners, 5 % derate | 0.322 ns (DEC input, slow) | at least 0 |
| Worst hold slack | 0.181 ns (fast) | at least 0 |
| TRIM, CAL and DONE slack against 4 ns after READY | 3.10 ns (slow) | at least 0 |
| Routed netlist with the slow corner's SDF, DEC 0.8 ns ahead of READY | 0 failures in 43 cases | none |
| The same with DEC changing 0 to 0.3 ns after READY | every case fails | must fail |

## Channel model

The model in `digra/model.py` integrates each window on a grid of 32 points a chip. It carries each quad switch's on-resistance against its input, the quad's charge at every chip edge against the input level, the integrator's leak from the OTA's gain and its compression, the virtual-ground error with the input pair's compression, the tracking lag of the hold switch, the gain and pedestal of each bank and their hold skew, the one-window memory, the trim search on the model's own offset, and kT/C, resistor and OTA noise. Eight paths are chopped by their own 800-chip segments of one 11-bit LFSR (taps 11 and 9), four of them half a chip late, over 800 ns frames of 25 windows. Four carriers out of the 100 on the 5 MHz grid are recovered from the 200 held samples of a frame by L1 minimisation with `scipy.optimize.linprog`, and the SNDR pools 20 frames.

Its 43 parameters come from block runs on the extracted core at the corner, made by the `model` bench itself. Main parameters in the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21:

| Parameter | tt | ss_cold |
|---|---|---|
| Input resistor, each side | 3949 ohm | 4301 ohm |
| Cf, P side | 2.02 pF | 2.22 pF |
| Hold capacitance with its load | 1.19 pF | 1.20 pF |
| Integration time | 30.95 ns | 30.94 ns |
| Quad switch on-resistance (q1) | 29.6 ohm | 37.1 ohm |
| OTA DC gain in the loop | 642 | 593 |
| Effective gm for the virtual ground | 4.68 mS | 5.16 mS |
| One-window memory, full-scale windows | 1.35e-3 | 3.69e-3 |
| Bank A and bank B gain | 1.0088, 1.0069 | 1.0072, 1.0088 |
| Hold skew, bank B after bank A | 1.3 ps | -0.6 ps |
| Hold switch on-resistance | 65.3 ohm | 82.2 ohm |
| DAC step in the window of a code change | 1.82 mV | 1.28 mV |
| Resistor and OTA noise at the held output | 233 uV | 183 uV |
| Held gain, model and block run | 3.461, 3.498 | 2.951, 2.926 |

The third harmonic of the sfdr test (bin 15) from each nonlinearity alone and from all together, and the transistors' in the same CI run:

| Term | tt | ss_cold |
|---|---|---|
| Quad on-resistance | -147.8 dBc | -128.1 dBc |
| Quad charge per chip edge | -67.5 dBc at 135 deg | -59.0 dBc at 168 deg |
| OTA gain compression | -95.4 dBc | -92.8 dBc |
| Virtual ground with the pair's compression | -75.5 dBc at -164 deg | -77.5 dBc at -121 deg |
| Hold switch | -120.6 dBc | -110.1 dBc |
| All together | -65.4 dBc at 152 deg | -58.5 dBc at 175 deg |
| Transistors, core extracted | -66.7 dBc at 90 deg | -56.2 dBc at 139 deg |

The model's third harmonic lies within 1.3 dB of the extracted transistors' at tt and 2.3 dB at ss_cold, with phases 62 deg (tt) and 36 deg (ss_cold) apart, so the terms are not yet the same mix. Its SFDR at tt is set instead by the bank image at -60.8 dBc, against -69.2 dBc on the transistors: the bank block run reads bank gains 0.19 % apart at tt, which alone puts the image near -60 dBc, and why the banks differ more in the block run than in the channel is not yet isolated. The goal of 3 dB against the extracted transistors is therefore missed by 2.9 dB and listed.

The SNDR depends strongly on the offset that the trim leaves, because the held samples go to the recovery with it. The planted comparator fault, one of the 32 fingers of the preamplifier's input pair removed, leaves -1.53 mV after trim in the model and reads 27.7 dB at ss_cold (fault run of the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21). No recovery with the offset as an unknown has been tried.

SNDR against the number of carriers and single-carrier SNDR, slow-corner parameters (`make model-sweep`, run by hand on the ss_cold parameters that the `model` bench wrote in the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21):

| Carriers | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 63.3 | 50.6 | 52.4 | 51.4 | 50.7 | 48.2 | 47.1 | 45.4 |

| Single carrier (MHz) | 50 | 100 | 150 | 200 | 250 | 300 | 350 | 400 | 450 |
|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 59.6 | 53.6 | 50.5 | 54.7 | 54.6 | 68.7 | 70.0 | 62.9 | 62.2 |

## Plots

![Held-output spectrum of the sfdr test at tt, core extracted](plots/sfdr-spectrum.png)

The held-output spectrum of the sfdr test at tt with the core extracted (channel sign-off of the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21). The carrier falls in bin 5, the second harmonic in bin 10, the bank image in bin 11 and the third harmonic in bin 15.

![SFDR by corner](plots/sfdr-corners.png)

SFDR by corner in the channel's sign-off and in the core's own, both with the core extracted (the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21).

![Offset before and after trim](plots/offset-trim.png)

Offset before and after trim over the 8 mismatch samples of each corner (the CI run on a clean clone of commit 04670c0, started at 16:12 on 2026-12-21, trim bench).

![Reconstructed SNDR](plots/model-carriers.png)

Reconstructed SNDR of the model against the number of carriers, and with one carrier across the band, slow-corner parameters (model sweep above).

![Power by block](plots/power-blocks.png)

Power by block at tt (`make power-blocks` on the cells of commit 04670c0, 2026-12-21, core extracted). The integrator (OTA and CMFB) draws 2.65 mW of 4.50 mW, the four chopper bootstraps 0.98 mW (0.41 mW before the cell's revision), the clocking 0.46 mW and the bias 0.27 mW; the bank and dump bootstraps draw 0.07 and 0.04 mW and the DAC 0.01 mW. The reference current and the bench's input inverters draw 12 and 10 uW. Which part of the bootstrap cell draws the rise is not yet isolated.

![Core layout](core-layout.png)

The drawn core (7329 um2): the chopper quad in one common-centroid row (Q1 Q3 Q2 Q4 Q4 Q2 Q3 Q1) with a dummy at each end, bank B drawn as the mirror image of bank A with each bank's clear switch between its two track switches, the CAL short's bridge and anchors below the quad row with its resistors, and the four hold capacitors in a row along the bottom.

## Not met

Every unmet figure stands in `signoff/pending` with its best figure. In short:
- the offset after trim meets its 5 mV limit at every sample, but reads 4.85 mV at ss_cold sample 3 against the plan's design target of 3.5 mV;
- the chopper bootstrap takes 3.2 to 3.9 switch gate charges from the input at turn-on and reaches its gate level in up to 359 ps at ss_cold, against 1.5 and 150 ps, its turn-off order is not yet the plan's, and an input pin behind 50 ohm moves by up to 139 mV at a chip edge, against 30 mV;
- the chopper non-overlap reaches 54.9 ps at ss_cold, against 40 ps;
- the one-window memory and the summing-node difference miss the plan's targets, and the DAC's settling its block target;
- the model's SFDR sits 5.9 dB from the extracted transistors' at tt, against 3 dB.
