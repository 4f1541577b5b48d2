* DIGRA function: calibration, then +FS +FS 0 -FS +FS 0 windows on all-equal chips

.param t_release={t0+window+0.5n}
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
.meas tran dump_after_fs find v(xdut.outp,xdut.outn) when v(xdut.dmp)='vdd/2' fall=12
.meas tran dump_after_zero find v(xdut.outp,xdut.outn) when v(xdut.dmp)='vdd/2' fall=13
.meas tran summing_max max v(xdut.sp,xdut.sn) from={t0+9*window} to={t0+15*window}
.meas tran summing_min min v(xdut.sp,xdut.sn) from={t0+9*window} to={t0+15*window}
.meas tran t_release_ns param='t_release*1e9'
.meas tran held_0 find v(holdbp,holdbn) at=350n
.meas tran held_1 find v(holdap,holdan) at=382n
.meas tran held_2 find v(holdbp,holdbn) at=414n
.meas tran held_3 find v(holdap,holdan) at=446n
.meas tran held_4 find v(holdbp,holdbn) at=478n
.meas tran held_5 find v(holdap,holdan) at=510n

.control
tran 10p 511n
rusage all
.endc
.end
