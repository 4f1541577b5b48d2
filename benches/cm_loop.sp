* common-mode loop gain, CMFB in its hold configuration, double injection at the control node
.include ../cells/integrator.spice
.include integrator_bench.inc

* The channel runs at 0.40 V input common mode at the 1.08 V supply, the top of the port's range.
.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcmin cmin 0 {vincm}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}

* ONE INTEGRATOR, LOOP OPEN BETWEEN CMFB AND AMPLIFIER
* Source, closed quad, gated DAC and both banks as in operation, with the dump open.
* The ideal loop through the inductor only sets the output common mode at DC.
.subckt loop_copy VDD CMIN CM1 CM2 DMP DMPB X Y
iref VDD iref 10u
xbias VDD 0 iref vcm vcmi idac pbt pbs pbc nbc nbs CMIN CMIN bias
xfront VDD 0 CMIN CMIN xp xn quad_front
xnet VDD 0 xp xn sp sn outp outn DMP DMPB 0 0 integrator_network
xdac VDD 0 sp sn idac dac_gated
xota VDD 0 sp sn outp outn vcm CM1 CM2 0 Y X pbt pbs pbc nbc nbs ota
xbanks VDD 0 outp outn vcm holdp holdn bank_pair
ecm servo 0 vol='max(0, min(v(VDD), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo X 1e6
.ends

* VOLTAGE AND CURRENT INJECTION
xv vdd cmin cm1 cm2 dmp dmpb xv yv loop_copy
vv xv yv dc 0 ac 1
xi vdd cmin cm1 cm2 dmp dmpb xi yi loop_copy
vi xi yi dc 0
ii 0 xi dc 0 ac 1

.control
set num_threads=1
ac dec 40 10k 20g

* LOOP GAIN
let tv = -v(yv)/v(xv)
let ti = i(vi)/(1-i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* FIGURES
meas ac ugf when tdb=0 fall=last
meas ac phase_at_ugf find tph when tdb=0 fall=last
meas ac gain find tdb at=10k
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&gain"
.endc
.end
