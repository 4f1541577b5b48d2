* DIGRA trim: one window in reset, calibration under a live carrier, two clean windows at zero input
* RST_N is released just before the first DUMP edge, the fastest case, so window 0 is the one window in reset and DONE comes in window 6.
* Windows 7 and 8 keep the LFSR chips, 9 and 10 have steady chips and 11 and 12 the sfdr pattern, all at zero input.

.lib cornerMOSlv.lib mos_tt_mismatch
.param t_release={t0-0.5n} t_carrier_on=12n t_ramp=0
.include channel.inc

* SOLVER
* The trapezoidal rule cuts the CPU time of this run by a quarter. Against the default it moved the three held
* offsets of a tt run by 0.03 mV or less.
.option method=trap

.include ../cosim/trim_logic.spice
.include stimuli/trim_chips.inc
.include stimuli/carrier.inc
.include carrier.inc

* CARRIER OFF FROM WINDOW 7
vcarrier_gate carrier_gate 0 pwl(0 1 {t0+7*window-1n} 1 {t0+7*window} 0)
bvdiff vdiff 0 v=v(vcarrier)*v(carrier_gate)

* COMPARATOR INPUT
bcomparator_in comparator_in 0 v=v(xdut.xcomparator.inp)-v(xdut.xcomparator.inn)

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran held_0 find v(held_a) at=62n
.meas tran held_1 find v(held_b) at=286n
.meas tran held_2 find v(held_a) at=318n
.meas tran steady_b find v(held_b) at=350n
.meas tran steady_a find v(held_a) at=382n
.meas tran pattern_b find v(held_b) at=414n
.meas tran pattern_a find v(held_a) at=446n

.control
set num_threads=1
save v(comparator_in) v(xdut.stb) v(held_a) v(held_b) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready)
tran 100p 447n
wrdata trim_logic.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready) v(xdut.stb) v(comparator_in) v(done)
rusage all
.endc
.end
