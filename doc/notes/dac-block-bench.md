# DAC over mismatch

The DAC block bench takes every code at DC with the summing nodes held at the OTA's input common mode and CALD high, as in calibration, and then steps through codes 0, 63, 32 and 31 while GATE is low, with GATE through a kit inverter. The reference comes from the bias cell. Settling is the time from the GATE edge until the differential current stays within a quarter step of its value late in the pulse.

| Figure, 8 samples | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL, worst | 0.11 LSB | 0.14 LSB | 0.10 LSB |
| INL, worst | 0.07 LSB | 0.09 LSB | 0.06 LSB |
| step (differential) | 230 to 280 nA | 182 to 232 nA | 277 to 327 nA |
| common-mode current into the summing nodes, largest | 405 nA | 736 nA | 222 nA |
| settling to a quarter step | 0.33 to 0.60 ns | 0.83 to 1.10 ns | 0.39 to 0.66 ns |

These are from `signoff sim` of the dac bench at each corner (schematic, 2026-12-20). The DNL meets the plan's 0.25 LSB. The settling misses 0.5 ns at every corner, at ss_cold by more than the 0.57 ns of the note on the DAC collectors, which was read on code 0 alone without mismatch. Each GATE edge also puts a spike of up to 25 uA for about 0.2 ns into each summing node, mostly common mode, from the gate switches' channel charge.

A run of ss_cold sample 6 with the DAC's inner nodes saved (ngspice on a copy of the bench's deck) shows the dummy node at 0.28 V while GATE is low, against the 0.40 V summing nodes. The sinks draw more than the sources and the bleed together, so the dummy diode carries nothing and the node sits where the sinks and sources balance. At each GATE edge the collectors and every source drain then move up by about 120 mV, and the current into the summing nodes settles as they arrive. Whether this step sets the settling is not yet isolated: with a 12-unit bleed the dummy node rose to 0.42 V, but code 0 then took 5.6 ns to settle, not less. The trim code still settles more than 7 ns before GATE rises at tt and ff_hot, so the late current costs a fixed share of charge in every window, which calibration sees and trims with the rest. Settling stays open in the pending list.
