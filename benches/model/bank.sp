* DIGRA model: hold switch on-resistance and bank capacitance, core with the bank A bootstraps as on the channel top

.param vincm={vdd < 1.1 ? 0.40 : 0.35}
.param vocm={vdd/2}

vdd vdd 0 {vdd}
vincm incm 0 {vincm}
vcald cald 0 0
vgate_off gate_off 0 0

* OUTPUT LEVELS
* Each side steps through the common mode VDD/2 plus -0.2 -0.1 0 +0.1 +0.2 V (minus on the N side), 3 ns a level
* from 2 ns, and returns to the common mode for the hold at 17.5 ns.
.param step=3n first=2n
voutp outp 0 pwl(0 {vocm} {first-50p} {vocm} {first} {vocm-0.2} {first+step-50p} {vocm-0.2} {first+step} {vocm-0.1}
+ {first+2*step-50p} {vocm-0.1} {first+2*step} {vocm} {first+3*step-50p} {vocm} {first+3*step} {vocm+0.1}
+ {first+4*step-50p} {vocm+0.1} {first+4*step} {vocm+0.2} {first+5*step-50p} {vocm+0.2} {first+5*step} {vocm})
boutn outn 0 v='2*vocm - v(outp)'

* TRACK CLOCK
* TRKA through a kit inverter, high from 1 ns to 17.5 ns
btrackn trackn 0 v='v(vdd)*(1 - (time > 1n)*(time < 17.5n))'
xinvtrack trka trackn vdd 0 sg13g2_inv_1
ctrka trka 0 10f

* PROBE CURRENTS
* 50 uA out of each hold plate. While the bank tracks they cross the switches, and once it holds they ramp the plates
* down at 50 uA over the bank side's capacitance.
isinkp holdap 0 50u
isinkn holdan 0 50u

* CORE AND BANK A BOOTSTRAPS
* The quad and bank B stay open and both clear switches off.
xcore vdd 0 incm incm xp xn outp outn holdap holdan holdbp holdbn incm cald gate_off gate_off gate_off gate_off
+ gap gan gate_off gate_off gate_off gate_off gate_off gate_off core
xbootap vdd 0 trka vdd outp gap bootstrap size=2.25
xbootan vdd 0 trka vdd outn gan bootstrap size=2.25
cwap gap 0 5f
cwan gan 0 5f
rxp xp incm 4k
rxn xn incm 4k

* CONVERTER LOADS
cloadap holdap 0 150f
cloadan holdan 0 150f
cloadbp holdbp 0 150f
cloadbn holdbn 0 150f

.control
set num_threads=1
save v(outp) v(outn) v(holdap) v(holdan) v(trka)
tran 5p 19.5n
wrdata bank.txt v(outp) v(outn) v(holdap) v(holdan) v(trka)
meas tran output_cm find v(outp) at=1n
rusage all
.endc
