* SOURCE AND CHOPPER QUAD
* 50 ohm per side from the drives at the input common mode, chips steady at +1. The closed pair has its
* bootstrapped gate held at the input level + 0.93 VDD by a bench source, the open pair has its gate low.
.subckt quad_front VDD VSS DRIVEP DRIVEN XP XN
rsp DRIVEP INP 50
rsn DRIVEN INN 50
vboot gate_on DRIVEP {0.93*vdd}
XMQ1 XP gate_on INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMQ2 XN gate_on INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMQ3 XN VSS INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMQ4 XP VSS INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
CXP XP VSS 15f
CXN XN VSS 15f
.ends

* HOLD BANKS
* Bank A tracks with its gate at VCM + 0.93 VDD, bank B holds with its switch open. Each plate carries the
* 150 fF converter load.
.subckt bank_pair VDD VSS OUTP OUTN VCM HOLDAP HOLDAN
vboot gate_on VCM {0.93*vdd}
XMAP HOLDAP gate_on OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMAN HOLDAN gate_on OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XCAP HOLDAP VSS cap_cmim w=25.82u l=25.82u
XCAN HOLDAN VSS cap_cmim w=25.82u l=25.82u
CHAP HOLDAP VSS 158f
CHAN HOLDAN VSS 158f
XMBP HOLDBP VSS OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMBN HOLDBN VSS OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XCBP HOLDBP VSS cap_cmim w=25.82u l=25.82u
XCBN HOLDBN VSS cap_cmim w=25.82u l=25.82u
CHBP HOLDBP VSS 158f
CHBN HOLDBN VSS 158f
.ends

* DAC IN ITS GATED STATE
* Code 32 with the centering unit on nets zero differential current, so the open integrator keeps its outputs
* centred at DC while every source and sink of the DAC still reaches the summing nodes.
.subckt dac_gated VDD VSS SP SN IDAC
xdac VDD VSS VSS VSS VSS VSS VSS VDD VDD VDD SP SN IDAC dac
.ends
