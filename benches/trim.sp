* DIGRA trim: one window in reset, calibration under a live carrier, two clean windows at zero input
* The run ends when window 9's held value has been read (350 ns); trim_chips.sp, run by hand, goes on with steady
* chips and the sfdr pattern.

.lib cornerMOSlv.lib mos_tt_mismatch
.include trim_run.inc

.control
set num_threads=1
save v(comparator_in) v(xdut.stb) v(held_a) v(held_b) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready)
tran 100p 351n
wrdata trim_logic.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready) v(xdut.stb) v(comparator_in) v(done)
rusage all
.endc
.end
