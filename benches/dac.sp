* DIGRA DAC: every code at DC, then the settling of four codes after the GATE edge, in calibration

.lib cornerMOSlv.lib mos_tt_mismatch

vdd vdd 0 {vdd}

* REFERENCE FROM THE BIAS CELL
iref vdd iref 10u
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs sp sn bias

* SUMMING NODES
* The OTA holds SP and SN at its input common mode, the port's 0.40 V at 1.08 V and 0.35 V otherwise. Each source
* reads the current that the DAC delivers into its node.
.param vsum={vdd < 1.1 ? 0.40 : 0.35}
vsp sp 0 {vsum}
vsn sn 0 {vsum}

* CODE
* The settling run steps through codes 0, 63, 32 and 31 while GATE is low. Each bit follows the code through
* 20 ps, as from the logic's output bridge.
vcode code 0 pwl(0 0 {t_first+window+2n} 0 {t_first+window+2n+50p} 63 {t_first+2*window+2n} 63
+ {t_first+2*window+2n+50p} 32 {t_first+3*window+2n} 32 {t_first+3*window+2n+50p} 31)
.param t_first=2n window=16n
bbit0 bit0_drive 0 v='vdd*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))'
bbit1 bit1_drive 0 v='vdd*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))'
bbit2 bit2_drive 0 v='vdd*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))'
bbit3 bit3_drive 0 v='vdd*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))'
bbit4 bit4_drive 0 v='vdd*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))'
bbit5 bit5_drive 0 v='vdd*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))'
rbit0 bit0_drive t0 20k
rbit1 bit1_drive t1 20k
rbit2 bit2_drive t2 20k
rbit3 bit3_drive t3 20k
rbit4 bit4_drive t4 20k
rbit5 bit5_drive t5 20k
cbit0 t0 0 1f
cbit1 t1 0 1f
cbit2 t2 0 1f
cbit3 t3 0 1f
cbit4 t4 0 1f
cbit5 t5 0 1f

* GATE AND CALD
* GATE comes through a kit inverter, as at the channel's pin, and also drives the clocking input buffer.
* GATE is high for the DC codes and for 8 ns of each 16 ns window in the settling run, CALD high throughout.
.param settling=0
vgate_logic gate_logic 0 pulse({1-settling} 1 {t_first+window/2-25p} 50p 50p {window/2-50p} {window})
bgaten gaten 0 v='v(vdd)*(1-v(gate_logic))'
xinvgate gate gaten vdd 0 sg13g2_inv_1
cgate_load gate 0 8f
bcaldn caldn 0 v=0
xinvcald cald caldn vdd 0 sg13g2_inv_1

* DAC
xdut vdd 0 t0 t1 t2 t3 t4 t5 gate cald sp sn idac dac

.control
set num_threads=1

* EVERY CODE
dc vcode 0 63 1
wrdata dac_codes.txt i(vsp) i(vsn)
destroy all

* SETTLING
alterparam settling = 1
reset
save v(gate) i(vsp) i(vsn)
tran 5p 67n
wrdata dac_settling.txt v(gate) i(vsp) i(vsn)
rusage all
.endc
.end
