lausc offset trim DAC

.include trim_circuit.spice

.control
save v(outp) v(outn)

* Tighten the tolerances, because one step is 0.2 mV against outputs near 1.8 V.
option reltol=1e-6 vntol=1e-10 itl1=1000 itl2=500

* rounding unit at code 128, cal asserted
alter vcode dc = 128
alter vcal dc = 1
op
let shifted = (v(outp)-v(outn))*1e3
alter vcal dc = 0

* offset at every code, in two sweeps that start at code 128, where the OTA is balanced: a DC sweep
* finds its first point from scratch, and at code 0 that failed in mismatch sample 18 at fast_hot
dc vcode 128 0 -1
let down = (v(outp)-v(outn))*1e3
dc vcode 128 255 1
let up = (v(outp)-v(outn))*1e3

* steps and range; down[k] is code 128 - k, up[k] is code 128 + k
let step_down = abs(dc1.down[0,127] - dc1.down[1,128])
let step_up = abs(up[1,127] - up[0,126])
let step_mv = max(vecmax(step_down), vecmax(step_up))
let step_min_mv = min(vecmin(step_down), vecmin(step_up))
let o0 = dc1.down[128]
let o127 = dc1.down[1]
let o128 = up[0]
let o255 = up[127]
let range_mv = min(o255 - o128, o128 - o0)
let msb_step_mv = o128 - o127
let cal_shift_steps = (op1.shifted - o128)/((o255 - o0)/255)
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "msb_step_mv = $&msb_step_mv"
echo "range_mv = $&range_mv"
echo "offset_code0_mv = $&o0"
echo "offset_code127_mv = $&o127"
echo "offset_code128_mv = $&o128"
echo "offset_code255_mv = $&o255"
echo "cal_shift_steps = $&cal_shift_steps"
.endc

.end
