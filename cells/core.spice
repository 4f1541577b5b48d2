.subckt core VDD VSS INP INN XP XN OUTP OUTN HOLDAP HOLDAN HOLDBP HOLDBN VCMI CALD GQ1 GQ2 GQ3 GQ4 GAP GAN GBP GBN GCAP GCAN GCBP GCBN

* CHOPPER QUAD
XMQ1 XP GQ1 INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ 24 um gives 40 ohm at 0.65 V and ss_cold, Ron/R 1 %
XMQ2 XN GQ2 INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1
XMQ3 XN GQ3 INP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1
XMQ4 XP GQ4 INN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u $ as XMQ1

* CALIBRATION SHORT
* A bridge from CP to CN, behind an rppd on each side, gives each X node about the 80 ohm of the operating path for a
* differential current. At L 0.45 the bridge's on-resistance changes 1.7 times from ff_hot at 0.30 V to ss_cold at
* 0.40 V, against 6.8 times at L 0.13, where the threshold is higher.
XRCP XP CP VSS rppd w=6u l=0.62u b=0 m=1 $ 38.5 ohm at tt, about half the path
XRCN XN CN VSS rppd w=6u l=0.62u b=0 m=1 $ as XRCP
XMCS CP CALD CN VSS sg13_lv_nmos w=33u l=0.45u ng=11 as=6.27p ad=6.27p ps=37.18u pd=37.18u $ 75 ohm at tt and 0.35 V, 36 per side with XMCP; 14 % over the path at ss_cold and 0.40 V
XMCP CP CALD VCMI VSS sg13_lv_nmos w=3u l=0.45u ng=1 as=1.14p ad=0.57p ps=6.76u pd=3.38u $ holds the common mode at VCMI, an end finger of the bridge
XMCN CN CALD VCMI VSS sg13_lv_nmos w=3u l=0.45u ng=1 as=1.14p ad=0.57p ps=6.76u pd=3.38u $ as XMCP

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
