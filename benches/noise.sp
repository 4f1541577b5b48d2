* held-output noise of the integrate-and-track configuration, an estimate from .noise
.include ../cells/integrator.spice

vdd vdd 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}
btemp celsius 0 v=temper

* SOURCE AND CHOPPER
* 50 ohm per side and a closed quad switch of 60 ohm
vinp inp 0 dc 0.35 ac 1
vinn inn 0 dc 0.35
rsp inp qp 50
rsn inn qn 50
rqp qp xp 60
rqn qn xn 60

* INTEGRATOR, BIAS AND ONE BANK
* The ideal loop through the inductor only sets the output common mode at DC.
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs bias
rdac idac 0 300k
xint vdd 0 xp xn sp sn outp outn dmp dmpb 0 cm1 cm2 vcm pbt pbs pbc nbc nbs integrator
rbp outp hp 150
cbp hp 0 1p
cop outp 0 150f
rbn outn hn 150
cbn hn 0 1p
con outn 0 150f
ecm servo 0 vol='max(0, min(v(vdd), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo xint.cmc 1e6

* RPPD NOISE CHECK
vcheck check 0 dc 0.35 ac 1
xcheck check checkout 0 rppd w=1u l=15.1u b=0 m=1
ccheck checkout 0 1f
xmeter check meter 0 rppd w=1u l=15.1u b=0 m=1
vmeter meter 0 0

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
let ohms = v(check)/i(vmeter)
noise v(outp,outn) vinp dec 200 10k 20g 1
setplot noise1

* WINDOW WEIGHTING
* The held sample is the output change over the 31 ns window, so the output PSD is weighted by
* 4 sin^2(pi f T). Above 300 MHz the weight is replaced by its mean of 2, which the sweep cannot resolve.
let window = 31e-9
let weight = 4*sin(pi*frequency*window)^2
let fast = frequency gt 300e6
let weight = weight*(1-fast) + 2*fast
let total_psd = onoise_spectrum^2
let resistor_psd = onoise_n.xint.xnetwork.xrp.nr1^2 + onoise_n.xint.xnetwork.xrn.nr1^2
let circuit_var = integ(total_psd*weight)
let resistor_var = integ(resistor_psd*weight)
let last = length(frequency) - 1
let circuit_uv = sqrt(circuit_var[last])*1e6
let resistor_uv = sqrt(resistor_var[last])*1e6
let other_uv = sqrt(circuit_var[last] - resistor_var[last])*1e6

* SAMPLED TERMS
let kt = 1.380649e-23*op1.kelvin
let dump_uv = sqrt(2*kt/2e-12)*1e6
let hold_uv = sqrt(2*kt/1e-12)*1e6
let dac_uv = 45
let total_uv = sqrt(circuit_uv^2 + dump_uv^2 + hold_uv^2 + dac_uv^2)
let dr = 20*log10(283e3/total_uv)

* RPPD THERMAL NOISE AGAINST 4KTR
noise v(checkout) vcheck dec 10 1meg 10meg 1
setplot noise3
let rppd_ratio = onoise_spectrum[5]^2/(4*noise1.kt*op1.ohms)

echo "rppd_noise_ratio = $&noise3.rppd_ratio"
echo "noise_resistors_uv = $&noise1.resistor_uv"
echo "noise_ota_switches_source_uv = $&noise1.other_uv"
echo "noise_continuous_uv = $&noise1.circuit_uv"
echo "noise_dump_uv = $&noise1.dump_uv"
echo "noise_hold_uv = $&noise1.hold_uv"
echo "noise_dac_uv = $&noise1.dac_uv"
echo "noise_total_uv = $&noise1.total_uv"
echo "dr_db = $&noise1.dr"
.endc
.end
