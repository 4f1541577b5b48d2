* DIGRA model: chopper quad on-resistance and charge per chip transition, on the channel top

.param t_release=1n t_ramp=0 held_code=32
.include ../channel.inc
.include ../held_trim.inc

* SOLVER
* The drop across a closed switch is 0.5 to 2 mV, so this run keeps the configuration's reltol 1e-4 that
* channel.inc relaxes.
.option reltol=1e-4

* RESISTOR COPIES
* Each copy of an input resistor sees the voltages of its original through two VCVS, so the ammeter reads the
* current through R, which is the current through the closed switch.
ecopy_xp copy_xp 0 xdut.xp 0 1
ecopy_sp copy_sp 0 xdut.sp 0 1
xcopy_p copy_xp copy_mp 0 rppd w={rin_w} l={rin_l} b=0 m=1
vcopy_p copy_mp copy_sp 0
ecopy_xn copy_xn 0 xdut.xn 0 1
ecopy_sn copy_sn 0 xdut.sn 0 1
xcopy_n copy_xn copy_mn 0 rppd w={rin_w} l={rin_l} b=0 m=1
vcopy_n copy_mn copy_sn 0

* INPUT LEVELS
* Windows 0 (chips +1) and 1 (chips -1) each step the difference through +0.4 -0.4 +0.2 -0.2 +0.1 -0.1 V, 4.5 ns a
* level from chip 3, so each switch sees its input 0.2, 0.1 and 0.05 V either side of the common mode and the
* integrator's output returns to zero. Window 2 is at zero, and window 3 steps through the same levels as windows 0
* and 1.
.param step=4.5n first=3n toggle={t0+3*window+first}
vdiff vdiff 0 pwl(0 0
+ {t0+first-50p} 0 {t0+first} 0.4 {t0+first+step-50p} 0.4 {t0+first+step} -0.4
+ {t0+first+2*step-50p} -0.4 {t0+first+2*step} 0.2 {t0+first+3*step-50p} 0.2 {t0+first+3*step} -0.2
+ {t0+first+4*step-50p} -0.2 {t0+first+4*step} 0.1 {t0+first+5*step-50p} 0.1 {t0+first+5*step} -0.1
+ {t0+first+6*step-50p} -0.1 {t0+first+6*step} 0
+ {t0+window+first-50p} 0 {t0+window+first} 0.4 {t0+window+first+step-50p} 0.4 {t0+window+first+step} -0.4
+ {t0+window+first+2*step-50p} -0.4 {t0+window+first+2*step} 0.2 {t0+window+first+3*step-50p} 0.2
+ {t0+window+first+3*step} -0.2 {t0+window+first+4*step-50p} -0.2 {t0+window+first+4*step} 0.1
+ {t0+window+first+5*step-50p} 0.1 {t0+window+first+5*step} -0.1 {t0+window+first+6*step-50p} -0.1
+ {t0+window+first+6*step} 0
+ {toggle-50p} 0 {toggle} 0.4 {toggle+step-50p} 0.4 {toggle+step} -0.4
+ {toggle+2*step-50p} -0.4 {toggle+2*step} 0.2 {toggle+3*step-50p} 0.2 {toggle+3*step} -0.2
+ {toggle+4*step-50p} -0.2 {toggle+4*step} 0.1 {toggle+5*step-50p} 0.1 {toggle+5*step} -0.1
+ {toggle+6*step-50p} -0.1 {toggle+6*step} 0)

* CHIPS
* Low at the operating point, so the plus phase's bootstraps start charged, then +1 from 1 ns before window 0 and
* -1 through window 1. Window 2 is at zero input, with a rise at chips 4 and 10 and a fall at chips 7 and 13. Window
* 3 repeats the levels of windows 0 and 1 with a rise 0.4 ns and a fall 2.4 ns into each level, so every level
* carries one edge of each kind while the chips of windows 0 and 1 stay steady.
vchip_logic chip_logic 0 pwl(0 0 {t0-1n-25p} 0 {t0-1n+25p} 1
+ {t0+window-25p} 1 {t0+window+25p} 0
+ {t0+2*window+4n-25p} 0 {t0+2*window+4n+25p} 1 {t0+2*window+7n-25p} 1 {t0+2*window+7n+25p} 0
+ {t0+2*window+10n-25p} 0 {t0+2*window+10n+25p} 1 {t0+2*window+13n-25p} 1 {t0+2*window+13n+25p} 0
+ {toggle+0.4n-25p} 0 {toggle+0.4n+25p} 1 {toggle+2.4n-25p} 1 {toggle+2.4n+25p} 0
+ {toggle+step+0.4n-25p} 0 {toggle+step+0.4n+25p} 1 {toggle+step+2.4n-25p} 1 {toggle+step+2.4n+25p} 0
+ {toggle+2*step+0.4n-25p} 0 {toggle+2*step+0.4n+25p} 1 {toggle+2*step+2.4n-25p} 1 {toggle+2*step+2.4n+25p} 0
+ {toggle+3*step+0.4n-25p} 0 {toggle+3*step+0.4n+25p} 1 {toggle+3*step+2.4n-25p} 1 {toggle+3*step+2.4n+25p} 0
+ {toggle+4*step+0.4n-25p} 0 {toggle+4*step+0.4n+25p} 1 {toggle+4*step+2.4n-25p} 1 {toggle+4*step+2.4n+25p} 0
+ {toggle+5*step+0.4n-25p} 0 {toggle+5*step+0.4n+25p} 1 {toggle+5*step+2.4n-25p} 1 {toggle+5*step+2.4n+25p} 0)

.control
set num_threads=1
save v(vdiff) v(chip) v(inp) v(inn) v(xdut.xp) v(xdut.xn) v(xdut.sp) v(xdut.sn) v(xdut.gap) v(xdut.outp)
+ i(vcopy_p) i(vcopy_n)
tran 20p 128n
let bank_a_gate = v(xdut.gap) - v(xdut.outp)
wrdata quad.txt v(vdiff) v(chip) v(inp) v(inn) v(xdut.xp) v(xdut.xn) i(vcopy_p) i(vcopy_n) v(xdut.sp) v(xdut.sn)
+ bank_a_gate
rusage all
.endc
