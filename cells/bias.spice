.subckt bias VDD VSS IREF VCM VCMI IDAC PBT PBS PBC NBC NBS INP INN

* REFERENCE MIRROR
* gm/ID 10 at L 1 (nmos ss_cold): 8.6 uA/um, 10 uA per branch
XMB1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 PBT IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 PBC IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL BIAS AND PMOS SOURCES
* two fingers of the tail device, 10 uA
XMB4 PBT PBT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
* six fingers of the output source, 10 uA, so each OTA source carries 0.16 mA
XMB8 PBC PBC VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
* about 14 uA into one booster tail finger
XMB5 NBS PBT VDD VDD sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XMB10 NBS NBS VSS VSS sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
* 1 uA for the dac reference
XMB7 IDAC PBT VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* FOLDING-NODE REFERENCE
* The folding nodes sit at 0.13 VDD (0.14 V at ss_cold), lifted by the same follower as in the boosters. A lower
* level widens the output range only by starving the sinks, which lets more booster noise through, and a supply
* ratio gives the sinks more headroom at ff_hot.
XR5 VDD VFOLD VSS rppd w=0.5u l=150u b=0 m=1
XR6 VFOLD VSS VSS rppd w=0.5u l=23u b=0 m=1
XCB4 VFOLD VSS cap_cmim w=18.3u l=18.3u
XMB6 NBC PBT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMB9 VSS VFOLD NBC NBC sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* HALF-CIRCUIT REPLICA
* One sixteenth of one OTA half with the pair at VCMI: 9 tail fingers, 6 pair fingers, 2 sinks, 2 cascodes and
* 6 output-source fingers, with a booster at a third of the OTA's. The sinks are driven from the replica's output,
* so PBS settles at the sink gate that balances the OTA at that output level, which is the refresh level of the CMFB.
XMB12 TAILX PBT VDD VDD sg13_lv_pmos w=54u l=0.3u ng=9 as=18.36p ad=18.36p ps=114.1u pd=114.1u
XMB13 FOLDX VCMI TAILX TAILX sg13_lv_pmos w=30u l=0.2u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
XMB14 FOLDX PBS VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u
XMB15 PBS GCX FOLDX VSS sg13_lv_nmos w=7u l=0.3u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u
XMB17 PBS PBC VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
* replica booster
XMB18 SHIFTX PBT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMB19 VSS FOLDX SHIFTX SHIFTX sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB20 BTAILX NBS VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u
XMB21 GCX SHIFTX BTAILX VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB22 BMIRX NBC BTAILX VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB23 BMIRX BMIRX VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB24 GCX BMIRX VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* BIAS DECOUPLING
XCB1 VDD PBT cap_cmim w=18.3u l=18.3u
XCB2 VDD PBC cap_cmim w=18.3u l=18.3u
XCB3 NBS VSS cap_cmim w=18.3u l=18.3u
XCB8 NBC VSS cap_cmim w=18.3u l=18.3u
* 2 pF, three times the sense plates that each refresh connects
XCB7 PBS VSS cap_cmim w=36.5u l=36.5u

* COMMON-MODE REFERENCES
* 12 kohm halves, 50 uA
* Each refresh moves charge into VCM in proportion to the output common-mode error. A 30 kohm
* source added 8 mV to that error at tt, and 6 kohm keeps it near 1 mV.
XR1 VDD VCM VSS rppd w=0.5u l=23u b=0 m=1
XR2 VCM VSS VSS rppd w=0.5u l=23u b=0 m=1
* 2 pF, three times the share plates that each refresh connects
XCB5 VCM VSS cap_cmim w=36.5u l=36.5u
* VCMI is the mean of INP and INN through 100 kohm halves, so calibration and the replica run at the input common
* mode that the driving stage sets. A differential carrier cancels in it.
XR3 INP VCMI VSS rppd w=0.5u l=192u b=0 m=1
XR4 INN VCMI VSS rppd w=0.5u l=192u b=0 m=1
* 2 pF, 100 ns with the halves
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
