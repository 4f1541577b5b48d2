.subckt ota_amplifier VDD VSS INP INN OUTP OUTN CMC PBT PBC NBC NBS CM1 GDO

* DUMP EQUALIZERS
* The Cf discharge steers the tail to one side, and the boosters on their 1.8 pF would take about 10 ns to come
* back. The folding nodes are shorted while the summing nodes are, and the booster outputs while the outputs are,
* so every window starts from the same state.
XEQF FOLDN CM1 FOLDP VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
XEQG GCN GDO GCP VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u

* INPUT PAIR AND TAIL
* 288 fingers of the PBT diode's 6/0.3, about 1.26 mA at ss_cold and 0.16 V across the tail at 0.40 V input common mode
XMT TAIL PBT VDD VDD sg13_lv_pmos w=1728u l=0.3u ng=288 as=587.5p ad=587.5p ps=3652u pd=3652u
* gm/ID 20 at L 0.2 (pmos ss_cold): 1.3 uA/um, 13 mS at 0.63 mA, 96 um2 for offset
XM1 FOLDN INP TAIL TAIL sg13_lv_pmos w=480u l=0.2u ng=96 as=163.2p ad=163.2p ps=1025u pd=1025u
XM2 FOLDP INN TAIL TAIL sg13_lv_pmos w=480u l=0.2u ng=96 as=163.2p ad=163.2p ps=1025u pd=1025u

* FOLDING SINKS
* gm/ID 12 at L 0.5 (nmos ss_cold), about 0.8 mA, all of it under CMFB control
* They run at the edge of saturation (0.14 V at ss_cold), since the boosted cascodes supply the output resistance.
XM3 FOLDN CMC VSS VSS sg13_lv_nmos w=112u l=0.5u ng=32 as=38.08p ad=38.08p ps=245.8u pd=245.8u
XM4 FOLDP CMC VSS VSS sg13_lv_nmos w=112u l=0.5u ng=32 as=38.08p ad=38.08p ps=245.8u pd=245.8u

* BOOSTED CASCODES
* gm/ID 26 at L 0.3 (nmos ss_cold), 0.16 mA, low Vgs for the booster's output range and fT for the folding pole
XM5 OUTN GCN FOLDN VSS sg13_lv_nmos w=140u l=0.3u ng=40 as=47.6p ad=47.6p ps=307.2u pd=307.2u
XM6 OUTP GCP FOLDP VSS sg13_lv_nmos w=140u l=0.3u ng=40 as=47.6p ad=47.6p ps=307.2u pd=307.2u

* OUTPUT SOURCES
* 96 fingers of the PBC diode's 5/1, 0.16 mA, gm/ID 20 (pmos ss_cold) and no cascode, so the output reaches 0.83 V
* at 1.08 V with gm/gds near 190 at mid-rail
* L 1 rather than 2: at L 2 the model's induced gate noise of these two devices was the largest OTA term at the held
* output, and the shorter device trades about 3 dB of DC gain for 0.28 dB of dynamic range at ff_hot.
XM9 OUTN PBC VDD VDD sg13_lv_pmos w=480u l=1u ng=96 as=163.2p ad=163.2p ps=1025u pd=1025u
XM10 OUTP PBC VDD VDD sg13_lv_pmos w=480u l=1u ng=96 as=163.2p ad=163.2p ps=1025u pd=1025u

* CASCODE BOOSTERS
* Each folding node is held at the level that NBC carries less one source-follower step. A PMOS follower lifts the
* node by about 0.55 V into an NMOS pair, because a PMOS pair at 0.14 V cannot drive the cascode gate above its
* own source at ss_cold. The booster's noise reaches the output through the sinks' conductance, hence its current.
* follower and its 30 uA source, six fingers of the tail's 6/0.3
XBN1 SHIFTN PBT VDD VDD sg13_lv_pmos w=36u l=0.3u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u
XBN2 VSS FOLDN SHIFTN SHIFTN sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 75 uA tail, six fingers at NBS, gm/ID 17 for 0.14 V of headroom at ss_cold
XBN3 BTAILN NBS VSS VSS sg13_lv_nmos w=21u l=0.5u ng=6 as=7.14p ad=7.14p ps=46.08u pd=46.08u
XBN4 GCN SHIFTN BTAILN VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN5 BMIRN NBC BTAILN VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN6 BMIRN BMIRN VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XBN7 GCN BMIRN VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 1.8 pF holds the booster loop well below the folding pole, so it does not ring
XCBN GCN VSS cap_cmim w=34.6u l=34.6u
* other half
XBP1 SHIFTP PBT VDD VDD sg13_lv_pmos w=36u l=0.3u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u
XBP2 VSS FOLDP SHIFTP SHIFTP sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XBP3 BTAILP NBS VSS VSS sg13_lv_nmos w=21u l=0.5u ng=6 as=7.14p ad=7.14p ps=46.08u pd=46.08u
XBP4 GCP SHIFTP BTAILP VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBP5 BMIRP NBC BTAILP VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBP6 BMIRP BMIRP VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XBP7 GCP BMIRP VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u
XCBP GCP VSS cap_cmim w=34.6u l=34.6u

* ESTIMATED WIRE LOADS
CWFN FOLDN VSS 5f
CWFP FOLDP VSS 5f
CWTAIL TAIL VSS 5f
CWCMC CMC VSS 5f
CWGN GCN VSS 5f
CWGP GCP VSS 5f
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
XAMPLIFIER VDD VSS INP INN OUTP OUTN CMC PBT PBC NBC NBS CM1 GDO ota_amplifier
* The refresh runs from GDO, which is high while the outputs are shorted. CM1 drives the folding-node equalizer.
XCMFB VDD VSS OUTP OUTN CMS VCM PBS GDO CM2 ota_cmfb
.ends
