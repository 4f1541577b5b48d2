* DIGRA model: comparator offset at the bank without mismatch, by bisection on each bank

.param vd=0 bank_a=1

vdd vdd 0 {vdd}

* BANKS
* As in the comparator bench: the bank's 1 pF with the converter load on each side, tracking through a switch of
* the bank's size, hold edge at 1 ns and strobe from 1.3 ns.
.subckt bank_side VDD VSS SOURCE TRACK HOLD
XMtrack HOLD TRACK SOURCE VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XChold HOLD VSS cap_cmim w=25.82u l=25.82u
Cwire HOLD VSS 8f
Cload HOLD VSS 150f
.ends

bsourcep srcp_drive 0 v='vdd/2 + 0.5*vd'
bsourcen srcn_drive 0 v='vdd/2 - 0.5*vd'
rsourcep srcp_drive srcp 50
rsourcen srcn_drive srcn 50
xbankap vdd 0 srcp tracka holdap bank_side
xbankan vdd 0 srcn tracka holdan bank_side
xbankbp vdd 0 srcp trackb holdbp bank_side
xbankbn vdd 0 srcn trackb holdbn bank_side

* DRIVERS
.param t_first=1n track_high={vdd/2 + 0.9*vdd}
vtrack_logic track_logic 0 pwl(0 1 {t_first-25p} 1 {t_first+25p} 0)
vstb_logic stb_logic 0 pwl(0 0 {t_first+0.3n-25p} 0 {t_first+0.3n+25p} 1)
btrack track_drive 0 v='track_high*v(track_logic)'
rtracka track_drive tracka 200
rtrackb track_drive trackb 200
bstbn stbn 0 v='v(vdd)*(1-v(stb_logic))'
xinvstb stb stbn vdd 0 sg13g2_inv_1
bselan selan 0 v='v(vdd)*(1-bank_a)'
xinvsela sela selan vdd 0 sg13g2_inv_4
bselbn selbn 0 v='v(vdd)*bank_a'
xinvselb selb selbn vdd 0 sg13g2_inv_4
bcshn cshn 0 v={vdd}
xinvcsh csh cshn vdd 0 sg13g2_inv_1

* COMPARATOR
* The DEC latch starts low, as in the comparator bench.
.ic v(xdut.held)=0 v(xdut.held_b)={vdd}
xdut vdd 0 holdap holdan holdbp holdbn sela selb csh stb dec ready comparator
cdec dec 0 5f
cready ready 0 5f

.control
set num_threads=1
save v(dec) v(vdd)

* BISECTION ON EACH BANK
* Fifteen halvings of 128 mV leave 4 uV, over more than the trim range, so a gross offset is still measured.
* DEC high means the bank difference is above the offset.
let bank = 1
while bank >= 0
  let low = -64m
  let high = 64m
  let step = 0
  while step < 15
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
echo "offset_range = 64e-3"
rusage all
.endc
