* DIGRA model: held-output noise of the input resistors and the OTA, estimate from .noise as in the noise bench
.include ../../cells/integrator.spice
.include ../integrator_bench.inc

.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}

* SOURCE, CHOPPER, INTEGRATOR, BIAS, GATED DAC AND BOTH BANKS
vinp drivep 0 dc {vincm} ac 1
vinn driven 0 dc {vincm}
xfront vdd 0 drivep driven xp xn quad_front
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs drivep driven bias
xint vdd 0 xp xn sp sn outp outn dmp dmpb 0 0 cm1 cm2 vcm pbt pbs pbc nbc nbs integrator
xdac vdd 0 sp sn idac dac_gated
xbanks vdd 0 outp outn vcm holdp holdn bank_pair
ecm servo 0 vol='max(0, min(v(vdd), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo xint.cmc 1e6

.control
set num_threads=1
op
noise v(holdp,holdn) vinp dec 200 10k 20g 1
setplot noise1
set filetype=ascii
write noise.raw all
rusage all
.endc
