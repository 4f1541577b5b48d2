* DIGRA trim at the input common mode that the parameter input_cm sets (make input-cm, run by hand)
* As trim.sp, with the inputs' common mode, and so VCMI, at input_cm in place of the level that channel.inc takes
* from the supply. Run with --at input_cm=0.30,0.40.

.lib cornerMOSlv.lib mos_tt_mismatch
.include trim_run.inc
.param vincm={input_cm}

.control
set num_threads=1
save v(comparator_in) v(xdut.stb) v(held_a) v(held_b) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready)
tran 100p 351n
wrdata trim_logic.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready) v(xdut.stb) v(comparator_in) v(done)
rusage all
.endc
.end
