# Channel model: the quad's charge per chip edge against the input level

The channel model adds a charge into the summing nodes at every chip rise and fall. Its first cut took one charge for each kind of edge, read at zero input, so the charge could not follow the signal. The model's third harmonic read -75.4 dBc at tt and -73.1 dBc at ss_cold, against -65.3 and -56.6 dBc on the transistors with the core extracted.

## Measurement

The quad run now carries a fourth window, which steps through the levels of windows 0 and 1 (+-0.4, +-0.2 and +-0.1 V differential, 4.5 ns a level) with a rise 0.4 ns and a fall 2.4 ns into each level. Window 2 still holds two rises and two falls at zero input. Each edge is read from 0.2 ns before its logic edge to 1.8 ns after it.

The summing nodes move by up to 100 mV with the integrator's state at +-0.4 V, so a steady window at the same level but another state conducts up to 20 uA more or less. A time-aligned steady window therefore cannot serve as the baseline. Instead, each side's conduction is taken as (source - summing node) / Rt, where Rt is the side's total resistance through the closed switch and R, read at the same level and phase from the steady windows. The summing nodes are saved from the run. The charge of an edge is the current through R less this conduction, SP minus SN.

The conduction changes phase at the edge's place in the model's frame, which ends each window at bank A's hold. The logic edge is therefore moved by the hold's delay, 438 ps at tt and 661 ps at ss_cold. A cubic q(v) = q0 + q1 v + q2 v^2 + q3 v^3 is fitted to the eight edges of each kind:

| Term | Rise, tt | Fall, tt | Rise, ss_cold | Fall, ss_cold |
|---|---|---|---|---|
| q0 | -0.0007 fC | -0.0012 fC | -0.017 fC | 0.004 fC |
| q1 | -95.0 fC/V | 102.9 fC/V | -147.6 fC/V | 161.6 fC/V |
| q2 | 0.19 fC/V^2 | 0.06 fC/V^2 | 0.72 fC/V^2 | -0.42 fC/V^2 |
| q3 | 5.32 fC/V^3 | -3.56 fC/V^3 | 12.34 fC/V^3 | -6.92 fC/V^3 |
| rms residual of the fit | 0.004 fC | 0.006 fC | 0.022 fC | 0.004 fC |

Nearly all of the charge is a switching delay. The quad turns over about 190 to 200 ps after the hold's delay at tt and 320 to 350 ps at ss_cold, so each side keeps its old source that much longer and q1 is 2 delta / Rt, of opposite sign at rises and falls. The model had no such delay, because its chips change exactly at the chip boundaries of its frame. The cubic has the opposite sign to q1, so the delay shortens at large inputs, by about 1.7 ps at 0.4 V at tt and 4.3 ps at ss_cold. The quad's gates are bootstrapped to the input, so the level at which each switch turns on follows the input.

## Model

chip_charge now takes q(v) at the differential input of the edge. The curvature and cubic terms form the group charge of linear_except, and the bench prints h3_charge_dbc and h3_charge_deg. The slope is linear and is kept in every group.

Model bench through signoff at tt and ss_cold, extracted core, 2026-12-21, with the figures of the earlier run in parentheses:

| Figure | tt | ss_cold | Transistors, tt and ss_cold |
|---|---|---|---|
| h3_charge_dbc | -77.3 dBc at 125 deg | -68.6 dBc at 157 deg | |
| h3_virtual_ground_dbc | -77.3 dBc at -171 deg (-76.1 at 134) | -77.3 dBc at -136 deg (-74.0 at 136) | |
| h3_dbc, all together | -72.1 dBc at 159 deg (-75.4 at 138) | -66.6 dBc at 174 deg (-73.1 at 142) | -65.3 dBc at 110 deg, -56.6 dBc at 155 deg |
| image_dbc | -71.4 dBc (-73.4) | -55.2 dBc (-54.4) | -72.7, -60.0 dBc |
| h2_dbc | -94.0 dBc | -78.6 dBc | -84.5 dBc at tt |
| sfdr_db | 71.4 dB (73.4) | 55.2 dB (54.4) | 65.35, 56.61 dB |
| sndr_db | 39.8 dB (40.3) | 50.5 dB (50.7) | |

The level-dependent charge is now the largest term of the model's third harmonic at ss_cold, and its phase there is within 2 deg of the transistors'. It brings the model's third harmonic 3.3 dB closer at tt and 6.5 dB closer at ss_cold, but the model still reads 6.8 dB below the transistors at tt and 10.0 dB below at ss_cold. With q2 and q3 zeroed, the model reads the same image and SFDR (71.36 dB at tt, 55.19 dB at ss_cold), so the image moved with the linear delay alone.

## Schematic core

The same quad deck was run on the core's schematic, with the header of each corner's run (hand runs of the deck alone, 2026-12-21), and its charges were put into the model in place of the extracted ones:

| Term or figure | Rise, tt | Fall, tt | Rise, ss_cold | Fall, ss_cold |
|---|---|---|---|---|
| q1, schematic (extracted) | -92.8 (-95.0) fC/V | 100.8 (102.9) fC/V | -144.3 (-147.6) fC/V | 158.0 (161.6) fC/V |
| q3, schematic (extracted) | 4.64 (5.32) fC/V^3 | -3.33 (-3.56) fC/V^3 | 11.82 (12.34) fC/V^3 | -6.82 (-6.92) fC/V^3 |

| Model figure | tt | ss_cold |
|---|---|---|
| h3_charge_dbc, schematic quad (extracted) | -78.4 dBc at 125 deg (-77.3 at 125) | -68.8 dBc at 156 deg (-68.6 at 157) |
| h3_dbc, schematic quad (extracted) | -72.5 dBc (-72.1) | -66.7 dBc (-66.6) |

The charge is nearly the same on the schematic. The extracted wiring adds about 1 dB at tt and 0.2 dB at ss_cold to the charge's third harmonic, against the 7 and 11 dB that extraction adds on the transistors. The level-dependent charge therefore does not explain the extracted core's third harmonic. It comes with the switches and their drive on the schematic as well, and with it the model's third harmonic reads within 1 dB of the transistors' with every block on its schematic (-72.5 dBc at tt, -67.5 dBc at ss_cold), whose phases were not printed. What extraction adds is still not isolated.

Run alone, the quad deck now takes 220 CPU s at tt and 213 s at ss_cold, against 178 s at tt before. In the two runs through signoff, with the bench's three decks at a time held to two cores, it took 261 and 239 s, and the whole bench 546 s at tt and 509 s at ss_cold.
