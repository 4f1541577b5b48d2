# Bootstrap input switch on a gate of its own

In the first cut the input switch XMIN shared GATE with the driven switch. At turn-off CLKB closed the bottom plate's pull-down while GATE, and so XMIN, was still high, and the input source fed VSS through XMIN and XMCB for about 50 ps. XMCT also turned on while XMIN conducted and recharged the top plate from the input. In the bootstrap bench the first cut takes 63 to 189 fC from the input at each turn-off, more than its switch's gate charge of 35 to 55 fC.

## The cell

XMIN now has its own gate, GIN, bootstrapped from the top plate through XMSI and pulled down through the cascode XMIC, XMID and XMIE. The bottom plate's pull-down XMCB has its own gate, PB.

| Node | At turn-on | At turn-off |
|---|---|---|
| CLKB | falls one stage after CLK | rises one stage after CLK |
| X (gates of XMSW, XMSI) | falls one stage after CLK, to VSS through XMXB, XMXA, XMXE | rises at once through XMXP |
| PB (XMCB, XMIE, XMXB) | falls three stages after CLK | rises only once MIDI is low (XMPM) |
| GIN | held low by XMIE until PB falls, then precharged to VDD - Vt through XMIP and XMIC | pulled down by XMID from CLKB |
| GATE | charged from the top plate from X's fall | pulled down by XMGD from CLKB |

At turn-on the bottom plate stays at VSS for three stages while GATE charges from the top plate, and XMCT holds the top plate at VDD until GATE passes VDD - Vt. PB then opens XMCB, releases GIN and the X stack, and the plate is lifted to VIN. XMXK keeps X on the bottom plate during the lift. No device with a fixed gate has its channel on X or the bottom plate while they follow the input. XMCB is open before XMIN conducts: in a copy of the cell with ammeters in XMIN and XMCB the two carry 0.1 fC or less together at turn-on (VIN 0.35 V at every corner and 0.7 V at ff_hot).

At turn-off GIN and GATE start down together one stage after CLK. XMCB closes only after MIDI has fallen, and the top plate recharges through XMCT once GATE is low.

## Bench

`benches/bootstrap.sp` drives the chopper bootstrap (size 4) with its 24/0.13 switch, 50 ohm source and 4 kohm rppd, and the bank bootstrap (size 2.25) with its 12/0.13 switch and 1 pF hold capacitor, at five input levels each. The read turn-on follows a 1 ns low phase, as between two chips. The charge per edge is the input source's charge net of the current into the switch's load, over a window from 0.2 ns before the edge to the next edge. The terminal pairs are those of every MOS device in the deck, cells included, read from the run's netlist.

Figures at VIN 0.05, 0.2, 0.35, 0.5 and 0.7 V, chopper bootstrap (signoff sim of the bootstrap bench at each corner, schematic, 2026-12-21):

| Corner | Charge at turn-on (fC) | Charge at turn-off (fC) | Switch gate charge (fC) | Rise to VIN + 0.9 VDD (ps) |
|---|---|---|---|---|
| tt | 56, 83, 108, 133, 164 | -4, 6, 16, 29, 50 | 41 to 47 | 187 to 242 |
| ss_cold | 53, 78, 103, 128, 160 | -10, -1, 8, 18, 38 | 35 to 41 | 273 to 359 |
| ff_hot | 60, 89, 116, 142, 174 | 3, 17, 30, 45, 68 | 48 to 54 | 148 to 190 |

The first cut in the same bench (hand run of the same deck on the first cut's cell, same date) took 38 to 162 fC at turn-on and 63 to 189 fC at turn-off, with a rise of 190 to 236 ps at ss_cold. The largest terminal pair is now 1.437 V (XMGC drain to source in the bank bootstrap, ss_cold, VIN 0.86 V, at turn-off), against 1.505 V for the first cut.

## Failures met on the way

- **X stack on the lift.** With X pulled to the bottom plate through XMXA and XMXB, both on with their gates at VDD, their channels followed the input, and so did their gate capacitance. The input saw 187 fF per volt on the chopper bootstrap at ss_cold (a 0.1 V step of the source in the on phase). The stack now pulls X to VSS and is opened by PB before the lift, and the keeper XMXK has its gate on GIN. That took the figure to 120 fF, of which 60 fF are the estimated plate and wire loads.
- **Floating node between two PMOS.** A MIDI pull-up of two series PMOS (gates CLKB and PB) left their common node floating in the off phase. The first turn-on after the operating point kicked it to -0.5 V, 1.58 V across the upper device. MIDI now has a single weak pull-up on PB.
- **Plate pull-down closing on a high GIN.** With PB a plain two-stage copy of CLKB, at ff_hot with VIN 0.7 V XMCB closed while GIN was still near 1 V, and 25 fC came from the input at turn-off. XMPM now holds PB low until MIDI has fallen.
- **Boost after a 1 ns low phase.** With 1 pF per size and a 1 ns low phase, the bank's GATE (size 2.25, VIN 0.3 to 0.72 V) never reached VIN + 0.9 VDD at ss_cold and ff_hot, with XMCT at 1.5 or 3 um per size. The capacitor is now 1.5 pF per size and XMCT 2 um per size.
- **Plate pull-down's gate pair.** Under the gate charge at turn-on the bottom plate dipped to -0.2 V at ff_hot while PB stood above VDD, 1.53 V from gate to drain of XMCB. XMCB went from 3 to 6 um per size.
- **Cascode at ss_cold.** At turn-off with VIN 0.86 V the cascode XMGC held 1.46 V while MID fell ahead of GATE. XMGC is now six times XMGD.

The bottom plate's estimate was recomputed from the kit's extraction coefficients for Metal5 (7.1 aF/um2 of area and 27.5 aF/um of edge) for the 1.5 pF plate, plus 2 fF of wire: 10 fF per size.

## Still open

- **Charge per edge.** The row allows 1.5 gate charges. The worst edge is the turn-on at VIN 0.7 V: 3.23 to 3.87 gate charges over the three corners, against 3.45 to 3.57 for the first cut. The turn-off is within 1.3 gate charges at every level and corner. At turn-on the lift takes the input's charge for everything that moves with it, 159 fF per volt beside the switch at ss_cold (52 fF of it the estimated plate and wire loads), and after the hold the bottom plate dips 0.2 to 0.3 V while GIN charges, which the input also pays. A hold that lasted until GATE had fully charged and a GIN precharge from the supply alone were tried: they cut the turn-on charge at VIN 0.35 V to 1.4 to 1.5 gate charges in a bench with a 2 ns low phase, but took the rise at ss_cold to 400 to 650 ps.
- **Rise.** The target is 150 ps at ss_cold. The cell takes 273 to 359 ps there (187 to 242 at tt, 148 to 190 at ff_hot), against 190 to 236 ps for the first cut, since the lift now waits three stages for PB. A PB on CLK alone, with the X stack released two stages later, gave 265 to 325 ps and more charge at turn-on (86 to 182 fC at ss_cold). A stronger PB inverter gave 356 ps. The remaining time is the lift itself: after PB has fallen, GIN and the plate take 115 to 190 ps at ss_cold to bring the plate within 50 mV of VIN.
- **Order at turn-off.** GIN falls alongside GATE rather than ahead of it, because XMSI, whose gate X only reaches VDD, still feeds GIN while the top plate is above VDD. At tt, VIN 0.35 V, XMCT turns on 82 ps after CLK, the quad switch is off at 94 ps, XMCB closes at 114 ps and GIN is within 0.3 V of the bottom plate only at 127 ps. In the copy with ammeters, XMIN and XMCB carry 10 to 12 fC together at turn-off at VIN 0.35 V (ss_cold and tt), 18 fC at ff_hot and 30 fC at ff_hot with VIN 0.7 V, against 66 to 75 fC in the first cut at VIN 0.35 V (peaks of 1.4 to 1.8 mA, the first cut's cell with the same ammeters). The charge the input gives at turn-off is small (the table above), but the plan's order is not yet met.
- **Power.** The four chopper bootstraps draw 0.98 mW at tt, against 0.41 mW for the first cut, and the channel 4.50 mW against 3.90 mW (power bench and `make power-blocks` at tt, core extracted, 2026-12-21). Which part of the cell draws it is not yet isolated.
