.subckt bootstrap VDD VSS CLK EN VIN GATE size=1

* CLOCK GATING
XMNA CLKB CLK NA VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ stacked pull-down
XMNB NA EN VSS VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ as XMNA
XMPA CLKB CLK VDD VDD sg13_lv_pmos w={3.5u*size} l=0.13u ng=1 as={3.5u*size*0.34u} ad={3.5u*size*0.34u} ps={2*(3.5u*size+0.34u)} pd={2*(3.5u*size+0.34u)} $ fast CLKB rise for the turn-off
XMPB CLKB EN VDD VDD sg13_lv_pmos w={0.5u*size} l=0.13u ng=1 as={0.5u*size*0.34u} ad={0.5u*size*0.34u} ps={2*(0.5u*size+0.34u)} pd={2*(0.5u*size+0.34u)} $ EN is static

* X STAGE
* A NAND of CLK and EN whose pull-down ends on the bottom plate, so that XMSW sees no more than VDD.
XMXA X CLK XA VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ starts XMSW one stage after CLK
XMXB XA EN BOTTOM VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ as XMXA
XMXP X CLK VDD VDD sg13_lv_pmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ turns XMSW off within the GATE fall
XMXQ X EN VDD VDD sg13_lv_pmos w={0.5u*size} l=0.13u ng=1 as={0.5u*size*0.34u} ad={0.5u*size*0.34u} ps={2*(0.5u*size+0.34u)} pd={2*(0.5u*size+0.34u)} $ EN is static

* BOOT CAPACITOR
XCB TOP BOTTOM cap_cmim w={25.82u*sqrt(size)} l={25.82u*sqrt(size)} $ 1 pF per size, so the boost settles above 0.93 VDD
CTOP TOP VSS {3f*size} $ estimated wire load and n-well
CBOTTOM BOTTOM VSS {12f*size} $ estimated wire load and MIM bottom plate

* RECHARGE
XMCT TOP GATE VDD TOP sg13_lv_pmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ well on TOP, recharges within 0.3 ns at ss_cold
XMCB BOTTOM CLKB VSS VSS sg13_lv_nmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ small, so the falling CLKB does not kick the bottom plate far below VSS

* GATE DRIVE
* X is held near the bottom plate by XMXA alone while GATE is high, which keeps XMSW on.
XMSW GATE X TOP TOP sg13_lv_pmos w={5u*size} l=0.13u ng={max(1,floor(size+0.5))} as={5u*size*0.34u} ad={5u*size*0.34u} ps={2*(5u*size+max(1,floor(size+0.5))*0.34u)} pd={2*(5u*size+max(1,floor(size+0.5))*0.34u)} $ 5 um fingers, since wider PMOS fingers lose drive
XMIN BOTTOM GATE VIN VSS sg13_lv_nmos w={5u*size} l=0.13u ng=1 as={5u*size*0.34u} ad={5u*size*0.34u} ps={2*(5u*size+0.34u)} pd={2*(5u*size+0.34u)} $ lifts the bottom plate to VIN within about 60 ps at ss_cold

* GATE PULL-DOWN
* The cascode gate sits at VDD so that neither device sees more than VDD while GATE is at VIN + VDD.
XMGC GATE VDD MID VSS sg13_lv_nmos w={4u*size} l=0.13u ng=1 as={4u*size*0.34u} ad={4u*size*0.34u} ps={2*(4u*size+0.34u)} pd={2*(4u*size+0.34u)} $ cascode, 2.5 times XMGD
XMGD MID CLKB VSS VSS sg13_lv_nmos w={1.6u*size} l=0.13u ng=1 as={1.6u*size*0.34u} ad={1.6u*size*0.34u} ps={2*(1.6u*size+0.34u)} pd={2*(1.6u*size+0.34u)} $ weaker than XMGC, so MID falls no faster than GATE at turn-off
.ends
