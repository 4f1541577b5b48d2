* SFDR RECORD
* The carrier, its in-run fit and the 32 held samples, shared by the sfdr bench and its band sweep.
evdiff vdiff 0 vcarrier 0 1
btarget target 0 v=carrier_peak
btone tone 0 v=tone_number

.control
set num_threads=1
save v(held_a) v(held_b) v(sum_diff) v(target) v(tone)

* AMPLITUDE FIT
* carrier.inc sets the carrier from a fixed estimate of the gain at 245 MHz, good to 0.2 dB. The run stops after window 5,
* fits the held samples of windows 2 to 5 to the tone's sinusoid, scales the carrier to -1 dBFS at this corner and
* resumes, so window 6 is mixed and windows 8 to 39 are measured. The stop must be deleted before resuming, because
* its condition would hold again at once.
stop when time > 223n
tran 100p 1311n
meas tran fit_0 find v(held_a) at=126n
meas tran fit_1 find v(held_b) at=158n
meas tran fit_2 find v(held_a) at=190n
meas tran fit_3 find v(held_b) at=222n
meas tran fit_target find v(target) at=1n
meas tran fit_tone find v(tone) at=1n
let theta = 2*pi*fit_tone/32
let c0 = cos(2*theta)
let c1 = cos(3*theta)
let c2 = cos(4*theta)
let c3 = cos(5*theta)
let s0 = sin(2*theta)
let s1 = sin(3*theta)
let s2 = sin(4*theta)
let s3 = sin(5*theta)
* least squares for the sinusoid and a constant, because the held output carries an offset of up to 13 mV before
* any trim, which biases a fit of the sinusoid alone by 0.3 dB
let scc = c0*c0 + c1*c1 + c2*c2 + c3*c3
let sss = s0*s0 + s1*s1 + s2*s2 + s3*s3
let scs = c0*s0 + c1*s1 + c2*s2 + c3*s3
let sc = c0 + c1 + c2 + c3
let ss = s0 + s1 + s2 + s3
let shc = fit_0*c0 + fit_1*c1 + fit_2*c2 + fit_3*c3
let shs = fit_0*s0 + fit_1*s1 + fit_2*s2 + fit_3*s3
let sh = fit_0 + fit_1 + fit_2 + fit_3
let det = scc*(sss*4 - ss*ss) - scs*(scs*4 - ss*sc) + sc*(scs*ss - sss*sc)
let fit_a = (shc*(sss*4 - ss*ss) - scs*(shs*4 - ss*sh) + sc*(shs*ss - sss*sh))/det
let fit_b = (scc*(shs*4 - ss*sh) - shc*(scs*4 - ss*sc) + sc*(scs*sh - shs*sc))/det
let fit_peak = sqrt(fit_a*fit_a + fit_b*fit_b)
let carrier_scale = fit_target/fit_peak
print fit_peak carrier_scale
alter vcarrier_gain dc = $&carrier_scale
delete all
resume

* MEASURED WINDOWS
meas tran held_0 find v(held_a) at=318n
meas tran held_1 find v(held_b) at=350n
meas tran held_2 find v(held_a) at=382n
meas tran held_3 find v(held_b) at=414n
meas tran held_4 find v(held_a) at=446n
meas tran held_5 find v(held_b) at=478n
meas tran held_6 find v(held_a) at=510n
meas tran held_7 find v(held_b) at=542n
meas tran held_8 find v(held_a) at=574n
meas tran held_9 find v(held_b) at=606n
meas tran held_10 find v(held_a) at=638n
meas tran held_11 find v(held_b) at=670n
meas tran held_12 find v(held_a) at=702n
meas tran held_13 find v(held_b) at=734n
meas tran held_14 find v(held_a) at=766n
meas tran held_15 find v(held_b) at=798n
meas tran held_16 find v(held_a) at=830n
meas tran held_17 find v(held_b) at=862n
meas tran held_18 find v(held_a) at=894n
meas tran held_19 find v(held_b) at=926n
meas tran held_20 find v(held_a) at=958n
meas tran held_21 find v(held_b) at=990n
meas tran held_22 find v(held_a) at=1022n
meas tran held_23 find v(held_b) at=1054n
meas tran held_24 find v(held_a) at=1086n
meas tran held_25 find v(held_b) at=1118n
meas tran held_26 find v(held_a) at=1150n
meas tran held_27 find v(held_b) at=1182n
meas tran held_28 find v(held_a) at=1214n
meas tran held_29 find v(held_b) at=1246n
meas tran held_30 find v(held_a) at=1278n
meas tran held_31 find v(held_b) at=1310n

* SUMMING NODES
* chips 4 to 31 of windows 8 to 11, after the dump transient
meas tran ramp_max_0 max v(sum_diff) from=262n to=289n
meas tran ramp_min_0 min v(sum_diff) from=262n to=289n
meas tran ramp_max_1 max v(sum_diff) from=294n to=321n
meas tran ramp_min_1 min v(sum_diff) from=294n to=321n
meas tran ramp_max_2 max v(sum_diff) from=326n to=353n
meas tran ramp_min_2 min v(sum_diff) from=326n to=353n
meas tran ramp_max_3 max v(sum_diff) from=358n to=385n
meas tran ramp_min_3 min v(sum_diff) from=358n to=385n
rusage all
.endc
