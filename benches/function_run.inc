* DIGRA function, the deck that function.sp and function_cm.sp share: calibration, a gain probe, then
* +FS +FS 0 -FS +FS 0 windows 25 % beyond full scale, and a chopping burst at zero input

.param t_release={t0+window+0.5n} t_ramp=0
.include channel.inc
.include ../cosim/trim_logic.spice

* INPUT
* Windows 9 and 10 probe the held gain with plus and minus half of full scale at the typical gain. The run stops
* after window 10, sets vscale to 25 % beyond full scale at the measured gain and resumes. Windows 12 to 17 then
* carry +FS +FS 0 -FS +FS 0; window 15 is negative through its chips.
.param vprobe={0.5*0.4/3.9}
vprobe probe 0 pwl(0 0
+ {t0+9*window-50p} 0 {t0+9*window} {vprobe}
+ {t0+10*window-50p} {vprobe} {t0+10*window} {-vprobe}
+ {t0+11*window-50p} {-vprobe} {t0+11*window} 0)
vpattern pattern 0 pwl(0 0
+ {t0+12*window-50p} 0 {t0+12*window} 1
+ {t0+14*window-50p} 1 {t0+14*window} 0
+ {t0+15*window-50p} 0 {t0+15*window} 1
+ {t0+17*window-50p} 1 {t0+17*window} 0)
vscale scale 0 dc 0
bvdiff vdiff 0 v=v(probe)+v(scale)*v(pattern)
bprobe_level probe_level 0 v=vprobe

* CHIPS
* Low until 1 ns before window 0. At the operating point CAL is still low, so the quad's minus phase is on and its R
* sets the summing nodes; in a run with chips high and the plus phase gated off as well, the operating point failed.
* Then steady +1, but -1 from chip 1 of window 14, which gives the chip 1 edge that the dump margin is read against,
* to the end of window 15.
vchip_steady chip_steady 0 pwl(0 0 {t0-1n-25p} 0 {t0-1n+25p} 1
+ {t0+14*window+1n-25p} 1 {t0+14*window+1n+25p} 0 {t0+16*window-25p} 0
+ {t0+16*window+25p} 1)

* CHOPPING BURST
* Chips 4 to 27 of window 18 alternate, 24 chip edges at zero input, while bank B holds window 17. burst_on steps
* while the burst is low. The pins are read from burst_start to burst_stop, which leaves 2 ns after the last chip
* edge for the delay of the chopper phases, and the same span of window 17, with steady chips, is their baseline.
.param burst_start={t0+18*window+3.5n} burst_stop={t0+18*window+29n} baseline_start={t0+17*window+3.5n}
vburst burst 0 pulse(0 1 {t0+18*window+4n-25p} 50p 50p 0.95n 2n)
vburst_on burst_on 0 pwl(0 0 {burst_start} 0 {burst_start+1p} 1 {t0+18*window+27.5n} 1 {t0+18*window+27.5n+1p} 0)
bchip_logic chip_logic 0 v=v(chip_steady)*(1-v(burst)*v(burst_on))
bburst_start burst_start 0 v=burst_start
bburst_stop burst_stop 0 v=burst_stop
bbaseline_start baseline_start 0 v=baseline_start

.control
set num_threads=1
save v(vdd) v(probe_level) v(held_a) v(held_b) v(done) v(rst_n) v(dump) v(chip) v(sum_diff) v(out_diff) v(holdap) v(holdan) v(holdbp) v(holdbn)
+ v(xdut.outp) v(xdut.outn) v(xdut.sp) v(xdut.gap) v(xdut.gbp) v(xdut.gcap) v(xdut.gcbp) v(xdut.dmp) v(xdut.gdo)
+ v(xdut.gq1) v(xdut.gq2) v(xdut.gq3) v(xdut.gq4) v(inp) v(inn) v(inp_drive) v(inn_drive) v(xdut.php) v(xdut.phm) v(burst_start) v(burst_stop) v(baseline_start)

* GAIN PROBE
stop when time > 357n
tran 100p 608n
meas tran probe_plus find v(held_b) at=350n
meas tran probe_minus find v(held_a) at=356.5n
meas tran probe_level find v(probe_level) at=1n
let drive = 1.25*0.4*2*probe_level/(probe_plus - probe_minus)
alter vscale dc = $&drive
delete all
resume

* HELD WINDOWS 12 TO 17
let rst_level = v(rst_n) - v(vdd)/2
let done_level = v(done) - v(vdd)/2
let dump_level = v(dump) - v(vdd)/2
let bank_a_gate = v(xdut.gap) - v(xdut.outp)
let bank_b_gate = v(xdut.gbp) - v(xdut.outp)
let clear_gate = v(xdut.gcap) - v(holdap)
let release_gate = v(xdut.gdo) - v(xdut.outp)
let dump_gate = v(xdut.dmp) - v(xdut.sp)
let chip_gate = v(xdut.gq3) - v(inp)
meas tran t_release when rst_level=0 rise=1
meas tran t_done when done_level=0 rise=1
meas tran held_0 find v(held_a) at=446n
meas tran held_1 find v(held_b) at=478n
meas tran held_2 find v(held_a) at=510n
meas tran held_3 find v(held_b) at=542n
meas tran held_4 find v(held_a) at=574n
meas tran held_5 find v(held_b) at=606n
meas tran probe_held_plus find v(held_b) at=350n
meas tran probe_held_minus find v(held_a) at=382n
print drive

* SUMMING NODES THROUGH THE RAMPS
* chips 4 to 31 of windows 12, 13, 15 and 16, after the dump transient has settled
meas tran ramp_max_0 max v(sum_diff) from=390n to=417n
meas tran ramp_min_0 min v(sum_diff) from=390n to=417n
meas tran ramp_max_1 max v(sum_diff) from=422n to=449n
meas tran ramp_min_1 min v(sum_diff) from=422n to=449n
meas tran ramp_max_2 max v(sum_diff) from=486n to=513n
meas tran ramp_min_2 min v(sum_diff) from=486n to=513n
meas tran ramp_max_3 max v(sum_diff) from=518n to=545n
meas tran ramp_min_3 min v(sum_diff) from=518n to=545n

* CHIP-0 SEQUENCE
* Edge 13 ends window 12 on bank A and edge 14 ends window 13 on bank B, both after +FS. A switch counts as on
* while its gate is 0.5 V above the node it passes. Edge 14 opens bank B, clears and joins bank A, and has the chip 1
* edge of window 14.
meas tran edge_13 when dump_level=0 rise=1 from=417n to=419n
meas tran edge_14 when dump_level=0 rise=1 from=449n to=451n
meas tran hold_a when bank_a_gate=0.5 fall=1 from=417n to=420n
meas tran hold_b when bank_b_gate=0.5 fall=1 from=449n to=452n
meas tran clear_on when clear_gate=0.5 rise=1 from=449n to=452n
meas tran clear_off when clear_gate=0.5 fall=1 from=449n to=452n
meas tran track_on when bank_a_gate=0.5 rise=1 from=449n to=452n
meas tran release when release_gate=0.5 fall=1 from=449n to=452.5n
meas tran dump_open when dump_gate=0.5 fall=1 from=449n to=452.5n
meas tran chip_1 when chip_gate=0.5 rise=1 from=450n to=453.5n
meas tran bank_at_open find v(held_a) when dump_gate=0.5 fall=1 from=449n to=452.5n
meas tran residual_after_fs find v(out_diff) when dump_gate=0.5 fall=1 from=449n to=452.5n
meas tran residual_after_zero find v(out_diff) when dump_gate=0.5 fall=1 from=481n to=484.5n

* PINS AND CHOPPER PHASES THROUGH THE BURST
meas tran burst_start find v(burst_start) at=1n
meas tran burst_stop find v(burst_stop) at=1n
meas tran baseline_start find v(baseline_start) at=1n
wrdata function_pins.txt v(inp_drive) v(inp) v(inn_drive) v(inn) v(xdut.php) v(xdut.phm) v(xdut.gq1) v(xdut.gq2) v(xdut.gq3) v(xdut.gq4)
rusage all
.endc
