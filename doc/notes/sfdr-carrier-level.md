# SFDR carrier level

The first SFDR bench set its carrier from T/(R Cf), measured on a resistor and a capacitor of the integrator's own geometry in the same run. The held carrier came out at -3.3 dBFS at tt and -3.0 dBFS at ss_cold instead of -1 dBFS. The window gain at 245 MHz is below T/(R Cf), because the loop's unity-gain frequency is near 240 MHz, and the switch resistance and the delayed chopper phases take a little more.

The bench now runs twice with one mismatch draw. The first pass fits four held samples after calibration to the bin-5 sinusoid, and the second runs with the carrier scaled by the ratio, which was 1.24 to 1.32 over the corners. The measurement refuses a record whose carrier is more than 0.5 dB from -1 dBFS. The trim and power benches first kept the estimate and ran at about -3 dBFS. They now divide it by a fixed gain at the tone of 1/1.283, the geometric mean of the first-pass ratios (1.287 at tt, 1.241 at ss_cold, 1.321 at ff_hot, from `signoff sim` of the first pass alone on 2026-12-20, schematic), which holds their carrier within 0.3 dB of -1 dBFS at each corner.
