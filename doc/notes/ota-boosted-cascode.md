# Gain-boosted folding stage

The first-cut OTA gave about 5 mS of input-pair gm, 47.8 to 49.7 dB of gain and an output range of 0.33 to 0.75 V per side at ss_cold. Doubling the pair current alone halves every output resistance, so the gain would have fallen further, and the NMOS devices of the kit reach a gm/gds of only 20 to 30 at any length once their drain sits below 0.2 V.

We now boost the NMOS cascodes and drop the PMOS cascodes:
- The pair carries 0.63 mA per side (1.26 mA tail at ss_cold) at L 0.2, 13.1 mS at ss_cold.
- Each folding node is held at 0.13 VDD by a booster, a PMOS source follower into an NMOS pair with a PMOS mirror load. The sinks sit at the edge of saturation, and the output resistance comes from the booster.
- The output sources are single 960/2 devices at 0.16 mA, without a cascode, so the output reaches 0.83 V at 1.08 V.
- The CMFB controls the sinks, and the output sources take a fixed gate from the bias cell.
- The bias cell's replica is one sixteenth of an OTA half with its own booster, and its sinks are driven from its output node, so PBS is the sink gate that balances the OTA.

## Failures met on the way

All runs below are schematic, `signoff sim` on 2026-12-20, at ss_cold unless stated.

- A PMOS-input booster could not drive the cascode gate. Its output cannot rise above the folding node plus |Vth|, about 0.61 V, and the cascode gate needed 0.66 V. The pair ran in triode and the folding node sat 26 mV off its reference. A source follower now lifts the folding node into an NMOS pair.
- With no compensation the booster loop rang near 400 MHz. ota_loop read a phase margin of 49.3 deg at 0.30 V input common mode, and the transconductance fell 1.5 dB with 49 deg of lag at 400 MHz. A MIM capacitor on each booster output (now 1.8 pF) holds the booster well below the folding pole, and the margin is 84.6 deg.
- With the CMFB on the output sources, the startup bench left the common mode 452 mV low at ss_cold and 528 mV at ff_hot. The outputs stuck at 0.09 V after the rails released them. The sources' 3 pF gates, multiplied by their own gain through Cgd, swamped the 300 fF plates, and each refresh moved the control node by about 1 mV. The CMFB now drives the sinks, whose drains are held still by the boosters, and cm_loop reads 60 dB of loop gain.
- The output range trades against the sinks' headroom. With the folding nodes at 0.18 V the range at 3 dB from mid-rail gain was 0.276 to 0.804 V, and at 0.12 V it reached 0.247 to 0.832 V. The lower level lets more booster noise through the sinks' conductance, so the noise bench fell to 56.3 dB. The folding level is now 0.14 V, with the booster current tripled.

## Results

Schematic, `signoff sim` on 2026-12-20. Gain and margins are taken at 0.40 V input common mode, the range at the corner's own common mode (0.40 V at ss_cold, 0.35 V otherwise). The range is the set of per-side output levels over which the differential DC gain stays within 3 dB of its mid-rail peak.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pair gm at 0.30 / 0.40 V input (ota_loop) | 12.9 / 12.7 mS | 13.5 / 13.1 mS | 12.4 / 12.4 mS |
| DC gain in the loop (ota_loop) | 58.9 dB | 58.6 dB | 58.3 dB |
| output range per side (ota_loop) | 0.28 to 0.92 V | 0.246 to 0.833 V | 0.32 to 1.00 V |
| loop unity-gain frequency (ota_loop) | 289 MHz | 313 MHz | 271 MHz |
| folding pole, 45 deg of transconductance lag (ota_loop) | 1014 MHz | 1062 MHz | 954 MHz |
| folding pole over loop unity-gain frequency | 3.51 | 3.39 | 3.52 |
| differential phase margin (ota_loop) | 84.4 deg | 84.6 deg | 85.4 deg |
| common-mode phase margin (cm_loop) | 104.0 deg | 116.6 deg | 99.2 deg |
| common-mode error 1 us after the ramp (startup) | 7.0 mV | 17.6 mV | 7.6 mV |

The common-mode error at ss_cold is mostly static: in a transient both rails converge to about +17 mV, with a time constant near 0.25 us. The first cut read 13.6 mV there. The cause of the static part is not yet isolated. Larger Cs and Cc (450 fF), wider refresh switches on the sense plates and 0.5 pF more on the control node each moved it by 1 to 2 mV the wrong way.

The input offset of the OTA alone, closed around itself with the CMFB replaced by the servo, has a sigma of 1.02 mV at tt, 0.74 mV at ss_cold and 1.38 mV at ff_hot over 16 mismatch seeds (kit mismatch sections, hand-run deck).

## In the channel

The function testbench, with the first cut's chip-0 sequence (schematic, 2026-12-20), compares the two OTAs. Its drive is the one in the project at that date.

| Figure (function) | first cut, tt | boosted, tt | first cut, ss_cold | boosted, ss_cold |
|---|---|---|---|---|
| held_vppd | 0.860 V | 0.947 V | 0.736 V | 0.815 V |
| summing_peak_mv | 108.9 mV | 107.9 mV | | 142.9 mV |
| memory_mv | 20.5 mV | 64.1 mV | 41.1 mV | 125.0 mV |
| dump_residual_mv | | 1.8 mV | | 3.1 mV |

The power testbench reads 3.91 mW at tt against the first cut's 2.43 mW (the OTA and bias cell draw 2.47 mA there). The held swing rises by 10 %, as the halved summing-node error predicts. The summing-node peak does not fall, so it is set by the chip-0 transient rather than by the ramp. The one-window memory is three times the first cut's. In that sequence the new bank is cleared through the OTA outputs, and the boosted stage recovers from it more slowly. The cause is not yet isolated between the 0.16 mA output sources, which limit the positive slew, and the boosters' 1.8 pF, which slow their recovery after the dump. The revised sequence clears each bank with its own switch and takes this load off the OTA, so the memory must be measured again on it.

The memory was measured again on the revised sequence and is treated in the note on the one-window memory, which also gives the present figures of the OTA after its output sources went to L 1 and the dump equalizers were added.
