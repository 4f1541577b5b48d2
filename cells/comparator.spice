.subckt comparator VDD VSS HOLDAP HOLDAN HOLDBP HOLDBN SELA SELB CSH STB DEC READY

* MUX CONTROL
* the PMOS halves of the mux carry 144 um of gate on each select, so these inverters are three times the former size
XMNsela sela_b SELA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPsela sela_b SELA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNselb selb_b SELB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPselb selb_b SELB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNcsh csh_b CSH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPcsh csh_b CSH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BANK MUX
* Transmission gates, since neither device alone conducts at mid-rail at ss_cold. L 0.3 has a lower threshold
* than the minimum length in this kit. The widths are three times the former ones, because the preamplifier pair
* loads each input with about 1.1 pF. The mux and that gate then settle with about 0.4 ns at ss_cold.
* Fingers stay at 6 um, since wider sg13_lv_pmos fingers lose current per micron.
XMNap inp SELA HOLDAP VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMPap inp sela_b HOLDAP VDD sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMNan inn SELA HOLDAN VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMPan inn sela_b HOLDAN VDD sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMNbp inp SELB HOLDBP VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMPbp inp selb_b HOLDBP VDD sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMNbn inn SELB HOLDBN VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMPbn inn selb_b HOLDBN VDD sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
* input short, 2/0.13 and 4/0.13 clear the kickback of a decision within a few chips
XMNshort inp CSH inn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPshort inp csh_b inn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS
* Constant-gm core, on while CSH is low. MPratio has four times the width of MPbias and Rs in its source, so the
* current is set by Rs and the pair's gm against the rppd loads, that is the gain, holds over the corners.
* The current therefore rises with temperature and falling Rs, from 8 uA at ss_cold to 20 uA at ff_hot.
XMPbias pb pb VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPratio nd pb rs VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRs VDD rs VSS rppd w=2u l=48u b=0 m=1
XMNdiode nd nd VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNmirror pb nd VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* off while CSH is high (through the filter below)
XMPoff pb cshf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNoff nd cshf VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up: MNkick pulls pb down while nd is low, and MNsense ends it as soon as the core conducts
XMPstart start cshf VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsense start nd VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNstartoff start cshf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNkick pb start VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PREAMPLIFIER
* The tail has its own diode, fed with about half the tail current. A 0.4 V input swings ptail by 0.1 to 0.15 V,
* and through the tail's Cgd that kick would otherwise sit on pb for 10 ns and change the gain at the next decision.
XMNtmirror pt nd VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMPtdiode pt pt VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMPtoff pt cshf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPptail ptail pt VDD VDD sg13_lv_pmos w=64u l=0.3u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 22 to 74 uA a side, 80 mV across it at ss_cold
* 192 um2 a side (0.22 mV sigma of threshold difference). L 1 keeps the 2 nm length draw to 0.16 mV at ff_hot,
* where the pair runs at gm/ID 14 (28 at ss_cold). L 2 would take 20 mV more of the tail's 80 mV at ss_cold.
XMPpinp dn inp ptail VDD sg13_lv_pmos w=192u l=1u ng=32 as=38.28p ad=36.48p ps=216.76u pd=204.16u
XMPpinn dp inn ptail VDD sg13_lv_pmos w=192u l=1u ng=32 as=38.28p ad=36.48p ps=216.76u pd=204.16u
* The cascodes keep the loads and the StrongARM off the pair's drains: the output settles about twice as fast
* and the Miller capacitance on the bank falls. vcas, about half of V_R, comes from a mirror into rppd.
XMPcasn pren vcas dn VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMPcasp prep vcas dp VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMPcasbias vclamp pb VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 100 kohm from the tail keeps the off side's cascode conducting during a 0.4 V input, so its source does not
* drift to VSS and need 10 ns to recharge once the input returns.
XRbleedp ptail dp VSS rppd w=0.5u l=192u b=0 m=1
XRbleedn ptail dn VSS rppd w=0.5u l=192u b=0 m=1
* Clamps near 0.95 V at ff_hot, where 2 I R_L would drive the conducting pair into triode, lift ptail and leave the
* output common mode 10 mV high at the next strobe, which the bench reads as hysteresis. At V_R they leak 0.2 uA.
XRclamp vclamp vcas VSS rppd w=1u l=5u b=0 m=1
XMPclampp VSS vclamp prep VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMPclampn VSS vclamp pren VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRcas vcas VSS VSS rppd w=1u l=15u b=0 m=1
* rppd loads of 154 um2 (0.13 % sigma, 0.07 to 0.13 mV at the input). V_R is 0.27, 0.49 and 0.69 V at ss_cold, tt
* and ff_hot, which keeps the StrongARM pair's overdrive near 0.3 V, and the gain is 6.4 to 8.3.
XRloadp prep VSS VSS rppd w=2u l=77u b=0 m=1
XRloadn pren VSS VSS rppd w=2u l=77u b=0 m=1

* STRONGARM
XMNstb stb_b STB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPstb stb_b STB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The tail conducts whenever a bank is selected and the strobe only releases the reset switches, so the pair's
* gate capacitance is a steady load on the preamplifier. A switched tail drew charge from the preamplifier
* outputs at each strobe, and the latch then saw a gain of about 6 instead of 8 at ff_hot.
XMNsabias sab nd VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMPsabias sab sab VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMPsaoff sab cshf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsacs tail sab VDD VDD sg13_lv_pmos w=128u l=0.3u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ 16 core units, about 0.11 mA
* 9 um2: a larger gate slows the preamplifier output past the recovery from 0.4 V at ss_cold
XMPinp xn prep tail VDD sg13_lv_pmos w=12u l=0.75u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMPinn xp pren tail VDD sg13_lv_pmos w=12u l=0.75u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* latch lengths cut their length draws, which reach the input divided by the preamplifier gain
XMPlatn outn outp xn VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPlatp outp outn xp VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNlatn outn outp VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNlatp outp outn VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* reset to VSS while STB is low; 1 um on xn and xp, which also sink the pair current
XMNresetxn xn stb_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNresetxp xp stb_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
* the delay, so it moves with the resistor and capacitor corners only. 20 um keeps DEC 0.8 ns ahead at ff_hot.
XMNdecideda decided set_b decided_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNdecidedb decided_mid clear_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdecideda decided set_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdecidedb decided clear_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNvalidb valid_b decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPvalidb valid_b decided VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPcharge charge valid_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRdelay charge delay VSS rppd w=0.5u l=20u b=0 m=1
XCdelay delay VSS cap_cmim w=8.2u l=8.2u
XMNdischarge delay valid_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNready_b ready_b delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPready_b ready_b delay VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNready READY ready_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPready READY ready_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CSH FILTER
* SELA and SELB break before make, so CSH rises for a gate delay at each change of bank. The bias is switched from
* CSH through 0.4 ns of RC, because a 0.1 ns pulse on its enables took it 20 ns to recover.
XRcshf CSH cshrc VSS rppd w=0.5u l=20u b=0 m=1
XCcshf cshrc VSS cap_cmim w=5u l=5u
XMNcshfb cshf_b cshrc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPcshfb cshf_b cshrc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNcshf cshf cshf_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPcshf cshf cshf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRE LOADS
Cwire_inp inp VSS 3f
Cwire_inn inn VSS 3f
Cwire_prep prep VSS 3f
Cwire_pren pren VSS 3f
Cwire_dec DEC VSS 2f
Cwire_ready READY VSS 2f

.ends
