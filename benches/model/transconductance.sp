* DIGRA model: OTA transconductance against its differential input, outputs held at the output common mode

.param vincm={vdd < 1.1 ? 0.40 : 0.35}

vdd vdd 0 {vdd}
vcmfix cmfix 0 {vincm}
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}

* OTA WITH ITS OUTPUTS HELD
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs cmfix cmfix bias
rdac idac 0 300k
xota vdd 0 inp inn outp outn vcm cm1 cm2 0 cmc cmc pbt pbs pbc nbc nbs ota
eholdp holdp 0 vcm 0 1
voutp holdp outp 0
eholdn holdn 0 vcm 0 1
voutn holdn outn 0

* COMMON-MODE SERVO
* CMC is moved until the two holding sources carry no common-mode current, as the CMFB leaves it in operation. The
* inductor is a short at DC.
ecm servo 0 vol='max(0, min(v(vdd), v(pbs) - 2e4*(i(voutp) + i(voutn))))'
lcm servo cmc 1e6

* INPUT
* Symmetric about the summing-node common mode, which the input resistors set to the input common mode, so the
* differential input spans +-40 mV.
vin inp cmfix dc 0
binn inn 0 v='2*v(cmfix) - v(inp)'

.control
set num_threads=1
save v(inp) v(inn) i(voutp) i(voutn)
dc vin -20m 20m 0.25m
let input = v(inp) - v(inn)
let current = i(voutp) - i(voutn)
wrdata transconductance.txt input current
rusage all
.endc
