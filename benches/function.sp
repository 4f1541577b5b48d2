* DIGRA function: calibration, then +FS +FS 0 -FS +FS 0 windows on all-equal chips

.param t_release={t0+window+0.5n} t_ramp=0
.include channel.inc

* INPUT WINDOWS 9 TO 14
* 25 % beyond the DC input that gives full scale at the typical window gain of 3.9
.param vfs={1.25*0.4/3.9}
vdiff vdiff 0 pwl(0 0
+ {t0+9*window-50p} 0 {t0+9*window} {vfs}
+ {t0+11*window-50p} {vfs} {t0+11*window} 0
+ {t0+12*window-50p} 0 {t0+12*window} {vfs}
+ {t0+14*window-50p} {vfs} {t0+14*window} 0)
vchip_logic chip_logic 0 pwl(0 1 {t0+12*window-25p} 1 {t0+12*window+25p} 0 {t0+13*window-25p} 0 {t0+13*window+25p} 1)

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran dump_after_fs find v(out_diff) when v(xdut.dmp)='vdd/2' fall=12
.meas tran dump_after_zero find v(out_diff) when v(xdut.dmp)='vdd/2' fall=13
.meas tran summing_max max v(sum_diff) from={t0+9*window} to={t0+15*window}
.meas tran summing_min min v(sum_diff) from={t0+9*window} to={t0+15*window}
.meas tran t_release when v(rst_n)='vdd/2' rise=1
.meas tran held_0 find v(held_b) at=350n
.meas tran held_1 find v(held_a) at=382n
.meas tran held_2 find v(held_b) at=414n
.meas tran held_3 find v(held_a) at=446n
.meas tran held_4 find v(held_b) at=478n
.meas tran held_5 find v(held_a) at=510n

.control
set num_threads=1
save v(held_a) v(held_b) v(done) v(rst_n) v(xdut.outp) v(xdut.outn) v(out_diff) v(xdut.dmp) v(sum_diff)
tran 100p 511n
rusage all
.endc
.end
