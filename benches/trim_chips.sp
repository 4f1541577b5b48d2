* DIGRA trim with three chip streams at zero input, run by hand (make trim-chips)
* As trim.sp, then windows 10 and 11 with steady chips and 12 and 13 with the sfdr pattern, so that the offsets after
* trim with LFSR chips, steady chips and the pattern can be compared: the quad's charge in operation that calibration
* does not see.

.lib cornerMOSlv.lib mos_tt_mismatch
.include trim_run.inc

.meas tran steady_a find v(held_a) at=382n
.meas tran steady_b find v(held_b) at=414n
.meas tran pattern_a find v(held_a) at=446n
.meas tran pattern_b find v(held_b) at=478n

.control
set num_threads=1
save v(comparator_in) v(xdut.stb) v(held_a) v(held_b) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready)
tran 100p 479n
wrdata trim_logic.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready) v(xdut.stb) v(comparator_in) v(done)
rusage all
.endc
.end
