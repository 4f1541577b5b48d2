# Noise with the kit's switches and the gated DAC

The noise testbench now drives the integrator through the chopper quad's own devices (the closed pair's gates held at the input level + 0.93 VDD, the open pair's low), loads it with both banks (tracking switch on, 1 pF and 150 fF per plate, holding switch open), and puts the DAC cell in its gated state at the summing nodes (GATE high, code 32 with the centering unit on, IDAC from the bias cell). The first cut used 110 and 150 ohm resistors and a typed 45 uV for the DAC.

The DAC alone gives 101 to 135 uV at the held output, not 45 uV. The largest parts are bit 5's source (76 uV at ff_hot), the two common-mode sinks (58 uV each) and bit 4 (53 uV). This is the cell's own design and is not changed here.

## What the first runs showed

With the boosted OTA as first sized, the dynamic range at 85 C was 56.3 to 56.8 dB (noise, all three corners, 2026-12-20). The booster devices gave about 300 uV together at ss_cold, because a booster's input noise moves the folding node, and the sinks, then at 0.12 V in triode, turn it into output current. The 960/2 output sources gave 117 uV each, nearly all of it above 100 MHz from the model's induced gate noise, since the device's fT is near 100 MHz.

We tripled the booster current and sizes, raised the folding level to 0.14 V at ss_cold and cut the source current from 0.25 to 0.16 mA.

## Held output

The figure is now taken on the tracking bank's plates, which is the held output of the specification, instead of at the OTA output. The bank's switch and capacitor limit what reaches the plates above about 1.5 GHz, and the testbench still adds the full 2kT/Ch of the hold on top. The OTA-output figure is printed beside it for comparison and reads 0.15 to 0.4 dB lower.

| Figure (noise, 85 C, schematic, 2026-12-20) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input resistors | 180 uV | 156 uV | 210 uV |
| DAC | 117 uV | 101 uV | 135 uV |
| OTA, switches and source | 223 uV | 220 uV | 233 uV |
| dump kT/C, estimate | 70 uV | 70 uV | 70 uV |
| hold kT/C, estimate | 99 uV | 99 uV | 99 uV |
| total | 332 uV | 313 uV | 363 uV |
| dynamic range | 58.6 dB | 59.1 dB | 57.8 dB |
| at the OTA output | 58.4 dB | 58.7 dB | 57.7 dB |

At ff_hot the row misses by 0.16 dB. With the DAC at the first cut's 45 uV the same run would give 58.4 dB, so the miss is the DAC's simulated noise. The OTA part is no larger than the first cut's at twice the gm.
