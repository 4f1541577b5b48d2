* DIGRA CAL short: X-node impedance in calibration and in operation, input common modes of 0.30, 0.35 and 0.40 V

vdd vdd 0 {vdd}

* TIMING
* Calibration first, CAL high and the quad open. CAL then falls with steady chips, phase P on, and later phase M on.
* In each of the three states a differential test current of +itest, then -itest, is read at the end of its 2 ns.
.param itest=10u t_step=2n t_edge=50p
.param t_cal=3n t_cal_end=5.5n t_p=10n t_swap=12.5n t_m=17n t_stop=19.2n
.csparam itest=itest t_step=t_step t_cal=t_cal t_p=t_p t_m=t_m t_stop=t_stop

* CALD AND THE CHOPPER PHASES THROUGH KIT INVERTERS
* Phase P starts as CAL falls, as the clocking cell starts it, so the X nodes never float.
vcal_logic cal_logic 0 pwl(0 1 {t_cal_end} 1 {t_cal_end+t_edge} 0)
vphp_logic php_logic 0 pwl(0 0 {t_cal_end} 0 {t_cal_end+t_edge} 1 {t_swap} 1 {t_swap+t_edge} 0)
vphm_logic phm_logic 0 pwl(0 0 {t_swap+0.5n} 0 {t_swap+0.5n+t_edge} 1)
bcaln caln 0 v=v(vdd)*(1-v(cal_logic))
xinvcal cald caln vdd 0 sg13g2_inv_2
bphpn phpn 0 v=v(vdd)*(1-v(php_logic))
xinvphp php phpn vdd 0 sg13g2_inv_4
bphmn phmn 0 v=v(vdd)*(1-v(phm_logic))
xinvphm phm phmn vdd 0 sg13g2_inv_4

* TEST CURRENT
* Into XP and out of XN
vtest test 0 pwl(0 0
+ {t_cal-t_step} 0 {t_cal-t_step+t_edge} 1 {t_cal} 1 {t_cal+t_edge} -1 {t_cal+t_step} -1 {t_cal+t_step+t_edge} 0
+ {t_p-t_step} 0 {t_p-t_step+t_edge} 1 {t_p} 1 {t_p+t_edge} -1 {t_p+t_step} -1 {t_p+t_step+t_edge} 0
+ {t_m-t_step} 0 {t_m-t_step+t_edge} 1 {t_m} 1 {t_m+t_edge} -1 {t_m+t_step} -1 {t_m+t_step+t_edge} 0)

* ONE COPY FOR EACH INPUT COMMON MODE
* The core with its four chopper bootstraps as in the channel, the bias cell for VCMI, and the RF inputs behind
* 50 ohm per side. The banks are idle, with their gates and the integrator outputs at VSS. The integrator's input
* resistors are left out: they load both states alike.
.subckt cal_copy vdd cald php phm test vincm=0.35
iref vdd iref 10u
binp inp_drive 0 v={vincm}
rinp inp_drive inp 50
binn inn_drive 0 v={vincm}
rinn inn_drive inn 50
xcore vdd 0 inp inn xp xn 0 0 holdap holdan holdbp holdbn vcmi cald gq1 gq2 gq3 gq4 0 0 0 0 0 0 0 0 core
xbootq1 vdd 0 php vdd inp gq1 bootstrap size=4
xbootq2 vdd 0 php vdd inn gq2 bootstrap size=4
xbootq3 vdd 0 phm vdd inp gq3 bootstrap size=4
xbootq4 vdd 0 phm vdd inn gq4 bootstrap size=4
xbias vdd 0 iref vcm vcmi idac pbt pbs pbc nbc nbs inp inn bias
bxp 0 xp i={itest}*v(test)
bxn xn 0 i={itest}*v(test)
.ends

x30 vdd cald php phm test cal_copy vincm=0.30
x35 vdd cald php phm test cal_copy vincm=0.35
x40 vdd cald php phm test cal_copy vincm=0.40

.control
set num_threads=1
save v(x30.xp) v(x30.xn) v(x35.xp) v(x35.xn) v(x40.xp) v(x40.xn)
tran 5p $&t_stop

* IMPEDANCES
* Each reading has a name of its own. A measure that fails is an ngspice error, which voids the run.
let worst = 0
foreach cm 30 35 40
  foreach state cal p m
    let t_plus = t_{$state}
    let t_minus = t_{$state} + t_step
    foreach node xp xn
      meas tran {$node}_plus_{$state}_{$cm} find v(x{$cm}.{$node}) at=$&t_plus
      meas tran {$node}_minus_{$state}_{$cm} find v(x{$cm}.{$node}) at=$&t_minus
    end
    let z_xp_{$state}_{$cm} = (xp_plus_{$state}_{$cm} - xp_minus_{$state}_{$cm})/(2*itest)
    let z_xn_{$state}_{$cm} = (xn_minus_{$state}_{$cm} - xn_plus_{$state}_{$cm})/(2*itest)
  end
  foreach node xp xn
    let z_cal = z_{$node}_cal_{$cm}
    let z_p = z_{$node}_p_{$cm}
    let z_m = z_{$node}_m_{$cm}
    echo "z_cal_{$node}_0{$cm} = $&z_cal"
    echo "z_op_p_{$node}_0{$cm} = $&z_p"
    echo "z_op_m_{$node}_0{$cm} = $&z_m"
    let error = 100*abs(z_cal/z_p - 1)
    let worst = worst + (error - worst)*(error gt worst)
    let error = 100*abs(z_cal/z_m - 1)
    let worst = worst + (error - worst)*(error gt worst)
  end
end
echo "impedance_error_pct = $&worst"
rusage all
.endc
.end
