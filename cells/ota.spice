.subckt ota_amplifier VDD VSS INP INN OUTP OUTN CMC PBT PBC NBC NBS

* INPUT PAIR
* gm/ID 21 at L 0.3 (pmos ss_cold): 0.84 uA/um, 0.64 mA, 128 fingers of 6 um
XMT TAIL PBT VDD VDD sg13_lv_pmos w=768u l=0.3u ng=128 as=261.1p ad=261.1p ps=1623u pd=1623u
* gm/ID 18 at L 0.3 (pmos ss_cold): 1.28 uA/um, 0.32 mA, area 75 um2 for offset
XM1 FOLDN INP TAIL TAIL sg13_lv_pmos w=249.6u l=0.3u ng=64 as=84.86p ad=84.86p ps=542.7u pd=542.7u
XM2 FOLDP INN TAIL TAIL sg13_lv_pmos w=249.6u l=0.3u ng=64 as=84.86p ad=84.86p ps=542.7u pd=542.7u

* FOLDING SINKS AND CASCODES
* gm/ID 12 at L 1 (nmos ss_cold): 5.6 uA/um, about 0.55 mA, long for offset
XM3 FOLDN NBS VSS VSS sg13_lv_nmos w=112u l=1u ng=64 as=38.08p ad=38.08p ps=267.5u pd=267.5u
XM4 FOLDP NBS VSS VSS sg13_lv_nmos w=112u l=1u ng=64 as=38.08p ad=38.08p ps=267.5u pd=267.5u
* gm/ID 16 at L 0.5 (nmos ss_cold): 4.6 uA/um, fT 4.5 GHz, about 0.23 mA, L 0.5 for gain
* L 1 adds 1 dB of gain but costs 40 mV of swing per side at ss_cold.
XM5 OUTN NBC FOLDN VSS sg13_lv_nmos w=64u l=0.5u ng=64 as=21.76p ad=21.76p ps=171.5u pd=171.5u
XM6 OUTP NBC FOLDP VSS sg13_lv_nmos w=64u l=0.5u ng=64 as=21.76p ad=21.76p ps=171.5u pd=171.5u
* gm/ID 16 at L 0.2 (pmos ss_cold): 2.4 uA/um, about 0.23 mA
XM7 OUTN PBC TOPN VDD sg13_lv_pmos w=124.8u l=0.2u ng=64 as=42.43p ad=42.43p ps=293.1u pd=293.1u
XM8 OUTP PBC TOPP VDD sg13_lv_pmos w=124.8u l=0.2u ng=64 as=42.43p ad=42.43p ps=293.1u pd=293.1u

* CONTROLLED SOURCES
* gm/ID 14 at L 0.3 (pmos ss_cold): 2.4 uA/um, about 0.23 mA, all of it under CMFB control
XM9 TOPN CMC VDD VDD sg13_lv_pmos w=128u l=0.3u ng=64 as=43.52p ad=43.52p ps=299.5u pd=299.5u
XM10 TOPP CMC VDD VDD sg13_lv_pmos w=128u l=0.3u ng=64 as=43.52p ad=43.52p ps=299.5u pd=299.5u


* ESTIMATED WIRE LOADS
CWFN FOLDN VSS 5f
CWFP FOLDP VSS 5f
CWTAIL TAIL VSS 5f
CWCMC CMC VSS 5f
.ends

.subckt ota_cmfb VDD VSS OUTP OUTN CMC VCM PBS GDO CM2

* CLOCK COMPLEMENT
XM11 CM2B CM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 CM2B CM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCHED-CAPACITOR CMFB
* Cc and Cs of 300 fF each, so a refresh removes about half of the error.
* The switch charge on the control side sets the common-mode error, which falls with Cs.
XCCP OUTP CMC cap_cmim w=14.14u l=14.14u
XCCN OUTN CMC cap_cmim w=14.14u l=14.14u
XCSP SHAREP SENSEP cap_cmim w=14.14u l=14.14u
XCSN SHAREN SENSEN cap_cmim w=14.14u l=14.14u

* HOLD CONFIGURATION
* Plates near mid-rail, so transmission gates. They are closed for 31 ns.
* output side, 1 um and 2 um
XM15 OUTP CM2 SHAREP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 OUTP CM2B SHAREP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM19 OUTN CM2 SHAREN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM20 OUTN CM2B SHAREN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* control side, half size because its channel charge stays on CMC
XM17 CMC CM2 SENSEP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 CMC CM2B SENSEP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 CMC CM2 SENSEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 CMC CM2B SENSEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFRESH
* The refresh window is the dump window, so these switches run from the bootstrapped
* dump gate GDO (about VCM + VDD). A mid-rail transmission gate on CM1 removes
* under a tenth of the error in 0.6 ns at ss_cold.
* share side 1.5 um, its charge goes to VCM and the output
XM23 VCM GDO SHAREP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM25 VCM GDO SHAREN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* control side 0.5 um, its charge reaches CMC at the next hold
XM24 PBS GDO SENSEP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM26 PBS GDO SENSEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt ota VDD VSS INP INN OUTP OUTN VCM CM1 CM2 GDO CMS CMC PBT PBS PBC NBC NBS
XAMPLIFIER VDD VSS INP INN OUTP OUTN CMC PBT PBC NBC NBS ota_amplifier
* CM1 has no load here. The refresh runs from GDO, which is high in the same window.
XCMFB VDD VSS OUTP OUTN CMS VCM PBS GDO CM2 ota_cmfb
.ends
