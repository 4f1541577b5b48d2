* DIGRA calibration from power-up with the minimum reset

.lib cornerMOSlv.lib mos_tt_mismatch

* SUPPLY RAMP AND RELEASE
* RST_N is released 0.5 ns after the DUMP edge of window n_release. Window 63 is the first edge 1 us after the ramp,
* the minimum reset. n_release must be odd, because bank B holds the even windows read below.
.param t_ramp=1u n_release=63

.include startup_cal_run.inc
.end
