# DAC over mismatch

The DAC block bench takes every code at DC with the summing nodes held at the OTA's input common mode and CALD high, as in calibration, and then steps through codes 0, 63, 32 and 31 while GATE is low, with GATE through a kit inverter. The reference comes from the bias cell. Settling is the time from the GATE edge until the differential current stays within a quarter step of its value late in the pulse.

| Figure, 8 samples at ss_cold | Worst | Range |
|---|---|---|
| DNL | 0.14 LSB | 0.04 to 0.14 LSB |
| INL | 0.09 LSB | 0.04 to 0.09 LSB |
| step (differential) | | 182 to 232 nA |
| common-mode current into the summing nodes | 736 nA | 382 to 736 nA |
| settling to a quarter step | 1.10 ns | 0.83 to 1.10 ns |

These are from `signoff sim` of the dac bench at ss_cold (schematic, 2026-12-20). The DNL meets the plan's 0.25 LSB. The settling misses 0.5 ns by more than the 0.57 ns of the note on the DAC collectors, which was read on code 0 alone without mismatch. Each GATE edge also puts a spike of up to 25 uA for about 0.2 ns into each summing node, mostly common mode, from the gate switches' channel charge.

The slow part is not yet isolated. The trim code still settles more than 7 ns before GATE rises at tt and ff_hot, so the late current costs a fixed share of charge in every window, which calibration sees and trims with the rest. Settling stays open in the pending list.
