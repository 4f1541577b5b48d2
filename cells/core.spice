.subckt core VDD VSS INP INN XP XN OUTP OUTN HOLDAP HOLDAN HOLDBP HOLDBN VCMI CALD GQ1 GQ2 GQ3 GQ4 GAP GAN GBP GBN GCAP GCAN GCBP GCBN

* CHOPPER QUAD
XMQ1 XP GQ1 INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ 24 um gives 40 ohm at 0.65 V and ss_cold, Ron/R 1 %
XMQ2 XN GQ2 INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1
XMQ3 XN GQ3 INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1
XMQ4 XP GQ4 INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1

* CALIBRATION SHORT
XMCP XP CALD VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.76p ps=2.38u pd=4.76u $ holds XP against leakage only
XMCN XN CALD VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.76p ps=2.38u pd=4.76u $ as XMCP

* BANK A
XMAP HOLDAP GAP OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u $ 90 ohm at 0.8 V and ss_cold, so the dump clears the new bank
XMAN HOLDAN GAN OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u $ as XMAP
XCAP HOLDAP VSS cap_cmim w=25.82u l=25.82u $ 1 pF
XCAN HOLDAN VSS cap_cmim w=25.82u l=25.82u $ 1 pF
* Each clear switch is two halves whose gates are bootstrapped from OUTP and OUTN, so their charge is common mode.
XMCA HOLDAP GCAP HOLDAN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.04p ad=3.04p ps=17.04u pd=17.04u $ about 40 ohm with XMCA2 at ss_cold, clears the bank in 0.2 ns
XMCA2 HOLDAP GCAN HOLDAN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.04p ad=3.04p ps=17.04u pd=17.04u $ as XMCA

* BANK B
XMBP HOLDBP GBP OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u $ as XMAP
XMBN HOLDBN GBN OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u $ as XMAP
XCBP HOLDBP VSS cap_cmim w=25.82u l=25.82u $ 1 pF
XCBN HOLDBN VSS cap_cmim w=25.82u l=25.82u $ 1 pF
XMCB HOLDBP GCBP HOLDBN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.04p ad=3.04p ps=17.04u pd=17.04u $ as XMCA
XMCB2 HOLDBP GCBN HOLDBN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.04p ad=3.04p ps=17.04u pd=17.04u $ as XMCA
.ends
