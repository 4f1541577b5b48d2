* DIGRA power in operation: LFSR chips and a -1 dBFS carrier, trim logic held at its levels after calibration

* The trim logic stands at CAL low, DONE high and code 32 from bench sources, as in the sfdr bench: the function and
* trim benches show the calibration, and the DAC steers a constant current whatever its code. The supply current is
* averaged over windows 3 to 6, after two windows of settling from the operating point.
.param t_release=1n t_carrier_on=12n t_ramp=0 held_code=32
.include channel.inc
.include held_trim.inc
.include stimuli/lfsr_chips.inc
.include stimuli/carrier.inc
.include carrier.inc
evdiff vdiff 0 vcarrier 0 1

* FIGURES
.meas tran supply_current avg i(vdd) from={t0+3*window} to={t0+7*window}
.meas tran supply_voltage avg v(vdd) from={t0+3*window} to={t0+7*window}

.control
set num_threads=1
save v(vdd) i(vdd)
tran 100p 227n
rusage all
.endc
.end
