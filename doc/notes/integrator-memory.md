# One-window memory of the integrator

The function testbench reads the memory as the difference between a +FS window after a -FS window and one after a +FS window, both driven 25 % beyond full scale. With the boosted OTA and the chip-0 sequence in which the summing nodes are released last, it read 38.3 mV at tt, 122.7 mV at ss_cold and 18.3 mV at ff_hot (function, schematic, 2026-12-20), against 0.4 mV. A zero window after +FS held 17 to 19 mV at tt.

## What the waveforms show

We saved the folding nodes, the booster outputs GCN and GCP, CMC and both dump gates in a copy of the function deck (schematic, 2026-12-20) and compared the window after +FS with the window after -FS:

- When the output dump closes, the Cf discharge current crosses the summing-node switch XMD1. Its drop is the step that the OTA inputs see: 88 mV at tt and 170 mV at ss_cold, where DMP, which swings 0 to VDD, gives XMD1 little overdrive at the summing-node level.
- The step steers the whole tail. On the side that receives it the sink cannot take 1.26 mA, the cascode cuts off and the folding node rises. The folding nodes move 270 mV (tt) and 600 mV (ss_cold) apart, and their common mode rises from 0.17 V (tt) and 0.14 V (ss_cold) to about 0.5 V, because the output common-mode dip of the dump also pulls CMC down through the CMFB plates.
- The boosters follow on their 1.8 pF and return with a time constant near 4 ns, so the folding stage is still off its balance well into the next window, and the summing nodes stand 10 to 20 mV apart in chips 4 to 31. That is what summing_ramp_mv measured (22 mV at tt), not the 2I/gm of the ramp, which is 4.9 mV.
- At ss_cold the folding nodes still stood 530 mV apart when the output dump opened, and the OTA drove the outputs 9 to 11 mV apart before the summing nodes were released, which is the 11.4 mV dump residual.

The booster state also differs between a full-scale window and a zero window by about 40 mV differentially at GCN and GCP, so even a dump without the step would leave the boosters to settle inside the next window.

## Attempts

The first three rows were judged on a hand-run copy of the function deck, 290 ns long: trim code fixed at 32 with CAL low, windows +FS, +FS, +FS, 0, -FS, +FS, 0 at the drive that the function testbench had measured at that corner, chips steady except through the -FS window. On the original OTA it read 126.7 mV at ss_cold against the testbench's 122.7 mV. All runs are schematic, 2026-12-20.

| # | Change | Memory tt | Memory ss_cold | Other figures | Kept |
|---|---|---|---|---|---|
| 1 | No boosters. Cascode gates at NBC, which the replica's booster servos so that the replica's folding node sits at the reference. Currents unchanged. | 23.0 mV | 106.8 mV | DC gain 45.9 dB at ss_cold (ota_loop) | no |
| 2 | As 1 with the sinks at 1.2 mA, close to the tail, and 0.56 mA sources at L 1, so a steered tail no longer cuts a cascode off | 5.0 mV | 95.3 mV | DC gain 39.0 dB and range 0.33 to 0.75 V at ss_cold; the 170 mV step still steers more than the sinks take, and the dump residual at ss_cold grew to 45 mV | no |
| 3 | Output sources at L 1 (see the note on the length of the output sources), summing-node switch XMD1 from 40 to 120 um, dummies to 60 um | 21.0 mV | 45.1 mV | dump residual 0.02 mV at ss_cold | step to 4 |
| 4 | As 3 with XMD1 240 um and 120 um dummies, which holds the step near 70 mV at ss_cold (function testbench) | 16.9 mV | 31.0 mV | 11.0 mV at ff_hot; summing_ramp 19.0, 18.1 and 16.9 mV | yes |

The L 1 sources alone left 118.8 mV at ss_cold on the short deck. A booster capacitor of 0.9 pF on top of row 4 kept 83 deg of phase margin but read 16.3 and 35.2 mV on the short deck, with summing-node errors of 27 mV, so it was dropped.

Without boosters the folding stage recovers in about a nanosecond, but the memory hardly falls at ss_cold, because the step steers more current than any sink that the noise and the output range allow. The gain falls to 39 to 46 dB, which alone puts 2.5 to 5.6 mV between the summing nodes at the end of a full-scale window. We therefore kept the boosted stage and made the step smaller.

## Results of row 4

Function testbench, schematic, 2026-12-20, against the same testbench on the OTA before these changes:

| Figure (function) | tt | ss_cold | ff_hot |
|---|---|---|---|
| memory_mv | 16.94 mV (38.27) | 30.95 mV (122.68) | 11.02 mV (18.25) |
| summing_ramp_mv | 19.02 mV (22.13) | 18.08 mV (27.54) | 16.94 mV (18.31) |
| dump_residual_mv | 0.15 mV (0.13) | 0.19 mV (11.37) | 0.01 mV (0.03) |
| bank_at_open_mv | 0.98 mV (0.81) | 0.38 mV (10.45) | 1.01 mV (0.91) |
| held_vppd | 1.015 V (1.035) | 1.029 V (1.115) | 1.008 V (1.014) |
| chip1_margin_ns | 0.151 ns (0.192) | 0.271 ns (0.314) | 0.091 ns (0.130) |

The power testbench reads 4.01 mW at tt. The memory still misses 0.4 mV by a factor of 27 to 77, and the summing-node error misses 6 mV by a factor of 3. The held swing fell at ss_cold, where the previous figure carried part of the memory.

## Equalizers during the dump

Row 4 left the boosters to settle inside the next window. An 80 um NMOS now shorts FOLDN to FOLDP while CM1 (the summing-node dump phase) is high, and a 40 um NMOS shorts GCN to GCP while GDO (the output dump gate) is high, so every window starts from the same state of the folding stage. CM1 and GDO became ports of ota_amplifier; the port list of ota did not change. At the same time each bank's clear switch was split into two halves whose bootstraps take their charge from OUTP and OUTN, because the clear starts before the output dump closes at ss_cold (see the note on the chip-0 sequence).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| memory_mv | 0.92 | 3.56 | 0.85 |
| summing_ramp_mv | 17.2 | 12.8 | 17.0 |
| dump_residual_mv | 0.07 | 1.01 | 0.03 |
| bank_at_open_mv | 11.7 | 7.0 | 13.4 |

These are the function bench's held values and measures (extracted core, 2026-12-20). The figures of that run's post script were lost to a stale probe name in the deck, so the table was read from its log. The memory still misses 0.4 mV at every corner, by nine times at ss_cold. The equalizers' channel charge leaves a steady 7 to 13 mV at the held output, which the trim takes out, and dummies for them are not tried yet. The summing-node error over chips 4 to 31 is still three times the 2I/gm of the ramp, and its cause is not yet isolated.

## Cost of row 4

The wider switch loads DMP and DMPB about six times more. DMP now opens 45 ps later at ss_cold, and the margin from the dump opening to the chopper's chip 1 edge fell from 0.19 to 0.15 ns at tt and from 0.13 to 0.09 ns at ff_hot (function). The summing nodes carry about 0.2 pF more, which lowers the loop unity-gain frequency and raises the folding-pole ratio.
