.subckt comparator VDD VSS HOLDAP HOLDAN HOLDBP HOLDBN SELA SELB CSH STB DEC READY

* MUX CONTROL
XMNsela sela_b SELA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsela sela_b SELA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNselb selb_b SELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPselb selb_b SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNcsh csh_b CSH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPcsh csh_b CSH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BANK MUX
* Transmission gates, since neither device alone conducts at mid-rail at ss_cold. L 0.3 has a lower threshold
* than the minimum length in this kit, and the widths are set by settling the pair gates before the strobe.
* Fingers stay at 6 um, since wider sg13_lv_pmos fingers lose current per micron.
XMNap inp SELA HOLDAP VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMPap inp sela_b HOLDAP VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
XMNan inn SELA HOLDAN VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMPan inn sela_b HOLDAN VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
XMNbp inp SELB HOLDBP VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMPbp inp selb_b HOLDBP VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
XMNbn inn SELB HOLDBN VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMPbn inn selb_b HOLDBN VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
* input short, 2/0.13 and 4/0.13 clear the kickback of a decision within a few chips
XMNshort inp CSH inn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPshort inp csh_b inn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STRONGARM
XMNstb stb_b STB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPstb stb_b STB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The tail conducts whenever a bank is selected, and the strobe only releases the reset switches. A tail switched by
* the strobe started each decision from a tail near VSS, pulled xn and xp 0.1 V below VSS while the pair's channel
* formed, and kicked 60 mV of common mode onto the inputs. CSH turns it off with CAL low.
XMPtail tail CSH VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 64/1 (64 um2, 0.39 mV sigma of threshold). L 1 keeps the 2 nm length mismatch near 0.4 mV at tt. At the 0.54 V bank
* level (pmos ss_cold, gm/ID 15, 0.75 uA/um) each side charges xn in about 0.7 ns.
XMPinp xn inp tail VDD sg13_lv_pmos w=64u l=1u ng=8 as=14.560p ad=12.160p ps=83.64u pd=67.04u
XMPinn xp inn tail VDD sg13_lv_pmos w=64u l=1u ng=8 as=14.560p ad=12.160p ps=83.64u pd=67.04u
* latch devices of 2.4 um2, whose thresholds reach the input divided by 6 to 8 at tt and 3 to 5 at ff_hot. The NMOS
* at L 0.6 weigh a third less at ff_hot than at 8/0.3.
XMPlatn outn outp xn VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u
XMPlatp outp outn xp VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u
XMNlatn outn outp VSS VSS sg13_lv_nmos w=4u l=0.6u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
XMNlatp outp outn VSS VSS sg13_lv_nmos w=4u l=0.6u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
* reset to VSS while STB is low; 2 um on xn and xp, since they also sink the pair current
XMNresetxn xn stb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNresetxp xp stb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNresetoutn outn stb_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNresetoutp outp stb_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
* Each output sees one inverter in the same state whatever the last decision, so the latch adds no hysteresis.
* Twice the minimum width, which brings DEC about 0.1 ns sooner at ss_cold.
XMNsetb set_b outp VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPsetb set_b outp VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNclearb clear_b outn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPclearb clear_b outn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* NAND latch holds DEC while both StrongARM outputs are reset low
XMNhelda held set_b held_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNheldb held_mid held_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPhelda held set_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPheldb held held_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNheldba held_b clear_b heldb_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNheldbb heldb_mid held VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPheldba held_b clear_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPheldbb held_b held VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNdec DEC held_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPdec DEC held_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u

* READY DELAY
* The decision enables a PMOS that charges 100 fF through rppd, and the reset discharges it at once. RC sets
* the delay, so it moves with the resistor and capacitor corners only.
XMNdecideda decided set_b decided_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNdecidedb decided_mid clear_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdecideda decided set_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdecidedb decided clear_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNvalidb valid_b decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPvalidb valid_b decided VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPcharge charge valid_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRdelay charge delay VSS rppd w=0.5u l=18u b=0 m=1
XCdelay delay VSS cap_cmim w=8.2u l=8.2u
XMNdischarge delay valid_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNready_b ready_b delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPready_b ready_b delay VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNready READY ready_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPready READY ready_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRE LOADS
Cwire_inp inp VSS 3f
Cwire_inn inn VSS 3f
Cwire_dec DEC VSS 2f
Cwire_ready READY VSS 2f

.ends
