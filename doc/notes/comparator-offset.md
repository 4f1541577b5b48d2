# Comparator offset and decision time

The first cut's comparator was never simulated over mismatch. Its block bench (bisection of the threshold at the bank, both banks, 8 samples) gave a sigma of 1.55 mV at tt and 2.37 mV at ff_hot, against the plan's 0.55 mV, and a 10 uV decision took 3.94 ns at ss_cold (nominal), against 3 ns. In the channel the search stops on the comparator's threshold, so this was the largest offset term (see the note on offset terms after trim).

## Where the offset comes from

We found each device's weight by a 10 mV source in series with its gate and a bisection of the shifted threshold (nominal, tt and ff_hot, schematic, 2026-12-20). The weight times the device's threshold sigma from the kit, times the square root of 2 for the pair of devices, gives its share.

| Device | Size | Weight tt | Weight ff_hot | Share tt | Share ff_hot |
|---|---|---|---|---|---|
| input pair | 32/1 | 1 | 1 | 0.55 mV | 0.55 mV |
| latch NMOS | 2/0.3 | 0.128 | 0.269 | 0.91 mV | 1.91 mV |
| latch PMOS | 4/0.3 | 0.143 | 0.193 | 0.41 mV | 0.55 mV |
| mux NMOS | 12/0.3 | 0.065 | 0.062 | 0.19 mV | 0.18 mV |
| reset switches | 0.5/0.13 | 0.003 | | 0.06 mV | |

The kit also draws a length mismatch of 2 nm per device, whatever its width. For the pair at L 1 um this is a 0.2 % current mismatch per device, which reaches the input as 0.4 mV at tt and about 0.6 mV at ff_hot.

The weights grow at ff_hot because the pair runs with its gates at VDD/2 = 0.66 V against a threshold of 0.27 V, so its gm/ID is near 5, while at ss_cold (0.54 V against 0.43 V) it is near 15. The pair's gain before the latch engages falls with gm/ID, and every latch term rises with it. At ss_cold the same pair is barely on, which sets the decision time.

The mux weight comes from the strobe. The tail switch charged the pair's sources from VSS at each strobe, which kicked 60 mV of common mode onto the inputs and sent it back through the mux switches, whose resistance mismatch turned part of it into a differential input. The same tail started each decision of the bisection at VSS (the operating point sees no other path), while in a sequence of decisions it was still high. With the first cut the block bench therefore read up to two wrong 10 uV decisions a sample after a 0.4 V decision the other way. Those runs used 12 ns windows. The bench now uses the channel's 32 ns window, because at ss_cold the short tracking left 0.1 mV of the 0.4 V step on the bank.

## Attempts

All runs are the comparator block bench with 8 mismatch samples (schematic, 2026-12-20), unless a figure says nominal. Nominal decision times come from a single 10 uV decision after the operating point.

1. Tail on CSH instead of the strobe, so the pair conducts whenever a bank is selected and the strobe only releases the reset switches. Pair 64/1, latch PMOS 8/0.3, latch NMOS 4/0.6, reset switches of xn and xp 2/0.13. The mux weight fell from 0.065 to 0.005 and the wrong decisions went away. Sigma 0.93 mV at tt, 1.67 mV at ff_hot and 0.49 mV at ss_cold, decision 3.38 to 3.45 ns at ss_cold.
2. Longer devices on the same topology. A pair of 64/2 decided in 4.45 ns at ss_cold (nominal), and with 8/0.5 latches in 5.48 ns. This rules out the pair length that the length mismatch at ff_hot would need.
3. Speed first: pair 96/1, latch NMOS 8/0.3, a 16 um tail, 1 um reset switches on xn and xp and the SR latch and DEC stages at twice the minimum. The decision took 2.67 to 2.73 ns at ss_cold with a sigma of 0.50 mV there, but the sigma at ff_hot rose to 2.96 mV. At ff_hot the pair's current (about 0.5 mA a side) flows through the reset switches while STB is low, and the 1 um switches then weigh 0.105 against the input. With 4 um switches their weight fell to 0.044, but the latch NMOS weight rose from 0.319 to 0.489, and latch NMOS of 4.8 um2 (16/0.3 or 12/0.4) decided in 3.02 and 3.03 ns (nominal).
4. A preamplifier ahead of the StrongARM, powered only while a bank is selected. This is the cell now, described below.

Until attempt 4 the cell held attempt 1 with two parts of attempt 3 that do not touch the offset: the SR latch and DEC stages at twice the minimum, and the tail gate on CSH, which turns the pair off while CAL is low. During calibration that pair drew about 0.3 mA at tt and 0.7 mA at ff_hot.

From that cell, the last 0.4 ns at ss_cold costs offset at ff_hot. Nominal decisions at ss_cold and weights at ff_hot (latch NMOS, latch PMOS, reset switch of xn), with the share of the three together:

| Change from attempt 1 | Decision, ss_cold | Weights, ff_hot | Share, ff_hot |
|---|---|---|---|
| none | 3.38 ns | 0.207, 0.290, 0.029 | 1.00 mV |
| 16 um tail, latch PMOS 6/0.3 | 2.99 ns | 0.207, 0.346, 0.040 | 1.18 mV |
| 16 um tail, latch NMOS 6/0.45 | 3.03 ns | 0.363, 0.310, 0.040 | 1.44 mV |
| both latches as above | 2.92 ns | 0.331, 0.315, 0.041 | 1.40 mV |

We kept the slower cell then, because the offset row of the specification binds and the decision time is a share of the trim timing budget, whose margin to GATE is printed by the trim bench.

| Attempt 1, 8 samples | tt | ss_cold | ff_hot | First cut |
|---|---|---|---|---|
| offset sigma | 0.96 mV | 0.50 mV | 1.72 mV | 1.55 mV (tt), 2.37 mV (ff_hot) |
| decision for 10 uV after 0.4 V the other way | 1.71 to 1.74 ns | 3.32 to 3.40 ns | 1.26 to 1.29 ns | 3.94 ns at ss_cold (nominal) |
| wrong decisions of 10 uV | 0 | 0 | 0 | up to 2 a sample |
| DEC ahead of READY | 1.16 ns | 1.82 ns | 0.86 ns | 0.84 ns (ff_hot) |


## The preamplifier

Attempts 1 to 3 show that a StrongARM alone with its gates at VDD/2 cannot hold both targets. At ff_hot the pair runs near gm/ID 5, so every latch term reaches the input divided by 3 to 5, and at ss_cold the same pair is barely on. The plan allows a preamplifier powered while CAL is high, or a capacitive level shift in the mux. We took the preamplifier. A level shift keeps the pair's gate area on the bank and would need coupling capacitors several times that gate's 1 pF to keep the signal, and it needs a reset phase, while from chip 16 the comparator already sits on a bank that is integrating.

The cell is a bank mux, a PMOS pair behind cascodes on rppd loads to VSS, and the PMOS StrongARM, SR latch and READY delay of attempt 1. CSH low (a bank selected, which happens only with CAL high) turns on a constant-gm bias core. Its current is set by an rppd in the source of a 4:1 PMOS pair, so the preamplifier's gm against the rppd loads, its gain, holds over the corners. The tail current therefore rises with temperature and falling resistance, from 49 uA at ss_cold to 152 uA at ff_hot. It does not follow VDD minus the input level as the first cut's did, and the pair stays at gm/ID 14 or more. The loads set the output level V_R, which feeds the StrongARM pair's gates and keeps its overdrive near 0.3 V at every corner. The tail, the cascode bias and the latch tail each have their own mirror from the core (note on the comparator bias and latch tail memory). Clamps and bleed resistors keep the preamplifier out of deep saturation on a 0.4 V input (note on the comparator preamplifier recovery from 0.4 V).

Operating point, nominal, schematic (ngspice on the cell of commit 1014e14, 2026-12-21):

| | ss_cold | tt | ff_hot |
|---|---|---|---|
| bias core current | 8.3 uA | 14 uA | 20 uA |
| preamplifier current a side | 22 uA | 47 uA | 74 uA |
| pair gm/ID | 27.5 | 18.4 | 14.1 |
| output level V_R | 0.27 V | 0.49 V | 0.69 V |
| gain to the StrongARM | 6.4 | 8.3 | 8.2 |
| voltage across the tail | 79 mV | 168 mV | 265 mV |
| comparator supply current, a bank selected | 0.29 mA | 0.42 mA | 0.56 mA |
| comparator supply current, CSH high | 54 nA | 78 nA | 0.78 uA |

The tail runs 79 mV from VDD at ss_cold, where the pair's gates sit at 0.54 V, and is a 64/0.3 device at gm/ID 18 there. A pair of L 2 would need about 20 mV more of that headroom.

### Where the offset comes from now

Weights by the same method as above (10 mV in series with a gate, or 20 nm added to a length, bisection of the shifted threshold, nominal, schematic, cell of commit 1014e14, 2026-12-21). Each share is the weight times the kit's sigma of threshold (2.2 mV um for PMOS, 3.9 for NMOS) or of length (2 nm), for the pair of devices.

| Device | Size | Threshold weight, ss_cold | ff_hot | Share, ss_cold | ff_hot |
|---|---|---|---|---|---|
| preamplifier pair | 192/1 | 1.00 | 1.00 | 0.24 mV | 0.28 mV |
| cascodes | 24/0.3 | 0.019 | 0.025 | 0.02 mV | 0.02 mV |
| StrongARM pair | 12/0.75 | 0.156 | 0.123 | 0.18 mV | 0.14 mV |
| latch PMOS | 4/0.4 | 0.079 | 0.021 | 0.21 mV | 0.15 mV |
| latch NMOS | 6/0.5 | 0.050 | 0.070 | 0.16 mV | 0.23 mV |
| reset switches of xn, xp | 1/0.13 | 0.005 | 0.002 | 0.08 mV | 0.03 mV |
| output clamps, mux | | under 0.006 | | under 0.01 mV | |
| all of the above | | | | 0.41 mV | 0.42 mV |

The rppd loads add 0.07 mV at ss_cold and 0.13 mV at ff_hot. The preamplifier pair's length draw is 0.07 mV at ss_cold and 0.16 mV at ff_hot, where its gm/ID is lowest. The latch devices at L 0.4 and 6/0.5 came from a trade with the decision time at ss_cold (nominal 2.24 ns with latch PMOS 4/0.3, NMOS 4/0.5 and 12 core units in the latch tail, 2.48 ns as now). Their weights rose more than their sigmas fell, so that trade did not pay. The MOS estimate of 0.41 to 0.44 mV with the loads is the margin we expect, and the 8-sample sigma reads higher because sample 7 lands near 1 mV at every corner.

### Steps on the way

All on working copies of the cell, schematic, 2026-12-21. The comparator bench runs are `signoff sim signoff/digra.toml comparator --corner CORNER --samples 8 -j 2`.

| Step | Result | Cause |
|---|---|---|
| pair 144/1, loads on its drains, switched latch tail | two wrong decisions at ss_cold (nominal) | input and output settled with 1.2 and 0.9 ns |
| three times the mux width, cascodes, bleed resistors | ff_hot: sigma 0.64 mV, a wrong decision in every sample; ss_cold: two runs stopped with a time step too small, a wrong decision in five of the other six | the bias line kicked by the tail, the floating latch tail |
| own diode for the tail, a small bias core | ss_cold: sigma 0.43 mV, 4 samples with a wrong decision | the floating latch tail |
| latch tail reset to VSS | ss_cold: sigma 0.43 mV, no wrong decision, 2.48 ns | the switched tail took charge from the preamplifier at each strobe, gain 6 instead of 8.7 at ff_hot |
| latch tail on while a bank is selected | sigma 0.43, 0.34 and 0.37 mV (ss_cold, tt, ff_hot); ff_hot: 6 samples with a wrong decision | the pair in triode at ff_hot, output level 8.6 mV high at the strobe |
| output clamps | every row met | |
| CSH through an RC filter (the cell now) | every row met | |

### Results

`signoff sim signoff/digra.toml comparator --corner CORNER --samples 8 -j 2`, commit 1014e14, schematic, 2026-12-21:

| Cell now, 8 samples | tt | ss_cold | ff_hot | Attempt 1 |
|---|---|---|---|---|
| offset sigma | 0.46 mV | 0.52 mV | 0.53 mV | 0.96, 0.50, 1.72 mV |
| decision for 10 uV after 0.4 V the other way | 1.80 to 1.96 ns | 2.52 to 2.68 ns | 1.68 to 2.04 ns | 3.32 to 3.40 ns at ss_cold |
| wrong decisions of 10 uV | 0 | 0 | 0 | 0 |
| DEC ahead of READY | 1.20 ns | 1.83 ns | 0.90 ns | 0.86 ns (ff_hot) |

The READY resistor is 20 um long instead of 18, which moved the least lead at ff_hot from 0.83 to 0.90 ns.

In the channel (same commit, core extracted, 2026-12-21): the function bench holds 0.990 V after 7.19 periods of calibration at tt and 0.995 V after 7.23 at ss_cold. The trim bench at ss_cold (mismatch samples 1 and 2) reads 1.05 and 1.48 mV after trim, a trim code settled 7.78 ns or more ahead of GATE (5.20 ns or more in the last CI run, with attempt 1), and DEC 1.85 ns or more ahead of READY. The model bench at ss_cold reads a reconstructed SNDR of 51.8 dB.

## Status

Every comparator row of the plan is met at the three corners, but the offset sigma is within 5 % of its target at ss_cold and ff_hot. Any change of the cell redraws the samples (note on offset terms after trim), so the sigma should be brought down before the cell changes again. The cheapest terms are the latch devices, whose shares at 4/0.3 and 4/0.5 were lower, and the preamplifier pair's length draw at ff_hot, which a longer pair would cut if its tail can be kept out of triode at ss_cold.
