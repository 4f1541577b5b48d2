* integrator differential loop gain, double injection at the OTA input
.include ../cells/integrator.spice

vdd vdd 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}

* ONE INTEGRATOR, LOOP OPEN AT THE OTA INPUT
* The chopper and the 50 ohm source are 110 ohm to the input common mode.
* One bank is a 150 ohm switch, 1 pF and the 150 fF converter load per side.
* The ideal loop through the inductor only sets the output common mode at DC.
.subckt loop_copy VDD CM1 CM2 DMP DMPB X1 X2 Y1 Y2
iref VDD iref 10u
xbias VDD 0 iref vcm vcmi idac pbt pbs pbc nbc nbs bias
rdac idac 0 300k
vin in 0 0.35
rqp in xp 110
rqn in xn 110
xnet VDD 0 xp xn Y1 Y2 outp outn DMP DMPB 0 integrator_network
xota VDD 0 X1 X2 outp outn vcm CM1 CM2 0 cmc cmc pbt pbs pbc nbc nbs ota
rbp outp hp 150
cbp hp 0 1p
cop outp 0 150f
rbn outn hn 150
cbn hn 0 1p
con outn 0 150f
ecm servo 0 vol='max(0, min(v(VDD), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo cmc 1e6
.ends

* VOLTAGE AND CURRENT INJECTION
xv vdd cm1 cm2 dmp dmpb xvp xvn yvp yvn loop_copy
vvp xvp yvp dc 0 ac 0.5
vvn xvn yvn dc 0 ac -0.5
xi vdd cm1 cm2 dmp dmpb xip xin yip yin loop_copy
vip xip yip dc 0
vin xin yin dc 0
iip 0 xip dc 0 ac 0.5
iin 0 xin dc 0 ac -0.5

.control
set num_threads=1
ac dec 40 10k 20g

* LOOP GAIN
let tv = -(v(yvp)-v(yvn))/(v(xvp)-v(xvn))
let ratio = i(vip)-i(vin)
let ti = ratio/(1-ratio)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let aota = db((v(xv.outp)-v(xv.outn))/(v(xvp)-v(xvn)))

* FIGURES
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph when tdb=0 fall=1
meas ac peak max tdb
meas ac gain find aota at=10k
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&peak"
echo "ota_gain_db = $&gain"
.endc
.end
