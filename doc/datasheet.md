# DIGRA datasheet

DIGRA is one channel of a random-demodulation front end for a spectrum-occupancy sensor, in IHP SG13G2 sg13_lv devices. The differential input is multiplied by a 1 GHz pseudo-random chip stream in a bootstrapped switch quad, integrated over a 32-chip window by an active-RC integrate-and-dump around a folded-cascode OTA, and held for a whole window in one of two bootstrapped banks, so a converter at 31.25 MS/s reads every sample. The spectrum is rebuilt off chip by L1 recovery. After each reset the channel trims its own offset with a 6-bit current DAC, a StrongARM comparator and a successive-approximation search.

The figures below name the run that made them and say whether they come from the schematic, from the extracted layout of the core or from the channel model. Every block but the core is simulated from its netlist in all of them.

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

Digital inputs are driven at full swing with edges of about 50 ps, as from a kit inverter. RST_N must stay low, with CHIP, BANK, DUMP and GATE running, for at least 1 us after the supply is in range, so that the OTA's common-mode loop has settled before the first decision.

## Window timing

A window is 32 chips, and chip 0 starts at the BANK edge, which is the hold instant of the window that has just ended.

| Chips | DUMP | GATE | Operation |
|---|---|---|---|
| 0 | high | low | The bank that tracked opens and holds. The other bank is cleared by its own switch while the integrator is dumped, and joins the outputs before the dump opens. During calibration the comparator is strobed 0.3 ns after the edge. |
| 1 to 15 | low | low | Integration. The tracking bank follows the OTA, and the holding bank is read by the converter. |
| 16 to 31 | low | high | Integration, with the DAC current in the summing nodes. |

Each held sample integrates 31 chips, since chip 0 is lost to the dump.

## Calibration

When RST_N falls the code is set to 100000, CAL rises and DONE falls. While CAL is high the quad is held open with its outputs shorted to the input common mode, the comparator is strobed every window, and the DAC subtracts half a step so that each comparison falls midway between two codes. The release of RST_N passes a flop on DUMP and one on GATE, so the search starts at chip 16 and decides one bit a window. DONE rises with the sixth decision, 6.13 to 7.12 sample periods after the release over the release times of the `logic_rtl` testbench, and 7.17 to 7.28 periods in the transistor function bench, and the first clean sample is the one after the window in which DONE rises. One code step is 1.86 mV at the held output at tt and 1.37 mV at ss_cold (`model` bench of the CI run of commit 0f2f538), and the range is about plus or minus 50 mV.

## Performance

The limits are the specification's. Three runs give the figures side by side:
- Schematic: every block from its netlist, the core without wire loads (`signoff sim signoff/digra.toml sfdr function power noise ota_loop cm_loop startup trim --schematic`, on the cells of commit 5341998, 2026-12-21).
- Extracted: the core from its layout, extracted with capacitance only, and the other blocks from their netlists, in the CI run of commit 0f2f538, started at 04:16 on 2026-12-21.
- Model: the `model` bench of the same CI run, which measures the model's parameters in block runs on the extracted core at the corner and then runs the model.

| Row | Limit | Schematic | Extracted | Model | Status |
|---|---|---|---|---|---|
| SFDR of the held output, 245.1 MHz at -1 dBFS, fixed 32-chip pattern, 32 samples, every corner | at least 48 dB | 58.1 dB at ss_cold (58.1 to 72.0) | 56.6 dB at ss_cold (56.6 to 65.3); 51.8 dB in the core's own sign-off | 55.2 dB at ss_cold, 71.4 dB at tt | met |
| SFDR at typical | at least 48 dB, stretch 56 dB | 72.0 dB | 65.3 dB | 71.4 dB | met |
| Held swing after calibration, typical | at least 0.8 V | 0.997 V | 0.995 V | | met |
| Held swing after calibration, every corner | at least 0.8 V | 0.994 V at ff_hot | 0.992 V at ff_hot | | met |
| Calibration, reset release to DONE | at most 8 periods | 7.28 at ss_cold | 7.28 at ss_cold | | met |
| Offset after trim, 8 mismatch samples a corner | at most 5 mV | 4.15 mV at ff_hot sample 3 | 5.37 mV at ff_hot sample 3 | 0.88 mV at tt, 0.44 mV at ss_cold, no mismatch | missed on the extracted core, listed |
| Offset before trim, 8 mismatch samples a corner | reported | 2.54 to 19.8 mV | 0.96 to 19.4 mV | | reported |
| Dynamic range at 85 C, estimate from .noise | at least 58 dB | 58.03 dB at ff_hot | 58.03 dB at ff_hot | | met |
| OTA loop phase margin | at least 55 deg | 83.8 deg at tt | 83.8 deg at tt | | met |
| Common-mode loop phase margin | at least 55 deg | 96.3 deg at ff_hot | 96.3 deg at ff_hot | | met |
| Output common mode 1 us after the supply ramp | at most 20 mV | 17.1 mV at ss_cold | 17.1 mV at ss_cold | | met |
| Power in operation, chip drivers included, typical | at most 8 mW | 3.90 mW | 3.90 mW | | met |
| Reconstructed four-tone SNDR, slow-corner parameters | at least 32 dB, stretch 38 dB | | | 50.5 dB | met |
| Model SFDR against the transistors' at typical | within 3 dB | | 65.35 dB | 71.37 dB, 6.0 dB apart | missed, listed |

The noise, loop and start-up benches read the same on the schematic and with the core extracted. The sfdr deck reads 5 dB lower in the core's own sign-off than in the channel's at ss_cold, because there the bench's input inverters are the kit's extracted cells (README). The model runs at tt and ss_cold only, the corners of its rows, and without mismatch, so its offset is the residual of a search on the nominal circuit.

## Trim logic

The trim search is synthesisable SystemVerilog, checked in Icarus against the reference model of the search and taken through the kit's stock OpenROAD flow (`logic_rtl` and `logic_flow`, in the CI run of commit 0f2f538, started at 04:16 on 2026-12-21).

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

Its 43 parameters come from block runs on the extracted core at the corner, made by the `model` bench itself. Main parameters in the CI run of commit 0f2f538, started at 04:16 on 2026-12-21:

| Parameter | tt | ss_cold |
|---|---|---|
| Input resistor, each side | 3949 ohm | 4301 ohm |
| Cf, P side | 2.03 pF | 2.22 pF |
| Hold capacitance with its load | 1.19 pF | 1.20 pF |
| Integration time | 30.92 ns | 30.90 ns |
| Quad switch on-resistance (q1) | 29.5 ohm | 37.1 ohm |
| OTA DC gain in the loop | 642 | 593 |
| Effective gm for the virtual ground | 5.03 mS | 5.35 mS |
| One-window memory, full-scale windows | 0.89e-3 | 2.38e-3 |
| Bank A and bank B gain | 1.0154, 1.0149 | 1.0074, 1.0104 |
| Hold skew, bank B after bank A | 6.7 ps | 7.9 ps |
| Hold switch on-resistance | 64.2 ohm | 80.6 ohm |
| DAC step at the held output | 1.86 mV | 1.37 mV |
| Resistor and OTA noise at the held output | 233 uV | 183 uV |
| Held gain, model and block run | 3.508, 3.526 | 2.965, 2.960 |

The third harmonic of the sfdr test (bin 15) from each nonlinearity alone and from all together:

| Term | tt | ss_cold |
|---|---|---|
| Quad on-resistance | -140.6 dBc | -127.9 dBc |
| Quad charge per chip edge | -77.3 dBc at 125 deg | -68.6 dBc at 157 deg |
| OTA gain compression | -95.5 dBc | -92.8 dBc |
| Virtual ground with the pair's compression | -77.3 dBc at -171 deg | -77.3 dBc at -136 deg |
| Hold switch | -119.8 dBc | -106.2 dBc |
| All together | -72.1 dBc at 159 deg | -66.6 dBc at 174 deg |
| Transistors, core extracted | -65.3 dBc at 110 deg | -56.6 dBc at 155 deg |
| Transistors, schematic | -72.5 dBc at 113 deg | -67.5 dBc at -154 deg |

The model's SFDR at tt lies 0.6 dB from the all-schematic transistors', and its third harmonic within 1 dB of theirs at both corners, but with phases 46 deg (tt) and 32 deg (ss_cold) apart, so the terms are not the same mix. The extracted core adds 7 dB (tt) and 11 dB (ss_cold) of third harmonic that the model's parameters do not carry. The quad's charge was measured on both cores and differs by about 1 dB, so it is not that term, and the source is not yet isolated. The goal of 3 dB against the extracted transistors is therefore missed by 3 dB and listed.

The SNDR depends strongly on the offset that the trim leaves, because the held samples go to the recovery with it. The planted comparator fault, whose pair is 12 % unbalanced, leaves 3.2 mV after trim and reads 17.9 dB at ss_cold (the same CI run). No recovery with the offset as an unknown has been tried.

SNDR against the number of carriers and single-carrier SNDR, slow-corner parameters (`make model-sweep`, run by hand on the ss_cold parameters that the `model` bench wrote in the CI run of commit 0f2f538, started at 04:16 on 2026-12-21, no failure):

| Carriers | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 76.4 | 56.8 | 53.0 | 50.5 | 47.6 | 44.8 | 43.2 | 42.3 |

| Single carrier (MHz) | 50 | 100 | 150 | 200 | 250 | 300 | 350 | 400 | 450 |
|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 70.3 | 64.8 | 61.9 | 68.3 | 62.6 | 69.2 | 71.2 | 65.2 | 71.6 |

## Plots

![Held-output spectrum of the sfdr test at tt, core extracted](plots/sfdr-spectrum.png)

The held-output spectrum of the sfdr test at tt with the core extracted (channel sign-off of the CI run of commit 0f2f538, started at 04:16 on 2026-12-21). The carrier falls in bin 5, the second harmonic in bin 10, the bank image in bin 11 and the third harmonic in bin 15.

![SFDR by corner](plots/sfdr-corners.png)

SFDR by corner in the channel's sign-off and in the core's own, both with the core extracted (CI run of commit 0f2f538, started at 04:16 on 2026-12-21).

![Offset before and after trim](plots/offset-trim.png)

Offset before and after trim over the 8 mismatch samples of each corner (CI run of commit 0f2f538, started at 04:16 on 2026-12-21, trim bench).

![Reconstructed SNDR](plots/model-carriers.png)

Reconstructed SNDR of the model against the number of carriers, and with one carrier across the band, slow-corner parameters (model sweep above).

![Power by block](plots/power-blocks.png)

Power by block at tt (`make power-blocks` on the cells of commit 5341998, 2026-12-21, core extracted). The integrator (OTA and CMFB) draws 2.66 mW of 3.90 mW, the clocking 0.48 mW, the chopper bootstraps 0.41 mW and the bias 0.27 mW. The reference current and the bench's input inverters draw 12 and 10 uW.

![Core layout](core-layout.png)

The drawn core (7205 um2): the chopper quad in one common-centroid row (Q1 Q3 Q2 Q4 Q4 Q2 Q3 Q1) with a dummy at each end, bank B drawn as the mirror image of bank A with each bank's clear switch between its two track switches, and the four hold capacitors in a row along the bottom.

## Not met

Every unmet figure stands in `signoff/pending` with its best figure. In short:
- the offset after trim reads 5.37 mV at ff_hot on mismatch sample 3 with the core extracted (4.15 mV on the schematic);
- the one-window memory and the summing-node difference miss the plan's targets;
- the comparator's offset sigma and decision time and the DAC's settling miss the plan's block targets;
- the model's SFDR sits 6.0 dB from the extracted transistors' at tt, against 3 dB;
- the chopper bootstrap's rise time, the bank bootstrap's stress and the chopper non-overlap were last measured on the first cut.
