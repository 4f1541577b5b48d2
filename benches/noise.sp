* held-output noise of the integrate-and-track configuration, an estimate from .noise
.include ../cells/integrator.spice
.include integrator_bench.inc

* The channel runs at 0.40 V input common mode at the 1.08 V supply, the top of the port's range.
.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
vdmp dmp 0 0
vdmpb dmpb 0 {vdd}
btemp celsius 0 v=temper

* SOURCE AND CHOPPER
vinp drivep 0 dc {vincm} ac 1
vinn driven 0 dc {vincm}
xfront vdd 0 drivep driven xp xn quad_front

* INTEGRATOR, BIAS, GATED DAC AND BOTH BANKS
* The ideal loop through the inductor only sets the output common mode at DC.
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs drivep driven bias
xint vdd 0 xp xn sp sn outp outn dmp dmpb 0 0 cm1 cm2 vcm pbt pbs pbc nbc nbs integrator
xdac vdd 0 sp sn idac dac_gated
xbanks vdd 0 outp outn vcm holdp holdn bank_pair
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

* OTA OUTPUT, FOR COMPARISON WITH THE FIRST CUT
* Above the bank's tracking bandwidth this node is not what the converter sees, so it is printed but not judged.
noise v(outp,outn) vinp dec 200 10k 20g 1
setplot noise1
let window = 31e-9
let weight = 4*sin(pi*frequency*window)^2
let fast = frequency gt 300e6
let weight = weight*(1-fast) + 2*fast
let circuit_var = integ(onoise_spectrum^2*weight)
let last = length(frequency) - 1
let circuit_uv = sqrt(circuit_var[last])*1e6

* HELD OUTPUT
* The tracking bank's plates, where the sample is taken. The held sample is the output change over the 31 ns
* window, so the PSD is weighted by 4 sin^2(pi f T). Above 300 MHz the weight is replaced by its mean of 2, which
* the sweep cannot resolve.
noise v(holdp,holdn) vinp dec 200 10k 20g 1
setplot noise3
let window = 31e-9
let weight = 4*sin(pi*frequency*window)^2
let fast = frequency gt 300e6
let weight = weight*(1-fast) + 2*fast
let total_psd = onoise_spectrum^2
let resistor_psd = onoise_n.xint.xnetwork.xrp.nr1^2 + onoise_n.xint.xnetwork.xrn.nr1^2

* DAC sources, sinks, reference and gate switches
let dac_psd = onoise_n.xdac.xdac.xmpbit0.nsg13_lv_pmos^2 + onoise_n.xdac.xdac.xmpbit1.nsg13_lv_pmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmpbit2.nsg13_lv_pmos^2 + onoise_n.xdac.xdac.xmpbit3.nsg13_lv_pmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmpbit4.nsg13_lv_pmos^2 + onoise_n.xdac.xdac.xmpbit5.nsg13_lv_pmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmphalfa.nsg13_lv_pmos^2 + onoise_n.xdac.xdac.xmphalfb.nsg13_lv_pmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmnsinkp.nsg13_lv_nmos^2 + onoise_n.xdac.xdac.xmnsinkn.nsg13_lv_nmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmnref.nsg13_lv_nmos^2 + onoise_n.xdac.xdac.xmnmir.nsg13_lv_nmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmpref.nsg13_lv_pmos^2
let dac_psd = dac_psd + onoise_n.xdac.xdac.xmnsp.nsg13_lv_nmos^2 + onoise_n.xdac.xdac.xmnsn.nsg13_lv_nmos^2

let held_var = integ(total_psd*weight)
let resistor_var = integ(resistor_psd*weight)
let dac_var = integ(dac_psd*weight)
let last = length(frequency) - 1
let held_uv = sqrt(held_var[last])*1e6
let resistor_uv = sqrt(resistor_var[last])*1e6
let dac_uv = sqrt(dac_var[last])*1e6
let other_uv = sqrt(held_var[last] - resistor_var[last] - dac_var[last])*1e6

* SAMPLED TERMS
* .noise cannot make the kT/C left on Cf when the dump opens or on a bank when it stops tracking, so these two
* terms are estimates, 2kT/Cf and 2kT/Ch with the drawn 2 pF and 1 pF. They are added in full although the
* tracking bank's own switch noise is already in the simulated part. Everything else is simulated.
let kt = 1.380649e-23*op1.kelvin
let dump_uv = sqrt(2*kt/2e-12)*1e6
let hold_uv = sqrt(2*kt/1e-12)*1e6
let total_uv = sqrt(held_uv^2 + dump_uv^2 + hold_uv^2)
let dr = 20*log10(283e3/total_uv)
let ota_output_uv = sqrt(noise1.circuit_uv^2 + dump_uv^2 + hold_uv^2)
let dr_ota_output = 20*log10(283e3/ota_output_uv)

* RPPD THERMAL NOISE AGAINST 4KTR
noise v(checkout) vcheck dec 10 1meg 10meg 1
setplot noise5
let rppd_ratio = onoise_spectrum[5]^2/(4*noise3.kt*op1.ohms)

echo "rppd_noise_ratio = $&noise5.rppd_ratio"
echo "noise_resistors_uv = $&noise3.resistor_uv"
echo "noise_dac_uv = $&noise3.dac_uv"
echo "noise_ota_switches_source_uv = $&noise3.other_uv"
echo "noise_continuous_uv = $&noise3.held_uv"
echo "noise_dump_uv = $&noise3.dump_uv"
echo "noise_hold_uv = $&noise3.hold_uv"
echo "noise_total_uv = $&noise3.total_uv"
echo "noise_ota_output_uv = $&noise1.circuit_uv"
echo "dr_ota_output_db = $&noise3.dr_ota_output"
echo "dr_db = $&noise3.dr"
.endc
.end
