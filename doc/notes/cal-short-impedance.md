# CAL short impedance

The OTA's input offset drives a current through the two 4 kohm input resistors into whatever XP and XN see, so XP-XN is that current times the impedance of the X nodes. In operation each X node sees one quad switch, its gate bootstrapped, in series with the 50 ohm source. In calibration the quad is open and the X nodes sit on the CAL short. A short of another impedance leaves another XP-XN, and the trim removes a term that is not there in operation.

The first short was a 2/0.13 NMOS from each X node to VCMI with its gate on CALD. The cal_path bench, run on the core of commit 80c2efc (schematic, 2026-12-21), measured it against the operating path:

| Corner | Short, 0.30 to 0.40 V | Operating path | Worst error |
|---|---|---|---|
| tt | 646 to 971 ohm | 78.8 to 79.9 ohm | 1122 % |
| ss_cold | 1409 to 3965 ohm | 84.9 to 86.7 ohm | 4495 % |
| ff_hot | 482 to 593 ohm | 78.6 to 79.4 ohm | 650 % |

The operating path changes by only 10 % over the corners and the input common mode, because the 50 ohm source is most of it and the quad switch sees VIN + 0.93 VDD on its gate at any level. A plain NMOS with its gate at VDD sees VDD - VCMI instead, which at ss_cold and 0.40 V leaves little overdrive.

## Design

Each X node goes through an rppd (XRCP, XRCN, 6/0.62, 38.5 ohm at tt) to a node of its own, CP or CN, and one NMOS bridge (XMCS, 33/0.45 in 11 fingers) joins CP to CN. A differential current sees VCMI as ground, so each node sees its rppd plus half the bridge. One finger of the bridge's width at each end ties CP and CN to VCMI (XMCP, XMCN), which holds the common mode of the X nodes at VCMI as the first short did.

- A bridge serves both nodes with one channel. For the same impedance per node, two switches to VCMI need twice its width and load each node with twice its junction and overlap capacitance.
- At L 0.13 the threshold is higher than at longer L. A bridge of 33 um then gives 13.5 ohm per side at ff_hot and 0.30 V and 91 ohm at ss_cold and 0.40 V. At L 0.45 the same width gives 32.6 and 56.8 ohm, less at ss_cold despite the longer channel, and a ratio of 1.7 in place of 6.8.
- The rppd carries the rest of the path. Its body follows the corners as the rppd sheet does (9 % up at ss_cold and 9 % down at ff_hot with temperature), and its heads (11.7 ohm at tt) follow temperature only.

We sized the path from DC operating points of the bridge and the rppd at the three corners and input common modes of 0.30, 0.35 and 0.40 V, with VCMI held ideal, the rppd length free and the operating path taken from the bench:

| Short | Switch per side, ff_hot 0.30 V, tt 0.35 V, ss_cold 0.40 V | Worst error with the best rppd |
|---|---|---|
| two switches to VCMI, 66 um each at L 0.13 | 14.2, 22.3, 95.1 ohm | 47 % |
| bridge, 33 um at L 0.13 | 13.5, 21.4, 91.0 ohm | 46 % |
| bridge, 80 um at L 0.13 | 5.7, 8.9, 38.0 ohm | 21 % |
| bridge, 120 um at L 0.13 | 3.8, 6.1, 25.8 ohm | 16 % |
| bridge, 33 um at L 0.30 | 23.3, 27.0, 51.0 ohm | 17 % |
| two switches to VCMI, 66 um each at L 0.45 | 34.1, 37.5, 59.4 ohm | 14 % |
| bridge, 27 um at L 0.45 | 39.5, 43.4, 68.8 ohm | 16 % |
| bridge, 33 um at L 0.45 (chosen) | 32.6, 35.8, 56.8 ohm | 14 % |
| bridge, 39 um at L 0.45 | 27.8, 30.5, 48.4 ohm | 12 % |

Each 6 um of bridge width costs about 3.6 fF on each side and takes about 2 % off the worst error. We stopped at 33 um, where the two ends of the range (ss_cold at 0.40 V above the path, ff_hot at 0.30 V below it) stand at 14 % with 6 % of margin.

## Results

cal_path bench, extracted core, commit 8b20b33, 2026-12-21 (`signoff sim signoff/digra.toml cal_path --corner CORNER`). XP in phase P, calibration against operation. XN and phase M read within 0.5 % of these.

| Corner | 0.30 V | 0.35 V | 0.40 V | Worst error |
|---|---|---|---|---|
| tt | 70.9 / 78.8 ohm | 74.3 / 79.2 ohm | 78.8 / 79.6 ohm | 10.5 % |
| ss_cold | 78.7 / 85.0 ohm | 86.5 / 85.7 ohm | 98.4 / 86.4 ohm | 13.9 % |
| ff_hot | 68.1 / 78.6 ohm | 70.3 / 78.8 ohm | 72.8 / 79.0 ohm | 13.8 % |

The bench takes 19 to 25 CPU seconds a corner.

The short costs capacitance. With the quad open and the short off, an AC probe on the extracted core at tt reads 50.3 fF on XP with the first short and 83.7 fF now: the bridge's junctions and overlaps, the rppd, and 10.8 fF of wiring on CP and CN, of which 4.8 fF lies between them. The two sides are equal to 0.01 fF in the extraction. During a chopper non-overlap the X node then holds the opening switch's charge with a time constant of about 330 ps against 200 ps, so less of that charge passes R. CALD carries 59 fF with the short off and 215 fF with it on, against 5 and 6 fF before. In the trim bench at ff_hot CALD still falls from 90 % to 10 % in 0.21 ns.

## When CAL falls

The bridge's channel charge is common mode, and it leaves through the quad, which starts chopping as CALD falls (first chopper gate at VDD/2 at 232.29 ns, CALD at 232.32 ns in the trim bench at ff_hot, sample 3). Only the mismatch of the two halves is differential. We measured it in the cal_path deck at ff_hot, mismatch samples 1 and 2, with phase P turned on 1.5 ns before CAL falls, so that the short opens alone: XP-XN moves by 0.05 mV at most and its integral is 22 mV ps at most, which would move the integrator's differential output by 3 uV. The window in which DONE rises is not read, and the next dump clears it.

The anchors, and the share of the bridge's charge that leaves through them, lower VCMI by about 11 mV in that deck (2 mV with the first short). VCMI recovers through the bias cell's 100 kohm halves over about 100 ns. In ff_hot sample 3 of the trim bench it stood at 0.342 V before CAL fell, 0.332 V just after, and 0.337 and 0.339 V on average in the two clean windows, so the bias replica runs a little low there. Anchors of 0.5 um in place of 3 um (the same draw, extracted netlist edited by hand) kept VCMI at 0.344 V in those windows and moved every offset after trim by 0.012 mV or less, so the end fingers stay.

## In the channel

All on the extracted core, commit 3b5f86a, 2026-12-21.

- function at tt (`signoff sim signoff/digra.toml function --corner tt`): held swing 0.995 V, calibration 7.19 periods, held gain 3.52, one-window memory 0.93 mV, as before.
- sfdr in the core's own configuration at tt (`signoff sim signoff/core.toml sfdr --corner tt`): 71.1 dB against 71.4 dB, third harmonic -71.1 dBc, 665 CPU seconds.
- trim at ff_hot, 8 mismatch samples (`signoff sim signoff/digra.toml trim --corner ff_hot --samples 8 -j 1`):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset after trim | 2.25 mV | 2.86 mV | 2.31 mV | 5.01 mV | 2.74 mV | 1.37 mV | 0.48 mV | 3.31 mV |
| offset before trim | 15.66 mV | 11.85 mV | 18.14 mV | 11.71 mV | 8.68 mV | 16.18 mV | 7.68 mV | 14.05 mV |
| comparator threshold from the search | 1.62 mV | 1.80 mV | -2.86 mV | 3.44 mV | 0.72 mV | 0.35 mV | -1.07 mV | 1.54 mV |

The core's new devices redraw every later mismatch sample, so these samples are not those of earlier runs. Sample 4 misses the 5 mV limit with a comparator threshold of 3.44 mV.

We reran samples 3 and 4 by hand (the run folder's deck, t_stop 415 ns so that windows 10 and 11 run with steady chips, XP, XN, VCMI and CALD saved) and averaged XP-XN over each window:

| Window | Sample 3 | Sample 4 |
|---|---|---|
| 6, the last whole calibration window | +16.2 uV | -0.2 uV |
| 7, up to DONE | +5.8 uV | -5.2 uV |
| 8 and 9, LFSR chips at zero input | -15.7, -25.3 uV | -7.0, -27.5 uV |
| 10 and 11, steady chips | +17.0, +17.5 uV | -0.2, +0.1 uV |
| offsets after trim, LFSR chips | -2.31, -1.46 mV | 3.89, 5.01 mV |
| offsets after trim, steady chips | -1.34, -1.26 mV | 4.67, 5.23 mV |

XP-XN in the last whole calibration window lies within 1.3 uV of steady-chip operation in both samples, against the 0.1 mV aimed at. The LFSR windows read up to 0.04 mV lower, a term that comes with the chip edges and not with the impedance of the short. Sample 4 reads 5 mV with steady chips too, so its miss is a term that does not pass through the X nodes.
