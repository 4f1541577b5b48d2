* DIGRA trim with three chip streams at zero input, run by hand (make trim-chips)
* As trim.sp, then windows 10 and 11 with steady chips and 12 and 13 with the sfdr pattern, so that the offsets after
* trim with LFSR chips, steady chips and the pattern can be compared: the quad's charge in operation that calibration
* does not see.

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=479n
.include trim_run.inc

.meas tran steady_a find v(held_a) at=382n
.meas tran steady_b find v(held_b) at=414n
.meas tran pattern_a find v(held_a) at=446n
.meas tran pattern_b find v(held_b) at=478n
.end
