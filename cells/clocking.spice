.subckt clocking VDD VSS CHIP DUMP GATE BANK RST_N CAL PHP PHM TRKA TRKB DMP DMPB CM1 CM2 CALD CALDB SELA SELB CSH STB DUMPL GATEL RSTL

* INPUT BUFFERS
XICN VDD VSS CHIP CHIPN clocking_inv wn=3 wp=6 $ fan-out 3
XIDN VDD VSS DUMP DUMPN clocking_inv wn=2 wp=4 $ fan-out 4
XIDP VDD VSS DUMPN DUMPI clocking_inv wn=2 wp=4 $ fan-out 4
XIGN VDD VSS GATE GATEN clocking_inv wn=2 wp=4 $ as XIGP
XIGP VDD VSS GATEN GATEI clocking_inv wn=2 wp=4 $ fan-out 4
XIBN VDD VSS BANK BANKN clocking_inv wn=2 wp=4 $ fan-out 5
XIBP VDD VSS BANKN BANKI clocking_inv wn=2 wp=4 $ fan-out 5
XIRN VDD VSS RST_N RSTN clocking_inv wn=1 wp=2 $ minimum
XICB VDD VSS CAL CALN clocking_inv wn=2 wp=4 $ fan-out 3

* CALIBRATION ENABLE
XICD VDD VSS CALN CALD clocking_inv wn=2 wp=4 $ core, dac, comparator and four gates here
XICC VDD VSS CALD CALDB clocking_inv wn=2 wp=4 $ as XICD

* CHOPPER PHASES
* The pass gate stands in for the second inverter of the CHIPP path, so that both gating NANDs switch together.
XICP VDD VSS CHIPN CHIPP clocking_inv wn=2 wp=4 $ fan-out 2
XMTN CHIPN VDD CHIPM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delay matched to XICP
XMTP CHIPN VSS CHIPM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMTN
XNGP VDD VSS CHIPP CALN OFFP clocking_nand2 wn=3 wp=3 $ fan-out 3
XNGM VDD VSS CHIPM CALN OFFM clocking_nand2 wn=3 wp=3 $ as XNGP
XNPP VDD VSS OFFP LATM LATP clocking_nor2 wn=2 wp=12 $ its rise delay sets the non-overlap
XNPM VDD VSS OFFM LATP LATM clocking_nor2 wn=2 wp=12 $ as XNPP
XDPP VDD VSS LATP PHPN clocking_inv wn=3 wp=5 $ fan-out 4
XDPM VDD VSS LATM PHMN clocking_inv wn=3 wp=5 $ as XDPP
XOPP VDD VSS PHPN PHP clocking_inv wn=10 wp=20 $ two chopper bootstraps, 120 fF
XOPM VDD VSS PHMN PHM clocking_inv wn=10 wp=20 $ as XOPP

* BANK PHASES
XDB VDD VSS BANKI BANKD clocking_delay r=2.5k c=10f $ 0.3 ns after the BANK edge
XIBD VDD VSS BANKD BANKDN clocking_inv wn=1 wp=2 $ minimum
XNTA VDD VSS BANKN BANKDN TRKAN clocking_nor2 wn=1 wp=4 $ break immediately, make after the delay
XNTB VDD VSS BANKI BANKD TRKBN clocking_nor2 wn=1 wp=4 $ as XNTA
XITA VDD VSS TRKAN TRKAB clocking_inv wn=1 wp=2 $ minimum
XITB VDD VSS TRKBN TRKBB clocking_inv wn=1 wp=2 $ minimum
XOTA VDD VSS TRKAB TRKA clocking_inv wn=2 wp=4 $ two bank bootstraps
XOTB VDD VSS TRKBB TRKB clocking_inv wn=2 wp=4 $ as XOTA

* DUMP WINDOW
XDDS VDD VSS DUMPI DUMPS clocking_delay r=1k c=5f $ opens after the tracking bank
XIDS VDD VSS DUMPS DUMPSN clocking_inv wn=1 wp=2 $ minimum
XDDL VDD VSS DUMPI DUMPLATE clocking_delay r=20k c=20f $ ends the window 0.1 ns before chip 0 ends at tt
XNW VDD VSS DUMPN DUMPSN DUMPLATE WINDOW clocking_nor3 wn=1 wp=6 $ three loads
XIW VDD VSS WINDOW WINDOWN clocking_inv wn=1 wp=2 $ minimum
XOD VDD VSS WINDOWN DMP clocking_inv wn=4 wp=8 $ dump bootstrap and the summing-node switch
XODB VDD VSS DMP DMPB clocking_inv wn=2 wp=4 $ summing-node switch only
XOC1 VDD VSS WINDOWN CM1 clocking_inv wn=2 wp=4 $ CMFB switches
XNC2 VDD VSS DUMPI CM1 CM2 clocking_nor2 wn=2 wp=8 $ rises only after CM1 has fallen

* COMPARATOR MUX
XNRA VDD VSS CALN BANKI GATEI READA clocking_nor3 wn=1 wp=3 $ not timing critical
XNRB VDD VSS CALN BANKN GATEI READB clocking_nor3 wn=1 wp=3 $ as XNRA
XDRA VDD VSS READA READAD clocking_delay r=1k c=5f $ gap between the switches
XDRB VDD VSS READB READBD clocking_delay r=1k c=5f $ as XDRA
XIRA VDD VSS READA READAN clocking_inv wn=1 wp=2 $ minimum
XIRB VDD VSS READB READBN clocking_inv wn=1 wp=2 $ minimum
XIRAD VDD VSS READAD READADN clocking_inv wn=1 wp=2 $ minimum
XIRBD VDD VSS READBD READBDN clocking_inv wn=1 wp=2 $ minimum
XNSA VDD VSS READAN READADN SELA clocking_nor2 wn=2 wp=8 $ mux switch gates
XNSB VDD VSS READBN READBDN SELB clocking_nor2 wn=2 wp=8 $ as XNSA
XNEA VDD VSS READA READAD SPANA clocking_nor2 wn=1 wp=4 $ minimum
XNEB VDD VSS READB READBD SPANB clocking_nor2 wn=1 wp=4 $ minimum
XNCS VDD VSS SPANA SPANB CSHN clocking_nand2 wn=2 wp=2 $ minimum
XOCS VDD VSS CSHN CSH clocking_inv wn=2 wp=4 $ shorting switch gate

* STROBE
* STB is low for 0.3 ns after each BANK edge, while BANKI and BANKD differ.
XNX1 VDD VSS BANKI BANKD SAME1 clocking_nand2 wn=2 wp=2 $ minimum
XNX2 VDD VSS BANKN BANKDN SAME2 clocking_nand2 wn=2 wp=2 $ minimum
XNX3 VDD VSS SAME1 SAME2 SAME clocking_nand2 wn=2 wp=2 $ minimum
XDG VDD VSS GATEI GATED clocking_delay r=1k c=5f $ covers the race of GATE falling against the BANK edge
XNG VDD VSS GATEI GATED GATEOFF clocking_nor2 wn=1 wp=4 $ minimum
XNST VDD VSS CALD SAME GATEOFF STBN clocking_nand3 wn=3 wp=2 $ minimum
XOST VDD VSS STBN STB clocking_inv wn=2 wp=4 $ comparator clock load

* LOGIC COPIES
XODL VDD VSS DUMPN DUMPL clocking_inv wn=1 wp=2 $ bridge input only
XOGL VDD VSS GATEN GATEL clocking_inv wn=1 wp=2 $ bridge input only
XORL VDD VSS RSTN RSTL clocking_inv wn=1 wp=2 $ bridge input only
.ends

.subckt clocking_inv VDD VSS A Y wn=1 wp=2
XMN Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMP Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
.ends

.subckt clocking_nand2 VDD VSS A B Y wn=2 wp=2
XMNA Y A N1 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNB N1 B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMPA Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
.ends

.subckt clocking_nand3 VDD VSS A B C Y wn=3 wp=2
XMNA Y A N1 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNB N1 B N2 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNC N2 C VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMPA Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPC Y C VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
.ends

.subckt clocking_nor2 VDD VSS A B Y wn=1 wp=4
XMNA Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNB Y B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMPA P1 A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPB Y B P1 VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
.ends

.subckt clocking_nor3 VDD VSS A B C Y wn=1 wp=6
XMNA Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNB Y B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMNC Y C VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} $ width per instance
XMPA P1 A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPB P2 B P1 VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
XMPC Y C P2 VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} $ width per instance
.ends

.subckt clocking_delay VDD VSS A Y r=10k c=20f
XMND D A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small against the resistor
XMPD D A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMND
XR D R VSS rppd w=0.5u l={r*0.5u/260} b=0 m=1 $ rppd and MIM hold the delay within 15 % over corners
XC R VSS cap_cmim w={sqrt(c/1.5f)*1u} l={sqrt(c/1.5f)*1u} $ as XR
XMNR Y R VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 4 at most
XMPR Y R VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMNR
.ends
