* DIGRA SFDR: calibration, then 32 held samples of a -1 dBFS carrier at 245.117 MHz through one fixed pattern

.param t_release={t0+window+0.5n} t_carrier_on=12n
.include channel.inc
.include stimuli/sfdr_pattern.inc
.include carrier.inc
evdiff vdiff 0 vcarrier 0 1

* FIGURES
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran summing_max max v(sum_diff) from={t0+9*window} to={t0+41*window}
.meas tran summing_min min v(sum_diff) from={t0+9*window} to={t0+41*window}
.meas tran held_0 find v(held_b) at=350n
.meas tran held_1 find v(held_a) at=382n
.meas tran held_2 find v(held_b) at=414n
.meas tran held_3 find v(held_a) at=446n
.meas tran held_4 find v(held_b) at=478n
.meas tran held_5 find v(held_a) at=510n
.meas tran held_6 find v(held_b) at=542n
.meas tran held_7 find v(held_a) at=574n
.meas tran held_8 find v(held_b) at=606n
.meas tran held_9 find v(held_a) at=638n
.meas tran held_10 find v(held_b) at=670n
.meas tran held_11 find v(held_a) at=702n
.meas tran held_12 find v(held_b) at=734n
.meas tran held_13 find v(held_a) at=766n
.meas tran held_14 find v(held_b) at=798n
.meas tran held_15 find v(held_a) at=830n
.meas tran held_16 find v(held_b) at=862n
.meas tran held_17 find v(held_a) at=894n
.meas tran held_18 find v(held_b) at=926n
.meas tran held_19 find v(held_a) at=958n
.meas tran held_20 find v(held_b) at=990n
.meas tran held_21 find v(held_a) at=1022n
.meas tran held_22 find v(held_b) at=1054n
.meas tran held_23 find v(held_a) at=1086n
.meas tran held_24 find v(held_b) at=1118n
.meas tran held_25 find v(held_a) at=1150n
.meas tran held_26 find v(held_b) at=1182n
.meas tran held_27 find v(held_a) at=1214n
.meas tran held_28 find v(held_b) at=1246n
.meas tran held_29 find v(held_a) at=1278n
.meas tran held_30 find v(held_b) at=1310n
.meas tran held_31 find v(held_a) at=1342n

.control
set num_threads=1
save v(held_a) v(held_b) v(done) v(sum_diff)
tran 100p 1343n
rusage all
.endc
.end
