* DIGRA SFDR: calibration, then 32 held samples of a -1 dBFS carrier at 245.117 MHz through one fixed pattern

.param t_release={t0+window+0.5n} t_carrier_on=12n
.include channel.inc
.include stimuli/sfdr_pattern.inc
.include carrier.inc
evdiff vdiff 0 vcarrier 0 1

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran summing_max max v(xdut.sp,xdut.sn) from={t0+9*window} to={t0+41*window}
.meas tran summing_min min v(xdut.sp,xdut.sn) from={t0+9*window} to={t0+41*window}
.meas tran held_0 find v(holdbp,holdbn) at=350n
.meas tran held_1 find v(holdap,holdan) at=382n
.meas tran held_2 find v(holdbp,holdbn) at=414n
.meas tran held_3 find v(holdap,holdan) at=446n
.meas tran held_4 find v(holdbp,holdbn) at=478n
.meas tran held_5 find v(holdap,holdan) at=510n
.meas tran held_6 find v(holdbp,holdbn) at=542n
.meas tran held_7 find v(holdap,holdan) at=574n
.meas tran held_8 find v(holdbp,holdbn) at=606n
.meas tran held_9 find v(holdap,holdan) at=638n
.meas tran held_10 find v(holdbp,holdbn) at=670n
.meas tran held_11 find v(holdap,holdan) at=702n
.meas tran held_12 find v(holdbp,holdbn) at=734n
.meas tran held_13 find v(holdap,holdan) at=766n
.meas tran held_14 find v(holdbp,holdbn) at=798n
.meas tran held_15 find v(holdap,holdan) at=830n
.meas tran held_16 find v(holdbp,holdbn) at=862n
.meas tran held_17 find v(holdap,holdan) at=894n
.meas tran held_18 find v(holdbp,holdbn) at=926n
.meas tran held_19 find v(holdap,holdan) at=958n
.meas tran held_20 find v(holdbp,holdbn) at=990n
.meas tran held_21 find v(holdap,holdan) at=1022n
.meas tran held_22 find v(holdbp,holdbn) at=1054n
.meas tran held_23 find v(holdap,holdan) at=1086n
.meas tran held_24 find v(holdbp,holdbn) at=1118n
.meas tran held_25 find v(holdap,holdan) at=1150n
.meas tran held_26 find v(holdbp,holdbn) at=1182n
.meas tran held_27 find v(holdap,holdan) at=1214n
.meas tran held_28 find v(holdbp,holdbn) at=1246n
.meas tran held_29 find v(holdap,holdan) at=1278n
.meas tran held_30 find v(holdbp,holdbn) at=1310n
.meas tran held_31 find v(holdap,holdan) at=1342n

.control
tran 10p 1343n
rusage all
.endc
.end
