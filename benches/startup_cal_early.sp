* DIGRA calibration from power-up with RST_N released right after the supply ramp

.lib cornerMOSlv.lib mos_tt_mismatch

* SUPPLY RAMP AND RELEASE
* As startup_cal.sp, but RST_N is released 0.5 ns after the DUMP edge of window 33, the first odd window after the
* 1 us ramp ends (58 ns after it), below the datasheet's minimum reset.
.param t_ramp=1u n_release=33

.include startup_cal_run.inc
.end
