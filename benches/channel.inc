* SOLVER
* reltol 1e-3 halves the CPU time of a channel run against the configuration's 1e-4. The untrimmed offset of the trim
* bench moved by 0.14 mV (1.3 %) between the two in a 130 ns run at tt.
.option reltol=1e-3

* SUPPLY AND REFERENCE
* Each bench sets t_ramp, and none here, because a second .param would override the bench's. Above zero, the supply
* ramps up from 0 V over t_ramp (the start-up calibration bench); otherwise it is steady from the start. The logic
* drivers below follow the supply.
vdd vdd 0 pwl(0 {t_ramp > 0 ? 0 : vdd} {max(t_ramp, 1p)} {vdd})
iref vdd iref 10u

* TIMING
.param t0=2n window=32n

* DIGITAL INPUTS THROUGH KIT INVERTERS
bchipn chipn 0 v=v(vdd)*(1-v(chip_logic))
xinvchip chip chipn vdd 0 sg13g2_inv_1
bbankn bankn 0 v=v(vdd)*(1-v(bank_logic))
xinvbank bank bankn vdd 0 sg13g2_inv_1
bdumpn dumpn 0 v=v(vdd)*(1-v(dump_logic))
xinvdump dump dumpn vdd 0 sg13g2_inv_1
bgaten gaten 0 v=v(vdd)*(1-v(gate_logic))
xinvgate gate gaten vdd 0 sg13g2_inv_1
brstn rstnn 0 v=v(vdd)*(1-v(rst_logic))
xinvrst rst_n rstnn vdd 0 sg13g2_inv_1

* WINDOW CLOCKS
vbank_logic bank_logic 0 pulse(0 1 {t0-25p} 50p 50p {window-50p} {2*window})
vdump_logic dump_logic 0 pulse(0 1 {t0-25p} 50p 50p 0.95n {window})
vgate_logic gate_logic 0 pulse(0 1 {t0+16n-25p} 50p 50p 15.95n {window})
* RST_N is released at t_release and pulsed low for t_pulse_width from t_pulse. The defaults put the pulse beyond any
* run; a deck that wants it sets both after including this file, since the last .param wins.
.param t_pulse=1 t_pulse_width=8n
vrst_logic rst_logic 0 pwl(0 0 {t_release-25p} 0 {t_release+25p} 1 {t_pulse-25p} 1 {t_pulse+25p} 0
+ {t_pulse+t_pulse_width-25p} 0 {t_pulse+t_pulse_width+25p} 1)

* INPUT, 50 OHM PER SIDE
* The input common mode is 0.40 V at the 1.08 V supply, the top of the port's range, where the OTA tail has the least headroom.
.param vincm={vdd < 1.1 ? 0.40 : 0.35}
binp inp_drive 0 v=vincm+0.5*v(vdiff)
rinp inp_drive inp 50
binn inn_drive 0 v=vincm-0.5*v(vdiff)
rinn inn_drive inn 50

* CONVERTER AND PAD LOADS
cloadap holdap 0 150f
cloadan holdan 0 150f
cloadbp holdbp 0 150f
cloadbn holdbn 0 150f
cloaddone done 0 20f

* DIFFERENTIAL PROBES
bheld_a held_a 0 v=v(holdap)-v(holdan)
bheld_b held_b 0 v=v(holdbp)-v(holdbn)
bout_diff out_diff 0 v=v(xdut.outp)-v(xdut.outn)
bsum_diff sum_diff 0 v=v(xdut.sp)-v(xdut.sn)

* OPERATING-POINT SERVO
* The switched-capacitor CMFB has no DC operating point. An ideal servo holds the output common mode at VDD/2 while
* the operating point is found and fades out within 1 ps, so the run starts settled. The startup bench shows the real start,
* and with a supply ramp (t_ramp above zero) the servo is off.
.param servo_on={t_ramp > 0 ? 0 : 1}
eservo servo 0 vol='max(0,min(vdd,v(xdut.pbs)+20*((v(xdut.outp)+v(xdut.outn))/2-vdd/2)))'
bservo xdut.xintegrator.cmc 0 i='(v(xdut.xintegrator.cmc)-v(servo))*servo_on*max(0,1-time/1p)'

* CHANNEL
xdut vdd 0 inp inn holdap holdan holdbp holdbn chip bank dump gate rst_n iref done trim0 trim1 trim2 trim3 trim4 trim5 digra
.include ../cells/digra.spice
.include ../cells/integrator.spice
