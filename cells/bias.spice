.subckt bias VDD VSS IREF VCM VCMI IDAC PBT PBS PBC NBC NBS

* REFERENCE MIRROR
* gm/ID 10 at L 1 (nmos ss_cold): 8.6 uA/um, 10 uA per branch
XMB1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 PBT IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 PBC IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL BIAS AND PMOS SOURCES
* two fingers of the tail device, 10 uA
XMB4 PBT PBT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMB6 NBC PBT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
* about 8.5 uA, which sets 0.55 mA in each sink
XMB5 NBS PBT VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* 1 uA for the dac reference
XMB7 IDAC PBT VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* CASCODE BIASES
* long diode leaves 0.15 to 0.23 V across the controlled sources
XMB8 PBC PBC VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* long diode leaves 0.17 to 0.34 V across the sinks
XMB9 NBC NBC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SINK BIAS
* one finger each of the sink and its cascode
XMB10 NBSX NBS VSS VSS sg13_lv_nmos w=1.75u l=1u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMB11 NBS NBC NBSX VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HALF-CIRCUIT REPLICA
* One finger of every device of one OTA half, with the pair at VCMI.
* PBS is the refresh level of the CMFB, so the replica carries the same current balance as the OTA.
XMB12 TAILX PBT VDD VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB13 FOLDX VCMI TAILX TAILX sg13_lv_pmos w=3.9u l=0.3u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u
XMB14 FOLDX NBS VSS VSS sg13_lv_nmos w=1.75u l=1u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMB15 PBS NBC FOLDX VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB16 PBS PBC TOPX VDD sg13_lv_pmos w=1.95u l=0.2u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
XMB17 TOPX PBS VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIAS DECOUPLING
XCB1 VDD PBT cap_cmim w=18.3u l=18.3u
XCB2 VDD PBC cap_cmim w=18.3u l=18.3u
XCB3 NBS VSS cap_cmim w=18.3u l=18.3u
XCB4 NBC VSS cap_cmim w=18.3u l=18.3u
* 2 pF, three times the sense plates that each refresh connects
XCB7 VDD PBS cap_cmim w=36.5u l=36.5u

* COMMON-MODE REFERENCES
* 12 kohm halves, 50 uA
* Each refresh moves charge into VCM in proportion to the output common-mode error. A 30 kohm
* source added 8 mV to that error at tt, and 6 kohm keeps it near 1 mV.
XR1 VDD VCM VSS rppd w=0.5u l=23u b=0 m=1
XR2 VCM VSS VSS rppd w=0.5u l=23u b=0 m=1
* 2 pF, three times the share plates that each refresh connects
XCB5 VCM VSS cap_cmim w=36.5u l=36.5u
* 34 and 14 kohm, 10 kohm source resistance
XR3 VDD VCMI VSS rppd w=0.5u l=65.1u b=0 m=1
XR4 VCMI VSS VSS rppd w=0.5u l=26.65u b=0 m=1
XCB6 VCMI VSS cap_cmim w=36.5u l=36.5u

* ESTIMATED WIRE LOADS
CWPBT PBT VSS 10f
CWPBS PBS VSS 10f
CWPBC PBC VSS 10f
CWNBC NBC VSS 10f
CWNBS NBS VSS 10f
CWVCMI VCMI VSS 20f $ to the core's CAL short
CWIDAC IDAC VSS 10f
.ends
