* DIGRA bootstrap: charge from the input per edge, switch gate charge, GATE rise and terminal pairs

vdd vdd 0 {vdd}

* LEVELS
* Each transient takes one chopper level and one bank level. The control block steps through five of each.
.param vin_chopper=0.35 vin_bank=0.58

* CLOCK
* CLK is high from 1 to 3 ns and from 4 to 6 ns. The edges at 4 and 6 ns are read, the first after a 1 ns low
* phase as between two chips, so the top plate has had no more time to recharge than in the channel.
vclk_logic clk_logic 0 pwl(0 0 0.975n 0 1.025n 1 2.975n 1 3.025n 0 3.975n 0 4.025n 1 5.975n 1 6.025n 0)
bclkn clkn 0 v=v(vdd)*(1-v(clk_logic))

* CHOPPER
* The quad switch passes the RF pin, 50 ohm from its source, to the 4 kohm input resistor and the summing node,
* which the OTA holds near 0.35 V. vsum reads the steady current, and vgate_chopper the switch's gate current.
xinv_chopper clk_chopper clkn vdd 0 sg13g2_inv_16
cwclk_chopper clk_chopper 0 10f
xboot_chopper vdd 0 clk_chopper vdd pin_chopper gate_chopper bootstrap size=4
cwgate_chopper gate_chopper 0 5f
vgate_chopper gate_chopper switch_chopper 0
xswitch_chopper drain_chopper switch_chopper pin_chopper 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u
vsource_chopper source_chopper 0 {vin_chopper}
rsource_chopper source_chopper pin_chopper 50
cwpin_chopper pin_chopper 0 10f
xresistor_chopper drain_chopper sum 0 rppd w=1u l=15.1u b=0 m=1
vsum sum 0 0.35

* BANK
* The bank switch passes the OTA output, about 50 ohm, to the 1 pF hold capacitor and the converter's 150 fF.
* vhold returns both to ground and reads their current.
xinv_bank clk_bank clkn vdd 0 sg13g2_inv_4
cwclk_bank clk_bank 0 5f
xboot_bank vdd 0 clk_bank vdd pin_bank gate_bank bootstrap size=2.25
cwgate_bank gate_bank 0 5f
vgate_bank gate_bank switch_bank 0
xswitch_bank drain_bank switch_bank pin_bank 0 sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u
vsource_bank source_bank 0 {vin_bank}
rsource_bank source_bank pin_bank 50
cwpin_bank pin_bank 0 30f
xhold drain_bank hold cap_cmim w=25.82u l=25.82u
cload drain_bank hold 158f
vhold hold 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
compose chopper_levels values 0.05 0.2 0.35 0.5 0.7
compose bank_levels values 0.3 0.44 0.58 0.72 0.86
foreach run 0 1 2 3 4
  let level_chopper = chopper_levels[$run]
  let level_bank = bank_levels[$run]
  alterparam vin_chopper = $&level_chopper
  alterparam vin_bank = $&level_bank
  reset
  tran 1p 8n
  echo "chopper_level_$run = $&level_chopper"
  echo "bank_level_$run = $&level_bank"
  * every node of both bootstraps, for the terminal pairs
  set table = bootstrap_{$run}.txt
  wrdata $table v(vdd) v(clkn) i(vsource_chopper) i(vsum) i(vgate_chopper) i(vsource_bank) i(vhold) i(vgate_bank)
+ v(clk_chopper) v(pin_chopper) v(gate_chopper) v(switch_chopper) v(drain_chopper) v(xboot_chopper.clkb) v(xboot_chopper.na) v(xboot_chopper.clkd) v(xboot_chopper.pb) v(xboot_chopper.x) v(xboot_chopper.xa) v(xboot_chopper.xe) v(xboot_chopper.top) v(xboot_chopper.bottom) v(xboot_chopper.gin) v(xboot_chopper.midi) v(xboot_chopper.mid)
+ v(clk_bank) v(pin_bank) v(gate_bank) v(switch_bank) v(drain_bank) v(xboot_bank.clkb) v(xboot_bank.na) v(xboot_bank.clkd) v(xboot_bank.pb) v(xboot_bank.x) v(xboot_bank.xa) v(xboot_bank.xe) v(xboot_bank.top) v(xboot_bank.bottom) v(xboot_bank.gin) v(xboot_bank.midi) v(xboot_bank.mid)
  destroy all
end
rusage all
.endc
.end
