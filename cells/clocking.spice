.subckt clocking VDD VSS CHIP DUMP GATE BANK RST_N CAL PHP PHM TRKA TRKB CLRA CLRB DMP DMPB DMPO CM1 CM2 CALD CALDB SELA SELB CSH STB DUMPL GATEL RSTL

* INPUT BUFFERS
XIDN VDD VSS DUMP DUMPN clocking_inv wn=3 wp=6 $ hold pulse, DUMPL and the dump ends
XIDL VDD VSS DUMPN DUMPL clocking_inv wn=1 wp=2 $ bridge input and one delay
XIGN VDD VSS GATE GATEN clocking_inv wn=2 wp=4 $ XIGL
XIGL VDD VSS GATEN GATEL clocking_inv wn=3 wp=6 $ bridge input and XNV
XIBN VDD VSS BANK BANKN clocking_inv wn=4 wp=8 fp=2 $ XIBI, XIBD, TRKA and SELB
XIBI VDD VSS BANKN BANKI clocking_inv wn=4 wp=8 fp=2 $ XIBE, TRKB and SELA
XIRN VDD VSS RST_N RSTN clocking_inv wn=1 wp=2 $ minimum
XIRL VDD VSS RSTN RSTL clocking_inv wn=1 wp=2 $ bridge input only
XICB VDD VSS CAL CALDB clocking_inv wn=3 wp=6 $ two latch stacks, XNV and the dac
XICD VDD VSS CALDB CALD clocking_inv wn=2 wp=4 $ core, dac and comparator

* CHOPPER PHASES
* Each NAND3 waits for the other phase's latch node through a short rppd, which sets about 20 ps of the non-overlap.
* The delay on CHIP puts the chopper's edge at the end of chip 31 well after the hold instant, at every corner.
XICA VDD VSS CHIP CHIPA clocking_inv wn=3 wp=6 $ light load on the CHIP pin
XICE VDD VSS CHIPA CHIPE clocking_delay load=1.2u
XICC VDD VSS CHIPE CHIPD clocking_inv wn=3 wp=6
XICN VDD VSS CHIPD CHIPN clocking_inv wn=3 wp=6
XICP VDD VSS CHIPN CHIPP clocking_inv wn=4 wp=8 fp=2 $ drives one latch stack
XLP VDD VSS PHMF CALDB CHIPP PHPN clocking_nand3 wn=16 wp=6 fn=3 $ stack strong enough to pull XOP's gate down within about 20 ps at tt
XLM VDD VSS PHPF CALDB CHIPN PHMN clocking_nand3 wn=16 wp=6 fn=3 $ as XLP
XRFP PHPN PHPF VSS rppd w=0.5u l=0.5u b=0 m=1 $ feedback delay
XRFM PHMN PHMF VSS rppd w=0.5u l=0.5u b=0 m=1 $ as XRFP
XCFP PHPF VSS cap_cmim w=1.5u l=1.5u $ as XRFP
XCFM PHMF VSS cap_cmim w=1.5u l=1.5u $ as XRFP
XOP VDD VSS PHPN PHP clocking_inv wn=8 wp=32 fn=2 fp=6 $ two chopper bootstraps, 100 um of gate
XOM VDD VSS PHMN PHM clocking_inv wn=8 wp=32 fn=2 fp=6 $ as XOP

* CHIP-0 SEQUENCE
* Every step of chip 0 but the last comes from one chain on the DUMP rising edge, so the steps keep their order at
* every corner.
XDE1 VDD VSS DUMPL STEP1 clocking_delay load=1.2u $ dump start
XDE2 VDD VSS STEP1 STEP2N clocking_inv wn=1 wp=2
XDE2B VDD VSS STEP2N STEP2 clocking_inv wn=2 wp=4 $ clear end, new bank joins

* HOLD AND TRACK
* Both banks stop tracking on the rising edge of HLD, so their hold instants match. The track selects change after
* HLD has risen and before it falls, and their inputs have weak pull-downs, so a select that changes while a track
* gate is falling does not move its hold instant.
XNHL VDD VSS DUMPN STEP2 HLD clocking_nor2 wn=4 wp=8 fp=2 $ both track gates
XSEA VDD VSS BANKN SELNA clocking_delay load=1.2u $ low while bank A is next
XSEB1 VDD VSS BANKI SELB1 clocking_inv wn=1 wp=2 $ one stage later than XSEA
XSEB2 VDD VSS SELB1 SELNB clocking_inv wn=1 wp=2 $ low while bank B is next
XNTA VDD VSS HLD SELNA TRKA clocking_nor2 wn=4 wnb=0.5 wp=16 fp=2 $ two bank bootstraps, 40 um of gate
XNTB VDD VSS HLD SELNB TRKB clocking_nor2 wn=4 wnb=0.5 wp=16 fp=2 $ as XNTA

* BANK CLEAR
* The clear pulse runs from two stages after DUMPL to STEP2, on the bank that is next. BANK settles before it starts.
XIDD VDD VSS DUMPL DUMPLN clocking_inv wn=1 wp=2
XIDF VDD VSS DUMPLN DUMPLD clocking_inv wn=1 wp=2
XNCL VDD VSS DUMPLD STEP2N CLRN clocking_nand2 wn=6 wp=8 fp=2 $ both clear gates
XNCA VDD VSS CLRN BANKN CLRA clocking_nor2 wn=6 wp=16 fp=4 $ clear bootstrap
XNCB VDD VSS CLRN BANKI CLRB clocking_nor2 wn=6 wp=16 fp=4 $ as XNCA

* DUMP WINDOW
* Both dump switches open after the falling edge of DUMP. The output switch opens first, two stages and its
* bootstrap after the edge, while the summing nodes are still shorted, so the OTA sees no input step when its
* outputs are released. The summing-node switch opens about thirteen stages after the edge, which starts the
* integration before the chopper's chip 1 edge reaches the quad.
XIS1 VDD VSS STEP1 STEP1N clocking_inv wn=2 wp=4
XIDE VDD VSS DUMPN DUMPE clocking_inv wn=1 wp=2
XIDG VDD VSS DUMPE DUMPG clocking_inv wn=1 wp=2
XNDO VDD VSS DUMPN STEP1N DMPO clocking_nor2 wn=4 wp=16 fp=4 $ output dump bootstraps
XIDH VDD VSS DUMPG DUMPH clocking_inv wn=1 wp=2
XIDI VDD VSS DUMPH DUMPI clocking_delay load=2.5u
XIDJ VDD VSS DUMPI DUMPJ clocking_inv wn=1 wp=2
XNDX VDD VSS DUMPN DUMPJ DUMPX clocking_nand2 wn=2 wp=4 $ high from the DUMP edge to the delayed fall
XNDM VDD VSS STEP1 DUMPX DMPN clocking_nand2 wn=6 wp=6 $ drives XOD and XOC1
XOD VDD VSS DMPN DMP clocking_inv wn=8 wp=16 fn=2 fp=4 $ 40 um summing-node switch and XODB
XODB VDD VSS DMP DMPB clocking_inv wn=4 wp=8 fp=2 $ 40 um of dummies
XOC1 VDD VSS DMPN CM1 clocking_inv wn=6 wp=12 fp=2 $ 80 um folding-node equalizer in the OTA

* CMFB HOLD PHASE
* CM2 falls with DUMP and rises two stages after both DUMP and DMP are low, so the bootstrapped refresh gate is off first.
XNC2 VDD VSS DMP DUMPL CM2NN clocking_nor2 wn=1 wp=4 $ XIC2
XIC2 VDD VSS CM2NN CM2N clocking_inv wn=1 wp=2 $ XOC2
XOC2 VDD VSS CM2N CM2 clocking_inv wn=2 wp=4 $ CMFB hold switches

* COMPARATOR MUX AND STROBE
* The mux joins the comparator to the tracking bank at chip 16 and keeps it through the decision after the hold edge,
* so the input has settled with the OTA before the strobe and carries no earlier sample. BANK is latched on a short
* pulse after GATE rises, far from the BANK edge.
XRGD GATEL GATELR VSS rppd w=0.5u l=8u b=0 m=1 $ pulse width
XCGD GATELR VSS cap_cmim w=2.6u l=2.6u $ as XRGD
XIGD VDD VSS GATELR GATELN clocking_inv wn=1 wp=2 $ sharpens the delayed edge
XIGE VDD VSS GATELN GATED clocking_inv wn=1 wp=2 $ as XIGD
XNGP VDD VSS GATEN GATED PICK clocking_nor2 wn=2 wp=8 $ high for about 0.2 ns after GATE rises
XNPA VDD VSS PICK BANKI PICKAN clocking_nand2 wn=2 wp=2 $ sets the A side
XNPB VDD VSS PICK BANKN PICKBN clocking_nand2 wn=2 wp=2 $ sets the B side
XNLA VDD VSS PICKAN LATB LATA clocking_nand2 wn=2 wp=3 $ bank latch, unequal so the operating point is not metastable
XNLB VDD VSS PICKBN LATA LATB clocking_nand2 wn=2 wp=2 $ bank latch
XNSA VDD VSS CALDB LATB SELA clocking_nor2 wn=4 wp=16 fp=3 $ two mux switches of 12 um at L 0.3
XNSB VDD VSS CALDB LATA SELB clocking_nor2 wn=4 wp=16 fp=3 $ as XNSA
XNCS VDD VSS SELA SELB CSH clocking_nor2 wn=1 wp=4 fp=1 $ shorting switch gate

* strobe from the end of GATE, about 0.3 ns after the BANK edge
XNV VDD VSS CALDB GATEL V clocking_nor2 wn=1 wp=4 $ XIV
XIV VDD VSS V VN clocking_inv wn=1 wp=2 $ XIST
XIST VDD VSS VN STB clocking_inv wn=1 wp=3 $ comparator clock input

* ESTIMATED WIRE LOADS
CWPHP PHP VSS 20f $ across the quad to two bootstraps
CWPHM PHM VSS 20f $ as CWPHP
CWTA TRKA VSS 10f
CWTB TRKB VSS 10f
CWCA CLRA VSS 10f
CWCB CLRB VSS 10f
CWDMP DMP VSS 15f
CWDMPO DMPO VSS 10f
CWCM1 CM1 VSS 5f
CWCM2 CM2 VSS 5f
CWCALD CALD VSS 15f $ to core, dac and comparator
CWSTB STB VSS 5f
CWSA SELA VSS 5f
CWSB SELB VSS 5f
.ends

.subckt clocking_inv VDD VSS A Y wn=1 wp=2 fn=1 fp=1
XMN Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMP Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
.ends

.subckt clocking_delay VDD VSS A Y load=3u
XMNA MID A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the load sets the delay
XMPA MID A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMNA
XCL MID VSS cap_cmim w={load} l={load} $ load side in um, 1.5 fF per um2
XMNY Y MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY Y MID VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

.subckt clocking_nand2 VDD VSS A B Y wn=2 wp=2 fn=1 fp=1
XMNA Y A N1 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMNB N1 B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMPA Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
XMPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
.ends

.subckt clocking_nand3 VDD VSS A B C Y wn=3 wp=2 fn=1 fp=1
XMNA Y A N1 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMNB N1 B N2 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMNC N2 C VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMPA Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
XMPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
XMPC Y C VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
.ends

.subckt clocking_nor2 VDD VSS A B Y wn=1 wnb={wn} wp=4 fn=1 fp=1
XMNA Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={fn} as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+fn*0.34)*1u} pd={2*(wn+fn*0.34)*1u} $ width per instance
XMNB Y B VSS VSS sg13_lv_nmos w={wnb*1u} l=0.13u ng={fn} as={wnb*0.34p} ad={wnb*0.34p} ps={2*(wnb+fn*0.34)*1u} pd={2*(wnb+fn*0.34)*1u} $ width per instance
XMPA P1 A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
XMPB Y B P1 VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={fp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+fp*0.34)*1u} pd={2*(wp+fp*0.34)*1u} $ width per instance
.ends
