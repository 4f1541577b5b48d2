* DIGRA SFDR: calibration, then 32 held samples of a -1 dBFS carrier at 245.117 MHz through one fixed pattern

.param t_release={t0+window+0.5n} t_carrier_on=12n t_ramp=0
.include channel.inc
.include stimuli/sfdr_pattern.inc
.include carrier.inc
evdiff vdiff 0 vcarrier 0 1
btarget target 0 v=carrier_peak

.control
set num_threads=1
save v(held_a) v(held_b) v(done) v(sum_diff) v(target)

* AMPLITUDE FIT
* carrier.inc sets the carrier from a fixed estimate of the gain at 245 MHz, good to 0.3 dB. The run stops after window 12,
* fits the held samples of windows 9 to 12 to the bin-5 sinusoid, scales the carrier to -1 dBFS at this corner and
* resumes, so window 13 is mixed and windows 14 to 45 are measured. The stop must be deleted before resuming, because
* its condition would hold again at once.
stop when time > 447n
tran 100p 1503n
meas tran fit_0 find v(held_b) at=350n
meas tran fit_1 find v(held_a) at=382n
meas tran fit_2 find v(held_b) at=414n
meas tran fit_3 find v(held_a) at=446n
meas tran fit_target find v(target) at=1n
let theta = 2*pi*5/32
let c0 = cos(9*theta)
let c1 = cos(10*theta)
let c2 = cos(11*theta)
let c3 = cos(12*theta)
let s0 = sin(9*theta)
let s1 = sin(10*theta)
let s2 = sin(11*theta)
let s3 = sin(12*theta)
let scc = c0*c0 + c1*c1 + c2*c2 + c3*c3
let sss = s0*s0 + s1*s1 + s2*s2 + s3*s3
let scs = c0*s0 + c1*s1 + c2*s2 + c3*s3
let shc = fit_0*c0 + fit_1*c1 + fit_2*c2 + fit_3*c3
let shs = fit_0*s0 + fit_1*s1 + fit_2*s2 + fit_3*s3
let det = scc*sss - scs*scs
let fit_a = (shc*sss - shs*scs)/det
let fit_b = (shs*scc - shc*scs)/det
let fit_peak = sqrt(fit_a*fit_a + fit_b*fit_b)
let carrier_scale = fit_target/fit_peak
print fit_peak carrier_scale
alter vcarrier_gain dc = $&carrier_scale
delete all
resume

* MEASURED WINDOWS
meas tran t_done when v(done)=0.5 rise=1
meas tran summing_max max v(sum_diff) from=450n to=1474n
meas tran summing_min min v(sum_diff) from=450n to=1474n
meas tran held_0 find v(held_a) at=510n
meas tran held_1 find v(held_b) at=542n
meas tran held_2 find v(held_a) at=574n
meas tran held_3 find v(held_b) at=606n
meas tran held_4 find v(held_a) at=638n
meas tran held_5 find v(held_b) at=670n
meas tran held_6 find v(held_a) at=702n
meas tran held_7 find v(held_b) at=734n
meas tran held_8 find v(held_a) at=766n
meas tran held_9 find v(held_b) at=798n
meas tran held_10 find v(held_a) at=830n
meas tran held_11 find v(held_b) at=862n
meas tran held_12 find v(held_a) at=894n
meas tran held_13 find v(held_b) at=926n
meas tran held_14 find v(held_a) at=958n
meas tran held_15 find v(held_b) at=990n
meas tran held_16 find v(held_a) at=1022n
meas tran held_17 find v(held_b) at=1054n
meas tran held_18 find v(held_a) at=1086n
meas tran held_19 find v(held_b) at=1118n
meas tran held_20 find v(held_a) at=1150n
meas tran held_21 find v(held_b) at=1182n
meas tran held_22 find v(held_a) at=1214n
meas tran held_23 find v(held_b) at=1246n
meas tran held_24 find v(held_a) at=1278n
meas tran held_25 find v(held_b) at=1310n
meas tran held_26 find v(held_a) at=1342n
meas tran held_27 find v(held_b) at=1374n
meas tran held_28 find v(held_a) at=1406n
meas tran held_29 find v(held_b) at=1438n
meas tran held_30 find v(held_a) at=1470n
meas tran held_31 find v(held_b) at=1502n
rusage all
.endc
.end
