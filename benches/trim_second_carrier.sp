* DIGRA trim with a second carrier at 5 MHz, of the same amplitude, through reset and calibration (make trim-cases)

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=351n
.include trim_run.inc
.param carrier2_hz=5e6
.end
