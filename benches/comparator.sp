* DIGRA comparator: offset at the bank by bisection, then decisions of 10 uV after 0.4 V on both banks

.lib cornerMOSlv.lib mos_tt_mismatch
.param vd=0 bank_a=1

vdd vdd 0 {vdd}

* BANKS
* Each side is the bank's 1 pF with the converter load, tracking through a switch of the bank's size. The switches
* have mm_ok=0 so that their pedestal, a term of the core, stays out of the comparator's offset.
.subckt bank_side VDD VSS SOURCE TRACK HOLD
XMtrack HOLD TRACK SOURCE VSS sg13_lv_nmos w=12u l=0.13u ng=3 mm_ok=0 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XChold HOLD VSS cap_cmim w=25.82u l=25.82u
Cwire HOLD VSS 8f
Cload HOLD VSS 150f
.ends

* DIFFERENTIAL SOURCE AT VDD/2
* A bisection step runs the first window alone with the level vd. The sequence run takes all four windows.
* The OTA drives the tracking bank through about 50 ohm.
bsourcep srcp_drive 0 v='vdd/2 + 0.5*v(level)'
bsourcen srcn_drive 0 v='vdd/2 - 0.5*v(level)'
rsourcep srcp_drive srcp 50
rsourcen srcn_drive srcn 50

xbankap vdd 0 srcp tracka holdap bank_side
xbankan vdd 0 srcn tracka holdan bank_side
xbankbp vdd 0 srcp trackb holdbp bank_side
xbankbn vdd 0 srcn trackb holdbn bank_side

* TIMING
* Each decision has a 32 ns window as in the channel: hold edge at 0, strobe from 0.3 to 16 ns, tracking again from
* 16.5 ns, new level and bank from 17 ns. Bootstrapped track gates stand at VDD/2 + 0.9 VDD, the level that the bank
* bootstrap reaches.
.param window=32n t_first=1n track_high={vdd/2 + 0.9*vdd}
.param offset_a=0 offset_b=0
vtrack_logic track_logic 0 pulse(1 0 {t_first-25p} 50p 50p {16.5n-50p} {window})
vstb_logic stb_logic 0 pulse(0 1 {t_first+0.3n-25p} 50p 50p {15.7n-50p} {window})
vsela_logic sela_logic 0 pwl(0 {bank_a} {t_first+window+17n-25p} {bank_a} {t_first+window+17n+25p} 0)
vselb_logic selb_logic 0 pwl(0 {1-bank_a} {t_first+window+17n+25p} {1-bank_a} {t_first+window+17n+75p} 1)

* levels of the sequence: 0.4 V down, then 10 uV up from the offset on bank A, 0.4 V up, then 10 uV down on bank B
vlevel level 0 pwl(0 {vd}
+ {t_first+0*window+17n} {vd} {t_first+0*window+17.5n} {offset_a+10u}
+ {t_first+1*window+17n} {offset_a+10u} {t_first+1*window+17.5n} 0.4
+ {t_first+2*window+17n} 0.4 {t_first+2*window+17.5n} {offset_b-10u})

* DRIVERS
* The track gates follow their own source through 200 ohm, the strobe and the selects come through kit inverters.
btrack track_drive 0 v='track_high*v(track_logic)'
rtracka track_drive tracka 200
rtrackb track_drive trackb 200
bstbn stbn 0 v='v(vdd)*(1-v(stb_logic))'
xinvstb stb stbn vdd 0 sg13g2_inv_1
bselan selan 0 v='v(vdd)*(1-v(sela_logic))'
xinvsela sela selan vdd 0 sg13g2_inv_4
bselbn selbn 0 v='v(vdd)*(1-v(selb_logic))'
xinvselb selb selbn vdd 0 sg13g2_inv_4
bcsh cshn 0 v='v(vdd)*max(v(sela_logic), v(selb_logic))'
xinvcsh csh cshn vdd 0 sg13g2_inv_1

* COMPARATOR AND ITS LOAD
* The operating point can leave the DEC latch metastable, and its settling then kicks the StrongARM outputs during
* the first decision. The latch therefore starts with DEC low in every run.
.ic v(xdut.held)=0 v(xdut.held_b)={vdd}
xdut vdd 0 holdap holdan holdbp holdbn sela selb csh stb dec ready comparator
cdec dec 0 5f
cready ready 0 5f

.control
set num_threads=1
save v(dec) v(ready) v(stb) v(vdd)

* BISECTION ON EACH BANK
* Twelve halvings of 16 mV leave 4 uV. DEC high means the bank difference is above the offset.
let bank = 1
while bank >= 0
  let low = -8m
  let high = 8m
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alterparam vd = $&middle
    alterparam bank_a = $&bank
    reset
    tran 10p 6n
    if v(dec)[length(v(dec)) - 1] > v(vdd)[length(v(vdd)) - 1]/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if bank > 0.5
    let offset_a = (low + high)/2
  else
    let offset_b = (low + high)/2
  end
  let bank = bank - 1
end
echo "offset_a = $&offset_a"
echo "offset_b = $&offset_b"
echo "offset_range = 8e-3"

* SEQUENCE
alterparam vd = -0.4
alterparam bank_a = 1
alterparam offset_a = $&offset_a
alterparam offset_b = $&offset_b
reset
tran 10p 129n
wrdata comparator_sequence.txt v(stb) v(dec) v(ready)
rusage all
.endc
.end
