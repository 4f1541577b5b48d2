# Drawn core

The core cell (chopper quad, CAL short, hold banks A and B with their clear switches) is drawn by `layout/core.py`, a gdstk script that places and wires every shape itself. `make gds` writes `build/gds/core.gds`, which `signoff/core.toml` names as the layout, and `make layout-png` renders `doc/core-layout.png` from it. The switch sizes sit in one table at the top of the script and must agree with `cells/core.spice`, which LVS checks. The chopper and clear switches are drawn in two halves, so their finger counts must stay even. A chopper half of an odd finger count ends on its X strip, so each half then gets an active area of its own. The bridge of the CAL short needs an odd finger count, so that it is its own mirror image with CP and CN exchanged, and the tracks over the switches follow the finger widths.

## Floor plan

The four 1 pF capacitors lie in a row along the bottom in the order CAP, CAN, CBN, CBP. Bank A is drawn once, left of the centre line, and bank B is its mirror image, so the two banks see exactly the same wiring to OUTP and OUTN and to their plates. Above the gap between a bank's two capacitors sit its track switch on the P side, the two halves of its clear switch, and its track switch on the N side. The two clear halves have gates of their own (GCAP and GCAN for bank A), because their bootstraps take their charge from opposite outputs. Each hold node goes down on Metal3 to a TopVia1 and a TopMetal1 strap onto its top plate. OUTP and OUTN run on two Metal4 buses of equal length under the switches. A grounded TopMetal1 strip runs between the two banks (see the note on the hold node capacitance).

The chopper row sits above the centre line with the CAL short below it:

- sixteen 6 um fingers in four active areas, ordered Q1 Q3 Q2 Q4 Q4 Q2 Q3 Q1 with two fingers each, so the centroid of every switch is the centre of the row
- each X strip lies between two fingers of one switch and each input strip is shared, so XP and XN have four inner strips each
- a two-finger dummy on VSS at each end, at the same spacing as the active areas
- the CAL short as one active area of CALD gates, its strips VCMI, then CP and CN alternating, then VCMI, so the end fingers are the anchors XMCP and XMCN and the rest is the bridge XMCS
- an rppd on each side of the CAL short, outside the dummies' ties, whose top heads take the X trunks and whose bottom heads take the CP and CN tracks

Four M2 tracks run over the bridge: VCMI, CP, CN and VCMI again, so CP and CN each have VCMI on one side and each other on the other. The CP track runs from its rppd to the far end of the bridge and the CN track likewise, so both have the same length. The rppd are drawn as the kit's PCell draws them, with EXTBlock, but with single contacts in place of contact bars.

Every M2 track over the row runs its full width, and grounded tracks separate the X tracks from each other and from the input tracks (see the note on the chopper wiring).

The substrate is one net, VSS: a p+ ring round the cell, a tie strip under the switches, a tie under the chopper row, the dummies and the capacitors' bottom plates. VDD has nothing to connect in the core, so it is an n-well guard ring with its own tap outside the substrate ring.

## Ports

Every port is labelled in the top cell on the metal named here.

| Ports | Metal | Where |
|---|---|---|
| INP, INN | Metal3 | trunks left and right of the chopper row, up to the top |
| XP, XN | Metal3 | trunks left and right of the chopper row, down to the top heads of the rppd of the CAL short |
| GQ1 to GQ4 | Metal2 | gate tracks above the chopper row |
| VCMI, CALD | Metal2 | on the CAL short |
| OUTP, OUTN | Metal4 | the two buses, at the centre line |
| HOLDAP, HOLDAN, HOLDBP, HOLDBN | Metal3 | down to the top plate straps |
| GAP, GAN, GCAP, GCAN, GBP, GBN, GCBP, GCBN | Metal2 | gate lines on the bank switches |
| VSS | Metal1 | substrate ring |
| VDD | Metal1 | n-well ring |

## Extracted figures

From `signoff run signoff/core.toml --only drc,lvs,pex` (Magic, capacitance only) on commit 3b5f86a, 2026-12-21. DRC finds no violation and LVS matches 21 devices and 26 ports.

| Figure | Value |
|---|---|
| Cell area (124.48 by 58.88 um) | 7329.4 um2 |
| Wiring capacitance of the cell (core.wiring_fF) | 190.3 fF |
| XP, XN (schematic estimate 15 fF) | 16.76 fF, 16.87 fF |
| CP, CN, behind the rppd of the CAL short | 10.81 fF, 10.80 fF |
| of which between CP and CN | 4.78 fF |
| of which to VCMI | 3.04 fF each |
| HOLDAP, HOLDAN (schematic estimate 8 fF) | 16.40 fF, 17.11 fF |
| of which to VSS | 6.41 fF, 6.99 fF |
| of which between the bank's two plates | 6.40 fF |
| of which to OUTP or OUTN on its own side | 2.75 fF, 2.65 fF |
| OUTP, OUTN | 17.83 fF, 16.49 fF |
| GQ1, GQ2, GQ3, GQ4 | 5.68, 5.80, 6.05, 6.07 fF |

Bank B's nodes carry the same figures as bank A's, coupling by coupling, to the 0.001 fF printed here. No capacitance joins a node of bank A to one of bank B. Bank A couples 0.008 fF to CP and 0.002 fF to CN, and bank B the same to CN and CP. The couplings of XP and XN to INP and INN are 4.40 to 4.41 fF, and the differential feedthrough is -0.002 fF. The junction areas and perimeters in `cells/core.spice` are those of the drawing, so the schematic and the extracted netlist agree on them. Magic gives each rppd body a node of its own, about 0.4 fF to VSS and 0.13 fF to each terminal, which the extraction leaves floating.

The hold nodes carry more than the schematic's estimate. Most of the extra is the clear switch's own alternating strips between the two plates, which acts on the differential signal like a slightly larger hold capacitor, and the track switch's strips between the plate and its output. The hold figures of the first drawing (18.87 and 19.48 fF, 8.58 fF between the plates) came from an earlier extraction. The bank drawing of commit 80c2efc, extracted on 2026-12-21, gives the figures above as well.

## Layout fault

`tests/faults/chopper_half_unmirrored.patch` reverses the gates of the right half of the chopper row but not its strips, so every switch there has XP and XN exchanged. The faults check of `signoff/core.toml` rebuilds the GDS in a copy with `make gds` and LVS fails on it.
