# Bootstrap rise time

The target is a chopper gate at VIN + 0.9 VDD within 150 ps of CLK at ss_cold. The first cell took 330 ps.

Three things set the rise. Four gate stages came before XMSW turned on. The bottom plate has to take Cb times VIN from the input node through XMIN, and XMIN only conducts once GATE is above VIN plus a threshold. Charge sharing with the switch gate and the parasitics on TOP left the settled boost at 0.925 VDD, so the last part of the rise was a slow tail.

We cut the stages to one (XMSW is now driven by a NAND of CLK and EN whose pull-down ends on the bottom plate), raised Cb to 0.75 pF per size, and shrank XMCT, XMIN and the estimated load on TOP. The rise is now 205 to 245 ps at ss_cold. A second input device gated by CLK, meant to lift the bottom plate early, made the rise slower because X then stayed near the bottom plate and was removed.

A second pass found XMSW drawn as one 20 um finger (size 4), which the sg13_lv_pmos model weakens by about 20 %. Splitting it into 5 um fingers, raising Cb to 1 pF per size and widening XMIN took the rise at ss_cold (size 4) to 170, 190 and 213 ps for VIN of 0.1, 0.35 and 0.7 V. XMXG was removed, since XMXA alone holds X near the bottom plate, and that also made the rise faster. The remaining time is one stage to X, the charge of the switch gate through XMSW, and the bottom plate reaching VIN through XMIN, which only conducts once GATE is a threshold above VIN. The cell still misses 150 ps by 20 to 60 ps.

## With the input switch on a gate of its own

The revision that gave XMIN its own gate, GIN (note on the bootstrap input gate), holds the bottom plate at VSS for three stages before the lift, and the rise at ss_cold went to 273 to 359 ps (bootstrap bench, schematic, VIN 0.05 to 0.7 V, 2026-12-21). A second pass on that cell, made on a branch and not merged, drove PB from a static NOR of CLKD and MIDI (28 devices), widened XMIN from 3 to 4 um per size and narrowed the GATE pull-down (XMGC 7.5, XMGD 1.25 um per size). Its bootstrap bench at the three corners (schematic, 2026-12-21) read:

| Corner | Rise, VIN 0.05 to 0.7 V (ps) | Worst charge ratio | Turn-off charge at VIN 0.7 V (fC) | Largest terminal pair (V) |
|---|---|---|---|---|
| tt | 177 to 227 (cell merged: 187 to 242) | 3.34 (3.48) | 61 (50) | 1.411 (1.404) |
| ss_cold | 261 to 339 (273 to 359) | 3.76 (3.87) | 48 (37) | 1.442 (1.437) |
| ff_hot | 138 to 176 (148 to 190) | 3.06 (3.23) | 79 (68) | 1.446 (1.426) |

It gained 5 % of rise and 3 % of turn-on charge, took more charge at turn-off and left 4 mV to the 1.45 V limit at ff_hot, so it was not merged. The rise still misses 150 ps at ss_cold by 110 to 190 ps.
