.subckt dac VDD VSS T0 T1 T2 T3 T4 T5 GATE CALD SP SN IDAC

* INPUT INVERTERS
* Minimum-size pairs, so each input is buffered once and both polarities are available
XMNt0_b t0_b T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt0_b t0_b T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt0_t t0_t t0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt0_t t0_t t0_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt1_b t1_b T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt1_b t1_b T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt1_t t1_t t1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt1_t t1_t t1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt2_b t2_b T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt2_b t2_b T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt2_t t2_t t2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt2_t t2_t t2_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt3_b t3_b T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt3_b t3_b T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt3_t t3_t t3_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt3_t t3_t t3_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt4_b t4_b T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt4_b t4_b T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt4_t t4_t t4_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt4_t t4_t t4_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt5_b t5_b T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt5_b t5_b T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNt5_t t5_t t5_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPt5_t t5_t t5_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNcald_b cald_b CALD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPcald_b cald_b CALD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNcald_t cald_t cald_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPcald_t cald_t cald_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* gate_b drives sixteen steering gates and two sink switches, so its inverter is four times the others
XMNgate_b gate_b GATE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPgate_b gate_b GATE VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNgate_t gate_t gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPgate_t gate_t gate_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* REFERENCE
* gm/ID 14 at L 4 (nmos tt): 1 uA in the diode keeps 0.35 V of headroom for the sinks
XMNref IDAC IDAC VSS VSS sg13_lv_nmos w=2u l=4u ng=5 as=0.68p ad=0.68p ps=7.4u pd=7.4u
* same size as the diode
XMNmir vbp IDAC VSS VSS sg13_lv_nmos w=2u l=4u ng=5 as=0.68p ad=0.68p ps=7.4u pd=7.4u
* eleven unit fingers, one more than the 1 uA ratio, because the NMOS mirror runs at a higher drain voltage than the reference diode
XMPref vbp vbp VDD VDD sg13_lv_pmos w=5.5u l=10u ng=11 as=1.87p ad=1.87p ps=18.48u pd=18.48u

* BINARY SOURCES
* The unit finger 0.5/10 carries 100 nA at gm/ID 6 (pmos tt), 0.6 % current match. Each bit is one instance with a finger
* for each unit, so the narrow-width effect is the same in every bit and each bit draws its own mismatch.
* Each source is steered by one NMOS switch in triode to SP, SN or the dummy node. Its drain then follows the
* destination within millivolts, so a hand-over moves little charge and settles through the switch resistance.
* The dump switch is driven from the two output switches, so it opens after one of them closes and a drain never floats.
* bit 0, 1 unit
XMPbit0 src_bit0 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNsp_bit0a onp_bit0 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit0b onp_bit0 t0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit0a sp_bit0_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit0b onp_bit0 t0_b sp_bit0_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit0a onn_bit0 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit0b onn_bit0 t0_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit0a sn_bit0_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit0b onn_bit0 t0_t sn_bit0_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit0 SP onp_bit0 src_bit0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit0 SN onn_bit0 src_bit0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit0a ond_bit0 onp_bit0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit0b ond_bit0 onn_bit0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit0a dump_bit0_mid onp_bit0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit0b ond_bit0 onn_bit0 dump_bit0_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit0 dummy ond_bit0 src_bit0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit 1, 2 units
XMPbit1 src_bit1 vbp VDD VDD sg13_lv_pmos w=1u l=10u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMNsp_bit1a onp_bit1 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit1b onp_bit1 t1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit1a sp_bit1_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit1b onp_bit1 t1_b sp_bit1_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit1a onn_bit1 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit1b onn_bit1 t1_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit1a sn_bit1_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit1b onn_bit1 t1_t sn_bit1_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit1 SP onp_bit1 src_bit1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit1 SN onn_bit1 src_bit1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit1a ond_bit1 onp_bit1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit1b ond_bit1 onn_bit1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit1a dump_bit1_mid onp_bit1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit1b ond_bit1 onn_bit1 dump_bit1_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit1 dummy ond_bit1 src_bit1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit 2, 4 units
XMPbit2 src_bit2 vbp VDD VDD sg13_lv_pmos w=2u l=10u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMNsp_bit2a onp_bit2 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit2b onp_bit2 t2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit2a sp_bit2_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit2b onp_bit2 t2_b sp_bit2_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit2a onn_bit2 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit2b onn_bit2 t2_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit2a sn_bit2_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit2b onn_bit2 t2_t sn_bit2_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit2 SP onp_bit2 src_bit2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit2 SN onn_bit2 src_bit2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit2a ond_bit2 onp_bit2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit2b ond_bit2 onn_bit2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit2a dump_bit2_mid onp_bit2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit2b ond_bit2 onn_bit2 dump_bit2_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit2 dummy ond_bit2 src_bit2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit 3, 8 units, switch width scaled with the drain capacitance it must settle
XMPbit3 src_bit3 vbp VDD VDD sg13_lv_pmos w=4u l=10u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMNsp_bit3a onp_bit3 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit3b onp_bit3 t3_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit3a sp_bit3_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit3b onp_bit3 t3_b sp_bit3_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit3a onn_bit3 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit3b onn_bit3 t3_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit3a sn_bit3_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit3b onn_bit3 t3_t sn_bit3_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit3 SP onp_bit3 src_bit3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsn_bit3 SN onn_bit3 src_bit3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNdump_bit3a ond_bit3 onp_bit3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit3b ond_bit3 onn_bit3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit3a dump_bit3_mid onp_bit3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit3b ond_bit3 onn_bit3 dump_bit3_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit3 dummy ond_bit3 src_bit3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bit 4, 16 units, switch width scaled with the drain capacitance it must settle
XMPbit4 src_bit4 vbp VDD VDD sg13_lv_pmos w=8u l=10u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMNsp_bit4a onp_bit4 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit4b onp_bit4 t4_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit4a sp_bit4_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit4b onp_bit4 t4_b sp_bit4_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit4a onn_bit4 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit4b onn_bit4 t4_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit4a sn_bit4_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit4b onn_bit4 t4_t sn_bit4_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit4 SP onp_bit4 src_bit4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNsn_bit4 SN onn_bit4 src_bit4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdump_bit4a ond_bit4 onp_bit4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit4b ond_bit4 onn_bit4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit4a dump_bit4_mid onp_bit4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit4b ond_bit4 onn_bit4 dump_bit4_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit4 dummy ond_bit4 src_bit4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* bit 5, 32 units, switch width scaled with the drain capacitance it must settle
XMPbit5 src_bit5 vbp VDD VDD sg13_lv_pmos w=16u l=10u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMNsp_bit5a onp_bit5 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_bit5b onp_bit5 t5_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_bit5a sp_bit5_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_bit5b onp_bit5 t5_b sp_bit5_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_bit5a onn_bit5 gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_bit5b onn_bit5 t5_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_bit5a sn_bit5_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_bit5b onn_bit5 t5_t sn_bit5_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_bit5 SP onp_bit5 src_bit5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNsn_bit5 SN onn_bit5 src_bit5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdump_bit5a ond_bit5 onp_bit5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_bit5b ond_bit5 onn_bit5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_bit5a dump_bit5_mid onp_bit5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_bit5b ond_bit5 onn_bit5 dump_bit5_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_bit5 dummy ond_bit5 src_bit5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* CENTERING UNIT
* Two half units, each the unit finger at twice the length, since a narrower finger would not track the unit.
* With CALD low one goes to each side, with CALD high both go to SN, one unit below the binary sum.
* half unit steered by CALD
XMPhalfa src_halfa vbp VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNsp_halfaa onp_halfa gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_halfab onp_halfa cald_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_halfaa sp_halfa_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_halfab onp_halfa cald_t sp_halfa_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_halfaa onn_halfa gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_halfab onn_halfa cald_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_halfaa sn_halfa_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_halfab onn_halfa cald_b sn_halfa_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_halfa SP onp_halfa src_halfa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_halfa SN onn_halfa src_halfa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_halfaa ond_halfa onp_halfa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_halfab ond_halfa onn_halfa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_halfaa dump_halfa_mid onp_halfa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_halfab ond_halfa onn_halfa dump_halfa_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_halfa dummy ond_halfa src_halfa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* half unit always on the SN side
XMPhalfb src_halfb vbp VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNsp_halfba onp_halfb gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsp_halfbb onp_halfb VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsp_halfba sp_halfb_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsp_halfbb onp_halfb VDD sp_halfb_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsn_halfba onn_halfb gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_halfbb onn_halfb VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPsn_halfba sn_halfb_mid gate_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPsn_halfbb onn_halfb VSS sn_halfb_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNsp_halfb SP onp_halfb src_halfb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNsn_halfb SN onn_halfb src_halfb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_halfba ond_halfb onp_halfb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNdump_halfbb ond_halfb onn_halfb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPdump_halfba dump_halfb_mid onp_halfb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdump_halfbb ond_halfb onn_halfb dump_halfb_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNdump_halfb dummy ond_halfb src_halfb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMMON-MODE SINKS
* 3.2 uA each, 32 units, gm/ID 14 at L 4 (nmos tt) so they stay saturated above 0.2 V
XMNsinkp sinkp IDAC VSS VSS sg13_lv_nmos w=6.4u l=4u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XMNsinkn sinkn IDAC VSS VSS sg13_lv_nmos w=6.4u l=4u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
* 0.6/0.13 passes 3.2 uA with under 20 mV at ss_cold
XMNsp SP gate_t sinkp VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsn SN gate_t sinkn VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNdumpp dummy gate_b sinkp VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNdumpn dummy gate_b sinkn VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DUMMY NODE
* Four extra units always flow into a diode that holds the dummy node near the summing-node level, whatever the source-to-sink mismatch
XMPbleed dummy vbp VDD VDD sg13_lv_pmos w=2u l=10u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
* 200 fF keeps the dummy node within millivolts while the GATE edge passes sources and sinks over at slightly different times
XCdummy dummy VSS cap_cmim w=11.5u l=11.5u
* gm/ID 14 at L 2 (nmos tt): 0.4 uA gives about the summing-node level
XMNhold dummy dummy VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRE LOADS
Cwire_vbp vbp VSS 5f
Cwire_dummy dummy VSS 5f
Cwire_sp SP VSS 5f
Cwire_sn SN VSS 5f

.ends
