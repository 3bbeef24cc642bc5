lausc trim search over temperature

.include trim_circuit.spice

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
