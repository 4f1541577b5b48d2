* OTA, CMFB and bias start-up on a 1 us supply ramp, outputs held at either rail until the ramp ends
.include ../cells/integrator.spice

* SUPPLY RAMP AND CLOCKS
* Clocks run at the 32 ns window rate and scale with the ramping supply.
vdd vdd 0 pwl 0 0 1u {vdd}
vcm1 cm1unit 0 pulse 0 1 0.35n 50p 50p 0.6n 32n
vcm2 cm2unit 0 pulse 1 0 0.15n 50p 50p 1.0n 32n
vdmp dmpunit 0 pulse 0 1 0.3n 50p 50p 0.7n 32n
bcm1 cm1 0 v=v(vdd)*v(cm1unit)
bcm2 cm2 0 v=v(vdd)*v(cm2unit)
bdmp dmp 0 v=v(vdd)*v(dmpunit)
bdmpb dmpb 0 v=v(vdd)*(1-v(dmpunit))
vhold hold 0 pwl 0 1 1u 1 1.001u 0

* INPUT COMMON MODE
* The driving stage ramps with the supply to the port's common mode, 0.40 V at 1.08 V and 0.35 V otherwise.
.param vincm={vdd < 1.1 ? 0.40 : 0.35}
vcmin cmin 0 pwl 0 0 1u {vincm}
.model railswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ONE INTEGRATOR WITH BIAS AND ONE BANK
* The bootstrapped dump gate is modelled as OUTP + VDD while DMP is high.
.subckt start_copy VDD CMIN CM1 CM2 DMP DMPB HOLD RAIL OUTP OUTN
iref VDD iref 10u
xbias VDD 0 iref vcm vcmi idac pbt pbs pbc nbc nbs CMIN CMIN bias
rdac idac 0 300k
rqp CMIN xp 110
rqn CMIN xn 110
xint VDD 0 xp xn sp sn OUTP OUTN DMP DMPB gdo gdo CM1 CM2 vcm pbt pbs pbc nbc nbs integrator
bgdo gdo 0 v=v(DMP)*(1+v(OUTP)/max(v(VDD),0.1))
rbp OUTP hp 150
cbp hp 0 1p
cop OUTP 0 150f
rbn OUTN hn 150
cbn hn 0 1p
con OUTN 0 150f
sp OUTP RAIL HOLD 0 railswitch
sn OUTN RAIL HOLD 0 railswitch
.ends

xhigh vdd cmin cm1 cm2 dmp dmpb hold vdd outph outnh start_copy
xlow vdd cmin cm1 cm2 dmp dmpb hold 0 outpl outnl start_copy

.control
set num_threads=1
tran 20p 2.001u 0 50p

* COMMON-MODE ERROR 1 US AFTER THE RAMP
let high_error = (v(outph)+v(outnh))/2 - v(vdd)/2
let low_error = (v(outpl)+v(outnl))/2 - v(vdd)/2
meas tran high_cm find high_error at=2u
meas tran low_cm find low_error at=2u
let high_mv = abs(high_cm)*1000
let low_mv = abs(low_cm)*1000
let worst_mv = (high_mv + low_mv)/2 + abs(high_mv - low_mv)/2
echo "cm_error_high_rail_mv = $&high_mv"
echo "cm_error_low_rail_mv = $&low_mv"
echo "cm_error_mv = $&worst_mv"
rusage all
.endc
.end
