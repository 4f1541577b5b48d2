# Channel model: the OTA input pair and the memory on full-scale windows

The channel model solves the summing-node voltage vs of every grid step from the OTA's DC gain and an effective transconductance ota_gm_s, which the window run reads from the ramps of its +FS and -FS windows (about 5 mS, against 12.5 mS for the pair alone). Its held output is the integrator state less vs, so any curvature of vs reaches the held samples.

## Failure

With ota_gm_s a constant, the virtual-ground term was linear and its third harmonic alone read the floor of the FFT. The model's third harmonic then read -85.5 dBc at tt and -82.2 dBc at ss_cold, against -65.3 and -56.6 dBc in the transistor sfdr bench with the core extracted, and the model's SFDR was 8.2 dB above the transistors' at tt.

## Compression of the input pair

A DC run of the OTA alone (the transconductance deck of the model bench) holds both outputs at VCM with sources whose currents are read, servos CMC until those sources carry no common-mode current, and sweeps the differential input over +-40 mV about the input common mode. We fit gm(v) = gm (1 - k v^2) to dI/dv over +-20 mV:

| Corner | gm at zero input | k over +-20 mV | k over +-15 mV | k over +-25 mV | Output current limit |
|---|---|---|---|---|---|
| tt | 12.5 mS | 74 /V^2 | 67 /V^2 | 94 /V^2 | 0.364 mA |
| ss_cold | 12.9 mS | 92 /V^2 | 82 /V^2 | 132 /V^2 | 0.335 mA |

Beyond about 30 mV the differential output current stops at the limit in the last column, because neither output branch can pass more than its output source's current. The fit therefore stops at +-20 mV, just beyond the 13 to 17 mV that the summing nodes reach in the function and sfdr benches.

The model now solves c vs = vo/A + 2I/gm, where c = 1 - k vs^2 / 3 is the pair's current over gm vs. Two fixed-point steps from the previous grid step's vs keep evaluate() at about 30 CPU s. The new group virtual_ground of linear_except gives h3_virtual_ground_dbc its own phasor.

## OTA gain compression counted three times

The ota run fits k to the incremental gain dvo/dvin, but the model used A0 (1 - k vo^2) as the ratio vo/vin, whose cubic term is a third as large. The OTA's third harmonic alone was 10 dB too high (-85.7 dBc at tt, now -95.7 dBc). The model now takes A0 (1 - k vo^2 / 3) as the ratio.

## Results

Model bench through signoff at tt and ss_cold, extracted core, 2026-12-21, with the figures of commit 72464e8 in parentheses:

| Figure | tt | ss_cold | Transistors, tt and ss_cold |
|---|---|---|---|
| ota_gm_compression_per_v2 | 74.3 /V^2 | 91.9 /V^2 | |
| h3_virtual_ground_dbc | -76.1 dBc at 134 deg (floor) | -74.0 dBc at 136 deg (floor) | |
| h3_ota_dbc | -95.7 dBc (-85.7) | -93.0 dBc (-82.8) | |
| h3_dbc, all together | -75.4 dBc at 138 deg (-85.5) | -73.1 dBc at 142 deg (-82.2) | -65.3 dBc at 110 deg, -56.6 dBc at 155 deg |
| image_dbc | -73.4 dBc (-73.6) | -54.4 dBc (-54.4) | -72.7, -60.0 dBc |
| sfdr_db | 73.4 dB (73.55) | 54.4 dB (54.35) | 65.35, 56.61 dB |
| sndr_db | 40.3 dB (40.5) | 50.7 dB (51.0) | |

The pair brings the model's third harmonic 10 dB closer at both corners, but it still misses the transistors' by 10 dB at tt and 16 dB at ss_cold. At tt the model's SFDR is set by the bank image, so it stays 8.1 dB above the transistors'.

A larger vs cannot close the gap. In the model's tone record vs reaches 19 mV at both corners, while the transistor summing nodes peak at 14 and 16 mV over chips 4 to 31 of the hand-run band sweep's records at 323.2 MHz, at ss_cold and tt. Fitting k over +-25 mV, where the curve already bends towards the current limit, raises the model's third harmonic by only 2.0 dB at tt and 3.0 dB at ss_cold. The rest of the third harmonic comes from something that the model does not carry yet, and it has not been isolated. The quad's on-resistance is read with steady chips and its charge per chip edge at zero input, so neither follows the signal through a toggling pattern, and neither has been tried.

## Memory on full-scale windows

The window run read memory_fraction from zero windows after +FS and -FS, 1.20e-3 at tt and 0.16e-3 at ss_cold. The function bench reads +FS after -FS against +FS after +FS, 0.92 and 3.57 mV on 1.0 V, but its two windows end on different banks. At ss_cold the banks' gains differ by 0.30 %, which is about 1.5 mV of the 3.57 mV.

The window run now carries two more +FS windows, 7 on bank B and 8 on bank A. The model takes its memory from windows 8 and 2, both +FS on bank A after +FS and after -FS, against the held values of windows 7 and 1 on bank B, so the banks' gains and pedestals cancel. The zero-window reading is still printed as memory_fraction_zero_windows.

| Reading | tt | ss_cold |
|---|---|---|
| +FS after +FS and after -FS, bank A (memory_fraction) | 0.89e-3 | 2.39e-3 |
| zero windows after +FS and -FS, bank B | 1.20e-3 | 0.16e-3 |

The memory depends on the level, most at ss_cold, where a full-scale window keeps 15 times as much of its predecessor as a zero window does. The zero-window reading also depends on when the held value is read. A held bank follows the other bank's ramp by about 0.4 mV over 16 ns, and window 3 is read during a -FS window while window 5 is read during a zero window. At tt the zero-window reading moves from 1.77e-3 at 4 ns after the hold to 1.20e-3 at 20 ns. The full-scale reading moves by less than 1e-6, because both of its pairs are read while the next window carries the same input.

Window 7's input rises 1 ns after the window starts, after window 6's hold and before the dump opens. With the step at the hold, the DAC step read from window 6 moved by 5 % at ss_cold.

Window 6 is still held while window 7 ramps. Read 20 ns after its end, as the other windows are, it raised bank A's pedestal by 0.17 mV at tt, and the model's SFDR fell from 73.6 to 69.4 dB, set by the banks' pedestal difference at fs/2. Window 6 is therefore read as the line through its held value from 4 to 26 ns after its end, taken at window 7's dump opening. The pedestals then read within 5 uV of the seven-window run.

Reading every held value in this way would also take the feedthrough out of bank B's line, whose windows 1 and 3 are read during +FS and -FS ramps. We tried it on the hand runs of the window deck. Bank B's gain rose by 0.2 %, and the model's image rose to -58.4 dBc at tt (-50.8 dBc at ss_cold), against -72.7 dBc on transistors, whose sfdr bench also reads every held sample 28 ns into the next window's ramp. The feedthrough is thus part of what the bank gains stand for, and the model has no term of its own for it.

The window run takes 175 and 176 CPU s at ss_cold and tt against 138 s, and all block runs at ss_cold take 437 CPU s.
