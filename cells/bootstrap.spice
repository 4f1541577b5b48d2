.subckt bootstrap VDD VSS CLK EN VIN GATE size=1

* CLOCK GATING
XMNA CLKB CLK NA VSS sg13_lv_nmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ light load on CLK
XMNB NA EN VSS VSS sg13_lv_nmos w={4u*size} l=0.13u ng=1 as={4u*size*0.34u} ad={4u*size*0.34u} ps={2*(4u*size+0.34u)} pd={2*(4u*size+0.34u)} $ EN is static, so its width costs no speed
XMPA CLKB CLK VDD VDD sg13_lv_pmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ starts the GIN and GATE pull-downs at turn-off
XMPB CLKB EN VDD VDD sg13_lv_pmos w={0.5u*size} l=0.13u ng=1 as={0.5u*size*0.34u} ad={0.5u*size*0.34u} ps={2*(0.5u*size+0.34u)} pd={2*(0.5u*size+0.34u)}

* PLATE TIMING
* PB follows CLKB two stages later. At turn-on it keeps the bottom plate at VSS while GATE starts to charge, so part
* of the gate charge comes from the supplies. At turn-off XMPM holds it low until MIDI has fallen, which puts the
* plate's pull-down after most of GIN's fall.
XMDN CLKD CLKB VSS VSS sg13_lv_nmos w={1u*size} l=0.13u ng=1 as={1u*size*0.34u} ad={1u*size*0.34u} ps={2*(1u*size+0.34u)} pd={2*(1u*size+0.34u)}
XMDP CLKD CLKB VDD VDD sg13_lv_pmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)}
XMPN PB CLKD VSS VSS sg13_lv_nmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ XMCB, XMXB and XMIE
XMPM PB MIDI VSS VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ one and a half times XMPP
XMPP PB CLKD VDD VDD sg13_lv_pmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ loses to XMPM while MIDI is high

* X STAGE
* X pulls the PMOS gates to VSS through a stack that PB opens before the lift, so no device with a fixed gate
* keeps a channel on X while it follows the input; XMXK then holds X on the bottom plate.
XMXB X PB XA VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ off during the lift
XMXA XA CLK XE VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ X one stage after CLK
XMXE XE EN VSS VSS sg13_lv_nmos w={6u*size} l=0.13u ng=1 as={6u*size*0.34u} ad={6u*size*0.34u} ps={2*(6u*size+0.34u)} pd={2*(6u*size+0.34u)} $ static, twice XMXA
XMXP X CLK VDD VDD sg13_lv_pmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ lifts X at turn-off, so XMSW is off once the plate is down
XMXQ X EN VDD VDD sg13_lv_pmos w={0.25u*size} l=0.13u ng=1 as={0.25u*size*0.34u} ad={0.25u*size*0.34u} ps={2*(0.25u*size+0.34u)} pd={2*(0.25u*size+0.34u)} $ EN is static
XMXK X GIN BOTTOM VSS sg13_lv_nmos w={0.5u*size} l=0.13u ng=1 as={0.5u*size*0.34u} ad={0.5u*size*0.34u} ps={2*(0.5u*size+0.34u)} pd={2*(0.5u*size+0.34u)} $ keeper; its gate follows the input

* BOOT CAPACITOR
XCB TOP BOTTOM cap_cmim w={31.62u*sqrt(size)} l={31.62u*sqrt(size)} $ 1.5 pF per size, so the bank's GATE still passes VIN + 0.9 VDD after a 1 ns low phase
CTOP TOP VSS {3f*size} $ estimated wire load and n-well
CBOTTOM BOTTOM VSS {10f*size} $ Metal5 plate at 7.1 aF/um2 and its edge, and the wire to XMIN and XMCB

* RECHARGE
XMCT TOP GATE VDD TOP sg13_lv_pmos w={2u*size} l=0.13u ng=1 as={2u*size*0.34u} ad={2u*size*0.34u} ps={2*(2u*size+0.34u)} pd={2*(2u*size+0.34u)} $ well on TOP; also holds TOP while GATE is low at turn-on
XMCB BOTTOM PB VSS VSS sg13_lv_nmos w={6u*size} l=0.13u ng=1 as={6u*size*0.34u} ad={6u*size*0.34u} ps={2*(6u*size+0.34u)} pd={2*(6u*size+0.34u)} $ keeps the plate near VSS under the gate charge, and its gate-drain pair under 1.45 V

* GATE DRIVE
XMSW GATE X TOP TOP sg13_lv_pmos w={5u*size} l=0.13u ng={max(1,floor(size+0.5))} as={5u*size*0.34u} ad={5u*size*0.34u} ps={2*(5u*size+max(1,floor(size+0.5))*0.34u)} pd={2*(5u*size+max(1,floor(size+0.5))*0.34u)} $ 5 um fingers, since wider PMOS fingers lose drive
XMSI GIN X TOP TOP sg13_lv_pmos w={2.8u*size} l=0.13u ng=1 as={2.8u*size*0.34u} ad={2.8u*size*0.34u} ps={2*(2.8u*size+0.34u)} pd={2*(2.8u*size+0.34u)} $ carries GIN above VDD - Vt during the lift

* INPUT SWITCH
* XMIN has a gate of its own, GIN, which rises only after PB has opened XMCB and falls from the same stage as GATE.
XMIN BOTTOM GIN VIN VSS sg13_lv_nmos w={3u*size} l=0.13u ng=1 as={3u*size*0.34u} ad={3u*size*0.34u} ps={2*(3u*size+0.34u)} pd={2*(3u*size+0.34u)} $ with XMSI, sets the lift and so the end of the rise

* GIN PULL-DOWN AND PRECHARGE
* XMID pulls GIN down one stage after CLK, and XMIE holds it down until PB has fallen. After that MIDI rises to
* VDD and XMIC takes GIN to VDD - Vt from the supply, not from the plate.
XMIC GIN VDD MIDI VSS sg13_lv_nmos w={4u*size} l=0.13u ng=1 as={4u*size*0.34u} ad={4u*size*0.34u} ps={2*(4u*size+0.34u)} pd={2*(4u*size+0.34u)} $ cascode, four times XMID
XMID MIDI CLKB VSS VSS sg13_lv_nmos w={1u*size} l=0.13u ng=1 as={1u*size*0.34u} ad={1u*size*0.34u} ps={2*(1u*size+0.34u)} pd={2*(1u*size+0.34u)} $ a quarter of XMIC, so MIDI falls with GIN
XMIE MIDI PB VSS VSS sg13_lv_nmos w={1u*size} l=0.13u ng=1 as={1u*size*0.34u} ad={1u*size*0.34u} ps={2*(1u*size+0.34u)} pd={2*(1u*size+0.34u)}
XMIP MIDI PB VDD VDD sg13_lv_pmos w={0.5u*size} l=0.13u ng=1 as={0.5u*size*0.34u} ad={0.5u*size*0.34u} ps={2*(0.5u*size+0.34u)} pd={2*(0.5u*size+0.34u)} $ weak against XMID, which it meets for two stages at turn-off

* GATE PULL-DOWN
* MID sits at VDD while GATE is high, so the cascode holds only GATE - VDD in the on phase.
XMGC GATE VDD MID VSS sg13_lv_nmos w={9u*size} l=0.13u ng=1 as={9u*size*0.34u} ad={9u*size*0.34u} ps={2*(9u*size+0.34u)} pd={2*(9u*size+0.34u)} $ cascode, six times XMGD, so MID falls no faster than GATE
XMGD MID CLKB VSS VSS sg13_lv_nmos w={1.5u*size} l=0.13u ng=1 as={1.5u*size*0.34u} ad={1.5u*size*0.34u} ps={2*(1.5u*size+0.34u)} pd={2*(1.5u*size+0.34u)} $ sets the turn-off against the turn-on of the other phase
XMGP MID CLKB VDD VDD sg13_lv_pmos w={0.25u*size} l=0.13u ng=1 as={0.25u*size*0.34u} ad={0.25u*size*0.34u} ps={2*(0.25u*size+0.34u)} pd={2*(0.25u*size+0.34u)} $ weak, so MID falls at once
.ends
