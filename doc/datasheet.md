# DIGRA datasheet

DIGRA is one channel of a random-demodulation front end for a spectrum-occupancy sensor, in IHP SG13G2 sg13_lv devices. The differential input is multiplied by a 1 GHz pseudo-random chip stream in a bootstrapped switch quad, integrated over a 32-chip window by an active-RC integrate-and-dump around a folded-cascode OTA, and held for a whole window in one of two bootstrapped banks, so a converter at 31.25 MS/s reads every sample. The spectrum is rebuilt off chip by L1 recovery. After each reset the channel trims its own offset with a 6-bit current DAC, a StrongARM comparator and a successive-approximation search.

The figures below name the run that made them and say whether they come from the schematic, from the extracted layout of the core or from the channel model. Every block but the core is simulated from its netlist in all of them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | RF input, common mode 0.30 to 0.40 V set by the driving stage |
| HOLDAP, HOLDAN | output | bank A, which holds every other window's sample for a whole window, common mode VDD/2 |
| HOLDBP, HOLDBN | output | bank B, the other windows |
| CHIP | input | chip stream at 1 GHz, high for +1 |
| BANK | input | toggles at the end of each window, high while bank A tracks |
| DUMP | input | high during chip 0 |
| GATE | input | high during chips 16 to 31 |
| RST_N | input | low resets the trim logic asynchronously, and its release starts the calibration |
| IREF | input | 10 uA reference current, sunk by the channel |
| DONE | output | calibration done |
| TRIM[5:0] | output | trim code, for test |

Full scale is 0.8 V differential peak-to-peak on each bank.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | 0.30 | 0.35 | 0.40 | V |
| Input source impedance, each side | | 50 | | ohm |
| IREF | | 10 | | uA |
| Chip rate | | 1 | | GHz |
| Converter load on each bank pin | | 150 | | fF |
| RST_N low after the supply is in range, clocks running | 1 | | | us |

Digital inputs are driven at full swing with edges of about 50 ps, as from a kit inverter. RST_N must stay low, with CHIP, BANK, DUMP and GATE running, for at least 1 us after the supply is in range, so that the OTA's common-mode loop has settled before the first decision.

## Window timing

A window is 32 chips, and chip 0 starts at the BANK edge, which is the hold instant of the window that has just ended.

| Chips | DUMP | GATE | Operation |
|---|---|---|---|
| 0 | high | low | The bank that tracked opens and holds. The other bank is cleared by its own switch while the integrator is dumped, and joins the outputs before the dump opens. During calibration the comparator is strobed 0.3 ns after the edge. |
| 1 to 15 | low | low | Integration. The tracking bank follows the OTA, and the holding bank is read by the converter. |
| 16 to 31 | low | high | Integration, with the DAC current in the summing nodes. |

Each held sample integrates 31 chips, since chip 0 is lost to the dump.

## Calibration

When RST_N falls the code is set to 100000, CAL rises and DONE falls. While CAL is high the quad is held open with its outputs shorted to the input common mode, the comparator is strobed every window, and the DAC subtracts half a step so that each comparison falls midway between two codes. The release of RST_N passes a flop on DUMP and one on GATE, so the search starts at chip 16 and decides one bit a window. DONE rises with the sixth decision, 6.1 to 7.2 sample periods after the release (``logic_rtl``), and the first clean sample is the one after the window in which DONE rises. One code step is 1.86 mV at the held output at tt and 1.37 mV at ss_cold (``model`` bench), and the range is about plus or minus 50 mV.
