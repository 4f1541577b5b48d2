* DIGRA model: OTA differential DC gain against its output, as in the ota_loop bench's output range

.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcmfix cmfix 0 {vincm}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}

* OTA ALONE
* The ideal loop through the inductor only sets the output common mode at DC.
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs cmfix cmfix bias
rdac idac 0 300k
xota vdd 0 inp cmfix outp outn vcm cm1 cm2 0 cmc cmc pbt pbs pbc nbc nbs ota
ecm servo 0 vol='max(0, min(v(vdd), v(pbs) + 20*((v(outp)+v(outn))/2 - v(vcm))))'
lcm servo cmc 1e6
vin inp cmfix dc 0
coutp outp 0 1p
coutn outn 0 1p

.control
set num_threads=1
dc vin -4m 4m 5u
let output = v(outp) - v(outn)
wrdata ota.txt output
rusage all
.endc
