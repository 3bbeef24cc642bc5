lausc trim search over temperature

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}
iref vdda iref 10u

* blocks
xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda 0 lausc_bias
xota inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vbp vbpc vbnc vdda 0 lausc_ota
xcmfb outp outn o1p o1n vcmc1 vcmc2 vcm vref1 vbn vbp2 c1 c1b c2 c2b vdda 0 lausc_cmfb
xdac foldp foldn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b d6 d6b d7 d7b calb vbdac vbnc vbn vddd 0 lausc_dac

* CMFB frozen in c1
vc1 c1s 0 {vdd}
vc1b c1bs 0 0
vc2 c2s 0 0
vc2b c2bs 0 {vdd}
rc1 c1s c1 1k
rc1b c1bs c1b 1k
rc2 c2s c2 1k
rc2b c2bs c2b 1k

* Give vcmc1 and vcmc2 a bench-side DC path: each 1 MH inductor comes from the level that
* the switched-capacitor CMFB sets in steady state.
ecm1 servo1 0 vol='v(vbn) + 0.5*(v(o1p)+v(o1n)) - v(vref1)'
lcm1 servo1 vcmc1 1meg
ecm2 servo2 0 vol='v(vbp2) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm2 servo2 vcmc2 1meg

* Hold the OTA in unity gain, so vod equals the input-referred offset within 1/A.
rfbp outp inn 1k
rfbn outn inp 1k
cloadp outp 0 2p
cloadn outn 0 2p

* code and cal inputs at vddd levels through 1 kOhm, from two voltages (vcode, vcal)
vcode code 0 128
vcal kcal 0 1
.subckt bit code d db vddd weight=1
bhi dh 0 v = (floor((v(code)+0.5)/{weight}) - 2*floor((v(code)+0.5)/(2*{weight})))*v(vddd)
blo dl 0 v = v(vddd) - v(dh)
rd dh d 1k
rdb dl db 1k
.ends bit
xb0 code d0 d0b vddd bit weight=1
xb1 code d1 d1b vddd bit weight=2
xb2 code d2 d2b vddd bit weight=4
xb3 code d3 d3b vddd bit weight=8
xb4 code d4 d4b vddd bit weight=16
xb5 code d5 d5b vddd bit weight=32
xb6 code d6 d6b vddd bit weight=64
xb7 code d7 d7b vddd bit weight=128
xbcal kcal cal calb vddd bit weight=1

* Start vbdac near its level. From zero, gmin stepping can fail on the replica subtraction that
* feeds it, and the transient op that ngspice falls back to leaves it unsettled.
.nodeset v(vbdac)=0.9

.control
save v(outp) v(outn)
option reltol=1e-6 vntol=1e-10 itl1=1000 itl2=500

* Sweep rather than solve each point alone: ngspice solves only a sweep's first point from scratch,
* and a fresh op from scratch fell back to a transient op now and then.

* offset with the rounding unit on, at every code at 27 C, in two sweeps from code 128
option temp=27
alter vcal dc = 1
dc vcode 128 0 -1
let search = (v(outp)-v(outn))*1e3
dc vcode 128 255 1
let search = (v(outp)-v(outn))*1e3

* search as the logic does: set the bit under trial, and clear it again if the comparator would read
* outp above outn; dc1 holds codes 128 down to 0, dc2 codes 128 up to 255
set code = 0
foreach weight 128 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  if $trial le 128
    let index = 128 - $trial
    set index = "$&index"
    let reading = dc1.search[$index]
  else
    let index = $trial - 128
    set index = "$&index"
    let reading = dc2.search[$index]
  end
  if reading lt 0
    set code = $trial
  end
end
echo "code = $code"

* apply the code with the rounding unit off, from 27 C to both ends, and the next code for one step
alter vcal dc = 0
alter vcode dc = $code
dc temp 27 -40 -6.7
let offset = (v(outp)-v(outn))*1e3
dc temp 27 125 7
let offset = (v(outp)-v(outn))*1e3
let next = $code + 1
set next = "$&next"
alter vcode dc = $next
dc temp 27 -40 -6.7
let offset = (v(outp)-v(outn))*1e3
dc temp 27 125 7
let offset = (v(outp)-v(outn))*1e3

* read the ends; dc3 and dc4 hold the code, dc5 and dc6 the next one
let ota_27 = dc3.offset[0]
let ota_cold = dc3.offset[10]
let ota_hot = dc4.offset[14]
let step_27 = dc5.offset[0] - ota_27
let step_cold = dc5.offset[10] - ota_cold
let step_hot = dc6.offset[14] - ota_hot
let points = length(dc3.offset) + length(dc4.offset) + length(dc5.offset) + length(dc6.offset)
echo "sweep_points = $&points"
echo "ota_residual_27_mv = $&ota_27"
echo "step_27_mv = $&step_27"
echo "step_cold_mv = $&step_cold"
echo "step_hot_mv = $&step_hot"

* refer to the filter input, where the damping doubles the OTA offset
let residual = 2*ota_27
echo "residual_27_mv = $&residual"
let residual = 2*ota_cold
echo "residual_cold_mv = $&residual"
let residual = 2*ota_hot
echo "residual_hot_mv = $&residual"
.endc

.end
