# SFDR carrier level

The first SFDR bench set its carrier from T/(R Cf), measured on a resistor and a capacitor of the integrator's own geometry in the same run. The held carrier came out at -3.3 dBFS at tt and -3.0 dBFS at ss_cold instead of -1 dBFS. The window gain at 245 MHz is below T/(R Cf), because the loop's unity-gain frequency is near 240 MHz, and the switch resistance and the delayed chopper phases take a little more.

The bench then ran twice with one mismatch draw. The first pass fitted four held samples after calibration to the bin-5 sinusoid, and the second ran with the carrier scaled by the ratio, which was 1.24 to 1.32 over the corners. The trim and power benches kept the estimate and ran at about -3 dBFS.

We now divide the estimate by a fixed gain at the tone of 1/1.283 in every bench. This is the geometric mean of the first-pass ratios (1.287 at tt, 1.241 at ss_cold, 1.321 at ff_hot, from `signoff sim` of the first pass alone on 2026-12-20, schematic), and it holds the carrier within 0.3 dB of -1 dBFS at each corner. The SFDR bench still fits windows 9 to 12, but in the same run: it stops at 447 ns, alters the carrier's gain source by the ratio (1.005 at tt, 0.970 at ss_cold in `signoff sim` runs on 2026-12-20) and resumes, then measures windows 14 to 45. This costs 1.503 us of simulation in place of 1.790 us. The measurement refuses a record whose carrier is more than 0.5 dB from -1 dBFS.

The two-pass bench needed about 30 minutes at ss_cold on a loaded machine and ran out of signoff's 30-minute limit in a CI run on 2026-12-20, so the bench is now allowed 60 minutes.

The in-run fit now uses windows 2 to 5 and refuses a record whose carrier is more than 0.2 dB from -1 dBFS.

With the boosted OTA the gain at the tone rose, and tone_gain is now 1/1.155 (see the comment in `benches/carrier.inc`). The first sfdr runs of that OTA at tt and ff_hot then failed the 0.2 dB check with the carrier at -1.21 and -1.34 dBFS (extracted core, 2026-12-20). The held output carries an offset of 7 to 13 mV before any trim, from the dump equalizers in the OTA, and a fit of the sinusoid alone to four samples turns it into a 0.3 dB error of amplitude. The fit now solves for the sinusoid and a constant.
