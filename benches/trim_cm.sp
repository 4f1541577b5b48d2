* DIGRA trim at the input common mode that the parameter input_cm sets (make input-cm, run by hand)
* As trim.sp, with the inputs' common mode, and so VCMI, at input_cm in place of the level that channel.inc takes
* from the supply. Run with --at input_cm=0.30,0.40.

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=351n
.include trim_run.inc
.param vincm={input_cm}
.end
