* DIGRA power in operation: LFSR chips and a -1 dBFS carrier after calibration

.param t_release={t0+window+0.5n} t_carrier_on=12n t_ramp=0
.include channel.inc
.include ../cosim/trim_logic.spice
.include stimuli/lfsr_chips.inc
.include stimuli/carrier.inc
.include carrier.inc
evdiff vdiff 0 vcarrier 0 1

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran supply_current avg i(vdd) from={t0+9*window} to={t0+13*window}
.meas tran supply_voltage avg v(vdd) from={t0+9*window} to={t0+13*window}

.control
set num_threads=1
save v(done) v(vdd) i(vdd)
tran 100p 419n
rusage all
.endc
.end
