* DIGRA trim, the part that trim.sp and trim_chips.sp share: two windows in reset, calibration under a live carrier,
* then zero input. The run starts from an operating point, which no chip sees: the minimum reset is 1 us with the
* clocks running. Window 0, the first after the operating point, holds an offset of its own (note on the first trim
* window), so it stays in reset and is not read. RST_N is released just before the DUMP edge of window 1, the fastest
* case, so window 1 is the reset window that is read (held_0, the offset before trim) and DONE comes in window 7.
* Windows 8 and 9 keep the LFSR chips at zero input (held_1 on bank A, held_2 on bank B). The deck that includes
* this file sets t_stop.

.param t_release={t0+window-0.5n} t_carrier_on=12n t_ramp=0
.include channel.inc

* SOLVER
* The trapezoidal rule cuts the CPU time of this run by a quarter. Against the default it moved the three held
* offsets of a tt run by 0.03 mV or less. reltol 2e-3 cuts another fifth, and moved the three held offsets of ff_hot
* sample 3, the worst, by 0.09 mV or less (note on the solver settings).
.option method=trap reltol=2e-3
* The transient's print step of 500 ps is also its largest time step. Against 100 ps it cut the CPU time of ff_hot
* samples 1 and 3 by 30 %, moved their offsets after trim by 1 uV or less and the code's settling ahead of GATE by
* 0.2 ns (ngspice on copies of the CI decks, 2026-12-21); at ss_cold it moved sample 3 by 0.1 mV (make trim-chips).

.include ../cosim/trim_logic.spice
.include stimuli/trim_chips.inc
.include stimuli/carrier.inc
.include carrier.inc

* SECOND CARRIER
* None unless the deck sets carrier2_hz (the second-carrier case of make trim-cases).
.param carrier2_hz=0
bcarrier2 vcarrier2 0 v=carrier_wave(carrier2_hz)

* CARRIERS OFF FROM WINDOW carrier_off
.param carrier_off=8
vcarrier_gate carrier_gate 0 pwl(0 1 {t0+carrier_off*window-1n} 1 {t0+carrier_off*window} 0)
bvdiff vdiff 0 v=(v(vcarrier)+v(vcarrier2))*v(carrier_gate)

* COMPARATOR INPUT AND QUAD OUTPUTS
bcomparator_in comparator_in 0 v=v(xdut.xcomparator.inp)-v(xdut.xcomparator.inn)
bx_diff x_diff 0 v=v(xdut.xp)-v(xdut.xn)

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran held_0 find v(held_b) at=94n
.meas tran held_1 find v(held_a) at=318n
.meas tran held_2 find v(held_b) at=350n

.control
set num_threads=1
save v(comparator_in) v(xdut.stb) v(held_a) v(held_b) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready)
+ v(dump) v(bank) v(rst_n) v(x_diff) v(out_diff)
tran 500p $&t_stop
wrdata trim_logic.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(gate) v(xdut.dec) v(xdut.ready) v(xdut.stb) v(comparator_in) v(done)
wrdata trim_nodes.txt v(dump) v(done) v(bank) v(rst_n) v(held_a) v(held_b) v(x_diff) v(out_diff)
rusage all
.endc
