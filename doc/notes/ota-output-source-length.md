# Length of the OTA output sources

The dynamic range at 85 C read 57.84 dB at ff_hot against the specification's 58 dB (noise, schematic, 2026-12-20). We split the held-output noise of that run by device. The two output sources, 960/2 at 0.16 mA, gave 96.9 uV each, of which 86.6 uV was the model's induced gate noise and 43.5 uV channel noise. At L 2 their transit frequency is near 100 MHz, so the gate term covers most of the band that the held sample sees. The input devices gave 71.1 uV each and the sinks 49.5 uV each.

The sources are now 480/1 at the same current and gm/ID, with the PBC diode and the replica's source cut to six fingers of 5/1. Each source gives 68.5 uV, of which 49.5 uV is gate noise. Alone, the change raised the dynamic range at ff_hot to 58.12 dB. The wider summing-node switch that followed it (see the note on the one-window memory) adds junction capacitance at the summing nodes, and the input devices' share rose to 77.2 uV each.

The cost is output resistance. gm/gds of the source falls from about 290 to 190, and the DC gain in the loop from 58.6 to 55.5 dB at ss_cold.

| Figure, schematic, 2026-12-20 | tt | ss_cold | ff_hot |
|---|---|---|---|
| dynamic range at 85 C (noise) | 58.81 dB | 59.31 dB | 58.04 dB |
| OTA, switches and source at 85 C (noise) | 210.5 uV | 210.6 uV | 219.5 uV |
| DC gain in the loop (ota_loop) | 56.2 dB | 55.5 dB | 56.1 dB |
| output range per side (ota_loop) | 0.28 to 0.92 V | 0.245 to 0.835 V | 0.32 to 1.00 V |
| pair gm at 0.30 / 0.40 V input (ota_loop) | 12.9 / 12.7 mS | 13.5 / 13.1 mS | 12.4 / 12.4 mS |
| loop unity-gain frequency (ota_loop) | 278 MHz | 302 MHz | 260 MHz |
| folding pole over loop unity-gain frequency (ota_loop) | 3.66 | 3.52 | 3.69 |
| differential phase margin (ota_loop) | 84.7 deg | 84.9 deg | 85.7 deg |
| common-mode phase margin (cm_loop) | 102.1 deg | 114.5 deg | 96.8 deg |
| common-mode error 1 us after the ramp (startup) | 6.9 mV | 17.4 mV | 7.3 mV |

The figures are those of the design with both changes. At ff_hot the row now holds by 0.04 dB, so any further capacitance at the summing nodes must be paid for elsewhere in the noise.
