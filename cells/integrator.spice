.param rin_w=1u rin_l=15.1u cf_w=36.5u cf_l=36.5u

.subckt integrator_network VDD VSS XP XN SP SN OUTP OUTN DMP DMPB GDO GDON

* INPUT RESISTORS
* 4 kohm, heads included
XRP XP SP VSS rppd w={rin_w} l={rin_l} b=0 m=1
XRN XN SN VSS rppd w={rin_w} l={rin_l} b=0 m=1

* FEEDBACK CAPACITORS
* 2 pF
XCFP SP OUTN cap_cmim w={cf_w} l={cf_l}
XCFN SN OUTP cap_cmim w={cf_w} l={cf_l}

* DUMP SWITCHES
* Summing nodes sit near 0.35 V, so a plain NMOS conducts with DMP high.
* 240 um. When the output dump closes, the Cf discharge current crosses this switch, and its drop is the step
* that the OTA inputs see. At 40 um it reached 170 mV at ss_cold, steered the whole tail and cut off a cascode, and
* the boosters took about 10 ns to recover. At 240 um it is near 70 mV.
XMD1 SP DMP SN VSS sg13_lv_nmos w=240u l=0.13u ng=48 as=81.6p ad=81.6p ps=512.6u pd=512.6u
* half-size dummies take back the channel charge when DMP falls
XMD2 SP DMPB SP VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=40.8p ad=40.8p ps=256.3u pd=256.3u
XMD3 SN DMPB SN VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=40.8p ad=40.8p ps=256.3u pd=256.3u
* two halves with gates bootstrapped from OUTP and OUTN, 30 um in all for the same reason
XMD4 OUTP GDO OUTN VSS sg13_lv_nmos w=15u l=0.13u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
XMD5 OUTP GDON OUTN VSS sg13_lv_nmos w=15u l=0.13u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u

* ESTIMATED WIRE LOADS
* estimated wire loads of the summing nodes and outputs
CWSP SP VSS 20f
CWSN SN VSS 20f
CWOP OUTP VSS 30f
CWON OUTN VSS 30f
.ends

.subckt integrator VDD VSS XP XN SP SN OUTP OUTN DMP DMPB GDO GDON CM1 CM2 VCM PBT PBS PBC NBC NBS
XNETWORK VDD VSS XP XN SP SN OUTP OUTN DMP DMPB GDO GDON integrator_network
* The loop benches open the CMFB output from the control input, which are tied here.
XOTA VDD VSS SP SN OUTP OUTN VCM CM1 CM2 GDO CMC CMC PBT PBS PBC NBC NBS ota
.ends
