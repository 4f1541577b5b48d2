.subckt dac VDD VSS T0 T1 T2 T3 T4 T5 GATE CALD SP SN IDAC

* INPUT INVERTERS
XMNt0 t0_b T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt0 t0_b T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt1 t1_b T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt1 t1_b T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt2 t2_b T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt2 t2_b T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt3 t3_b T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt3 t3_b T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt4 t4_b T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt4 t4_b T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt5 t5_b T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt5 t5_b T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNcald cald_b CALD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPcald cald_b CALD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* GATE BUFFERS
* The dummy switches take gate_d, one inverter after the summing-node switches, so at the rising edge the
* collectors reach the summing nodes before they leave the dummy node and never float.
XMNgate_b gate_b GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPgate_b gate_b GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNgate_t gate_t gate_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPgate_t gate_t gate_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNgate_d gate_d gate_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPgate_d gate_d gate_t VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* REFERENCE
* gm/ID 14 at L 4 (nmos tt): 1 uA in the diode keeps 0.35 V of headroom for the sinks
XMNref IDAC IDAC VSS VSS sg13_lv_nmos w=2u l=4u ng=5 as=0.68p ad=0.68p ps=7.4u pd=7.4u
* same size as the diode
XMNmir vbp IDAC VSS VSS sg13_lv_nmos w=2u l=4u ng=5 as=0.68p ad=0.68p ps=7.4u pd=7.4u
* eleven unit fingers, one more than the 1 uA ratio, because the NMOS mirror runs at a higher drain voltage than the reference diode
XMPref vbp vbp VDD VDD sg13_lv_pmos w=5.5u l=10u ng=11 as=1.87p ad=1.87p ps=18.48u pd=18.48u

* BINARY SOURCES
* The unit finger 0.5/10 carries 100 nA at gm/ID 6 (pmos tt), 0.6 % current match. Each bit is one instance with
* a finger for each unit, so the narrow-width effect is the same in every bit and each bit draws its own mismatch.
XMPbit0 src0 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPbit1 src1 vbp VDD VDD sg13_lv_pmos w=1u l=10u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMPbit2 src2 vbp VDD VDD sg13_lv_pmos w=2u l=10u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMPbit3 src3 vbp VDD VDD sg13_lv_pmos w=4u l=10u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMPbit4 src4 vbp VDD VDD sg13_lv_pmos w=8u l=10u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMPbit5 src5 vbp VDD VDD sg13_lv_pmos w=16u l=10u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u

* BIT STEERING
* Each source goes to the P or N collector through an NMOS in triode. The code only changes while GATE is low,
* so these switches have 8 ns to settle and stay small, except where they pass the upper bits.
XMNp0 posc T0 src0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNn0 negc t0_b src0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNp1 posc T1 src1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNn1 negc t1_b src1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNp2 posc T2 src2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNn2 negc t2_b src2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNp3 posc T3 src3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNn3 negc t3_b src3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* widths grow with the bit current, so no source drain sits more than a few millivolts from its collector
XMNp4 posc T4 src4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNn4 negc t4_b src4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNp5 posc T5 src5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNn5 negc t5_b src5 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CENTERING UNIT
* Two half units, each the unit finger at twice the length, since a narrower finger would not track the unit.
* One always feeds the N collector, the other feeds P while CALD is low and N while it is high.
XMPhalfa srch vbp VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNph posc cald_b srch VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNnh negc CALD srch VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPhalfb negc vbp VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMMON-MODE SINKS
* 3.2 uA each, 32 units, gm/ID 14 at L 4 (nmos tt) so they stay saturated above 0.2 V.
* They sit on the collectors, so the gate switches pass only the net current of each side.
XMNsinkp posc IDAC VSS VSS sg13_lv_nmos w=6.4u l=4u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XMNsinkn negc IDAC VSS VSS sg13_lv_nmos w=6.4u l=4u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u

* GATE SWITCHES
* 6/0.13 to the summing nodes, because the collectors and the source drains behind them must settle within 0.5 ns at ss_cold
XMNsp SP gate_t posc VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNsn SN gate_t negc VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1/0.13 to the dummy node passes 3.2 uA with about 10 mV and injects little charge when it opens
XMNdp dummy gate_d posc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdn dummy gate_d negc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DUMMY NODE
* Four extra units always flow into a diode that holds the dummy node near the summing-node level, whatever the source-to-sink mismatch
XMPbleed dummy vbp VDD VDD sg13_lv_pmos w=2u l=10u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
* 200 fF keeps the dummy node within millivolts while the collectors change over
XCdummy dummy VSS cap_cmim w=11.5u l=11.5u
* 0.5/4 at 0.4 uA sits about 10 mV below the 0.35 V summing-node level at ss_cold
XMNhold dummy dummy VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ESTIMATED WIRE LOADS
Cwire_vbp vbp VSS 5f
Cwire_dummy dummy VSS 5f
Cwire_sp SP VSS 5f
Cwire_sn SN VSS 5f

.ends
