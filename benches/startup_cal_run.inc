* DIGRA calibration from power-up, the deck that startup_cal.sp and startup_cal_early.sp share; t_ramp and
* n_release come from the deck that includes it.
.param t_release={t0+n_release*window+0.5n}
.csparam t_stop={t0+(n_release+10)*window+29n}
.include channel.inc
.include ../cosim/trim_logic.spice
.include stimuli/lfsr_chips.inc
vdiff vdiff 0 0

* FIGURES
* held_0 is the last window in reset, and held_1 and held_2 are the first two whole windows after DONE at zero input.
* With n_release = 1 (a settled start, t_ramp = 0) no window precedes the release, so held_0 is not an offset.
.meas tran t_release when v(rst_n)='vdd/2' rise=1
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran held_0 find v(held_b) at={t0+(n_release-1)*window+28n}
.meas tran held_1 find v(held_b) at={t0+(n_release+9)*window+28n}
.meas tran held_2 find v(held_a) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_0 find v(trim0) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_1 find v(trim1) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_2 find v(trim2) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_3 find v(trim3) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_4 find v(trim4) at={t0+(n_release+10)*window+28n}
.meas tran trim_bit_5 find v(trim5) at={t0+(n_release+10)*window+28n}
.meas tran supply_voltage find v(vdd) at={t0+(n_release+10)*window+28n}

.control
set num_threads=1
save v(held_a) v(held_b) v(done) v(rst_n) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 100p $&t_stop
rusage all
.endc
