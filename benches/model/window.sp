* DIGRA model: held gain, banks, memory, DAC step and summing nodes from DC windows of the channel

.param t_release=1n t_ramp=0
.include ../channel.inc

* TRIM LOGIC HELD AFTER CALIBRATION
* As held_trim.inc, but the code steps from 32 to 48 for window 6 alone, while GATE is low.
.param code_on={t0+6*window} code_off={t0+7*window}
.subckt trim_logic VDD VSS READY DEC RSTL DUMPL GATEL T0 T1 T2 T3 T4 T5 CAL DONE
bt0 T0 VSS v=0
bt1 T1 VSS v=0
bt2 T2 VSS v=0
bt3 T3 VSS v=0
bt4 T4 VSS v='vdd*min(max((time-code_on)/20p, 0), 1)*min(max((code_off-time)/20p, 0), 1)'
bt5 T5 VSS v={vdd}
bcal CAL VSS v=0
bdone DONE VSS v={vdd}
.ends

* RESISTOR COPIES
* Each copy of an input resistor sees the voltages of its original through two VCVS, so its ammeter reads the
* current into the summing node.
ecopy_xp copy_xp 0 xdut.xp 0 1
ecopy_sp copy_sp 0 xdut.sp 0 1
xcopy_p copy_xp copy_mp 0 rppd w={rin_w} l={rin_l} b=0 m=1
vcopy_p copy_mp copy_sp 0
ecopy_xn copy_xn 0 xdut.xn 0 1
ecopy_sn copy_sn 0 xdut.sn 0 1
xcopy_n copy_xn copy_mn 0 rppd w={rin_w} l={rin_l} b=0 m=1
vcopy_n copy_mn copy_sn 0

* INPUT
* Windows 0 to 8 carry 0 -FS +FS 0 -FS 0 0 +FS +FS, full scale at the typical held gain of 3.9, chips steady at +1.
* Even windows end on bank A and odd windows on bank B. Window 6 holds code 48. Windows 2 and 8 are +FS on bank A
* after -FS and after +FS, for the memory as the function bench reads it, without the banks' gain difference.
* The input of window 7 rises 1 ns late, after the hold of window 6 and before the dump opens. A step at the hold
* moved the DAC step read from window 6 by 5 % at ss_cold.
.param level={0.4/3.9}
vdiff vdiff 0 pwl(0 0
+ {t0+window-50p} 0 {t0+window} {-level} {t0+2*window-50p} {-level} {t0+2*window} {level}
+ {t0+3*window-50p} {level} {t0+3*window} 0
+ {t0+4*window-50p} 0 {t0+4*window} {-level} {t0+5*window-50p} {-level} {t0+5*window} 0
+ {t0+7*window+1n-50p} 0 {t0+7*window+1n} {level} {t0+9*window-50p} {level} {t0+9*window} 0)
blevel level 0 v={level}
vchip_logic chip_logic 0 pwl(0 0 {t0-1n-25p} 0 {t0-1n+25p} 1)

.control
set num_threads=1
save v(vdd) v(level) v(vdiff) v(dump) v(held_a) v(held_b) v(out_diff) v(sum_diff) v(xdut.outp) v(xdut.outn) v(xdut.sp)
+ v(xdut.sn) v(xdut.xp) v(xdut.xn) v(xdut.gap) v(xdut.gbp) v(xdut.dmp) i(vcopy_p) i(vcopy_n)
tran 50p 317n
let bank_a_gate = v(xdut.gap) - v(xdut.outp)
let bank_b_gate = v(xdut.gbp) - v(xdut.outp)
let dump_gate = v(xdut.dmp) - v(xdut.sp)
let dump_level = v(dump) - v(vdd)/2
wrdata window.txt v(held_a) v(held_b) v(out_diff) v(sum_diff) v(xdut.outp) v(xdut.outn) v(xdut.sp) v(xdut.sn)
+ v(xdut.xp) v(xdut.xn) i(vcopy_p) i(vcopy_n) bank_a_gate bank_b_gate dump_gate dump_level
meas tran level find v(level) at=1n
rusage all
.endc
