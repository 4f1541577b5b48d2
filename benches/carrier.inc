* WINDOW GAIN FROM THE CORNER'S OWN R AND CF
* An input resistor and a feedback capacitor of the integrator's geometry are measured in the same run:
* 10 uA through the resistor, and 10 uA for 10 ns into the capacitor.
iauxr 0 auxr 10u
xauxr auxr 0 0 rppd w={rin_w} l={rin_l} b=0
iauxc 0 auxc pulse(0 10u 0 10p 10p 10n 1)
xauxc auxc 0 cap_cmim w={cf_w} l={cf_l}
rauxc auxc 0 1e12

* GAIN AT THE TONE AGAINST T/(R CF)
* The channel holds less than pattern_response/(R Cf) of a 245 MHz tone, mainly because the loop's unity-gain frequency
* is near the tone. The in-run fit of the sfdr bench read the shortfall as 1/1.148 at tt, 1/1.176 at ss_cold and
* 1/1.141 at ff_hot (extracted core, signoff sim on 2026-12-20) while it fitted the sinusoid alone, which the held
* offset biased by up to 0.3 dB; with a constant in the fit it read 1/1.137 at tt (schematic core, ngspice on a copy
* of the deck). tone_gain is the geometric mean of the first three, which puts the carrier within about 0.2 dB of
* -1 dBFS at each corner.
.param tone_gain={1/1.155}

* CARRIER AT -1 DBFS OF THE HELD OUTPUT
* amplitude = v(carrier_gain) * carrier_peak * R * Cf / (tone_gain * pattern_response), ramped in over 5 ns from t_carrier_on.
* A second carrier of the same amplitude at another frequency is carrier_wave(hz).
* The sfdr bench alters carrier_gain in the run after a fit, and the trim and power benches keep 1.
vcarrier_gain carrier_gain 0 dc 1
.func carrier_wave(hz) {v(carrier_gain)*carrier_peak*(v(auxr)/10u)*(1e-13/max(v(auxc),1m))/(tone_gain*pattern_response)*min(max((time-t_carrier_on)/5n,0),1)*sin(2*pi*hz*(time-t0))}
bcarrier vcarrier 0 v=carrier_wave(tone_hz)
