* DIGRA trim: one window in reset, calibration under a live carrier, two clean windows at zero input
* The run ends when window 9's held value has been read (350 ns); trim_chips.sp, run by hand, goes on with steady
* chips and the sfdr pattern.

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=351n
.include trim_run.inc
.end
