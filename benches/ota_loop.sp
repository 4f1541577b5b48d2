* integrator differential loop gain by double injection at the OTA input, with gm, range and folding pole of the OTA
.include ../cells/integrator.spice
.include integrator_bench.inc

* The channel runs at 0.40 V input common mode at the 1.08 V supply, the top of the port's range.
.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcmin cmin 0 {vincm}
vcmfix cmfix 0 {vincm}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}

* ONE INTEGRATOR, LOOP OPEN AT THE OTA INPUT
* Source, closed quad, gated DAC and both banks as in operation, with the dump open.
* The ideal loop through the inductor only sets the output common mode at DC.
.subckt loop_copy VDD CMIN CM1 CM2 DMP DMPB X1 X2 Y1 Y2
iref VDD iref 10u
xbias VDD 0 iref vcm vcmi idac pbt pbs pbc nbc nbs CMIN CMIN bias
xfront VDD 0 CMIN CMIN xp xn quad_front
xnet VDD 0 xp xn Y1 Y2 outp outn DMP DMPB 0 0 integrator_network
xdac VDD 0 Y1 Y2 idac dac_gated
xota VDD 0 X1 X2 outp outn vcm CM1 CM2 0 cmc cmc pbt pbs pbc nbc nbs ota
xbanks VDD 0 outp outn vcm holdp holdn bank_pair
ecm servo 0 vol='max(0, min(v(VDD), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo cmc 1e6
.ends

xv vdd cmin cm1 cm2 dmp dmpb xvp xvn yvp yvn loop_copy
vvp xvp yvp dc 0 ac 0.5
vvn xvn yvn dc 0 ac -0.5
xi vdd cmin cm1 cm2 dmp dmpb xip xin yip yin loop_copy
vip xip yip dc 0
vin xin yin dc 0
iip 0 xip dc 0 ac 0.5
iin 0 xin dc 0 ac -0.5

* OTA ALONE
* Outputs shorted to AC ground for the transconductance and its folding pole, and a DC sweep of the input
* difference for the output range.
.subckt ota_copy VDD CMIN CM1 CM2 INP INN OUTP OUTN
iref VDD iref 10u
xbias VDD 0 iref vcm vcmi idac pbt pbs pbc nbc nbs CMIN CMIN bias
rdac idac 0 300k
xota VDD 0 INP INN OUTP OUTN vcm CM1 CM2 0 cmc cmc pbt pbs pbc nbc nbs ota
ecm servo 0 vol='max(0, min(v(VDD), v(pbs) + 20*((v(OUTP)+v(OUTN))/2 - v(vcm))))'
lcm servo cmc 1e6
.ends

xg vdd cmin cm1 cm2 gip gin gop gon ota_copy
vgip gip cmin dc 0 ac 0.5
vgin gin cmin dc 0 ac -0.5
cgop gop gopx 1
cgon gon gonx 1
vgop gopx 0 0
vgon gonx 0 0

xr vdd cmfix cm1 cm2 rip cmfix rop ron ota_copy
vrd rip cmfix dc 0
crop rop 0 1p
cron ron 0 1p

.control
set num_threads=1

* GM AND LOOP AT BOTH ENDS OF THE INPUT COMMON-MODE RANGE
alter vcmin dc = 0.30
op
let gm_030 = 1000*@n.xv.xota.xamplifier.xm1.nsg13_lv_pmos[gm]
set gm_030 = "$&gm_030"
ac dec 40 10k 20g
let tv = -(v(yvp)-v(yvn))/(v(xvp)-v(xvn))
let ratio = i(vip)-i(vin)
let ti = ratio/(1-ratio)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac phase_030 find tph when tdb=0 fall=1
let pm_030 = 180 + phase_030
set pm_030 = "$&pm_030"

alter vcmin dc = 0.40
op
let gm_040 = 1000*@n.xv.xota.xamplifier.xm1.nsg13_lv_pmos[gm]
set gm_040 = "$&gm_040"
ac dec 40 10k 20g
let tv = -(v(yvp)-v(yvn))/(v(xvp)-v(xvn))
let ratio = i(vip)-i(vin)
let ti = ratio/(1-ratio)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let aota = db((v(xv.outp)-v(xv.outn))/(v(xvp)-v(xvn)))
let gmout = i(vgop)-i(vgon)
let gmph = 180/pi*cph(gmout/gmout[0])
meas ac phase_040 find tph when tdb=0 fall=1
meas ac ugf when tdb=0 fall=1
meas ac peak max tdb
meas ac gain find aota at=10k
meas ac fold when gmph=-45 fall=1
let pm_040 = 180 + phase_040
let ugf_mhz = ugf/1e6
let fold_mhz = fold/1e6
let fold_ratio = fold/ugf
set pm_040 = "$&pm_040"
set ugf_mhz = "$&ugf_mhz"
set fold_mhz = "$&fold_mhz"
set fold_ratio = "$&fold_ratio"
set peak = "$&peak"
set gain = "$&gain"

* OUTPUT RANGE
* Per-side output levels over which the differential gain stays within 3 dB of its mid-rail peak
dc vrd -5m 5m 4u
let vod = v(rop)-v(ron)
let slope = abs(deriv(vod))
let inside = slope ge vecmax(slope)/sqrt(2)
let range_high = vecmax(inside*v(rop))
let range_low = vecmin(inside*v(rop) + (1-inside)*10)

* FIGURES
let pm = $pm_030
if $pm_040 lt $pm_030
  let pm = $pm_040
end
let gm = $gm_030
if $gm_040 lt $gm_030
  let gm = $gm_040
end
echo "pm_030_deg = $pm_030"
echo "pm_040_deg = $pm_040"
echo "pm_deg = $&pm"
echo "ugf_mhz = $ugf_mhz"
echo "loop_gain_db = $peak"
echo "ota_gain_db = $gain"
echo "gm_030_ms = $gm_030"
echo "gm_040_ms = $gm_040"
echo "gm_ms = $&gm"
echo "fold_pole_mhz = $fold_mhz"
echo "fold_ratio = $fold_ratio"
echo "range_low_v = $&range_low"
echo "range_high_v = $&range_high"
.endc
.end
