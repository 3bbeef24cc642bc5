* lausc_levelup delay and idle current

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}
vin src 0 pulse(0 {vdd_core} 50n 1n 1n 199n 400n)
rin src in 1k
xdut in out outb vddd vdda 0 lausc_levelup
cout out 0 50f
coutb outb 0 50f

* the unbuffered code-bit shifter into a DAC steering gate and 20 fF of wire
xbare in bout boutb vddd vdda 0 lausc_levelup_bare
xgate 0 bout 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgateb 0 boutb 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cbout bout 0 20f
cboutb boutb 0 20f

.control
save in out outb bout boutb vdda vddd vdda#branch vddd#branch
tran 0.05n 850n
meas tran vdda_level find v(vdda) at=1n
meas tran vddd_level find v(vddd) at=1n
let hin = 0.5*vddd_level
let hout = 0.5*vdda_level

* measure delays in the second period
meas tran t_out_rise trig v(in) val=hin rise=2 targ v(out) val=hout rise=2
meas tran t_out_fall trig v(in) val=hin fall=2 targ v(out) val=hout fall=2
meas tran t_outb_fall trig v(in) val=hin rise=2 targ v(outb) val=hout fall=2
meas tran t_outb_rise trig v(in) val=hin fall=2 targ v(outb) val=hout rise=2
let out_rise_ns = 1e9*t_out_rise
let out_fall_ns = 1e9*t_out_fall
let outb_rise_ns = 1e9*t_outb_rise
let outb_fall_ns = 1e9*t_outb_fall
meas tran t_bout_rise trig v(in) val=hin rise=2 targ v(bout) val=hout rise=2
meas tran t_bout_fall trig v(in) val=hin fall=2 targ v(bout) val=hout fall=2
meas tran t_boutb_fall trig v(in) val=hin rise=2 targ v(boutb) val=hout fall=2
meas tran t_boutb_rise trig v(in) val=hin fall=2 targ v(boutb) val=hout rise=2
let bare_delay_ns = 1e9*max(max(t_bout_rise, t_bout_fall), max(t_boutb_rise, t_boutb_fall))
echo "bare_delay_ns = $&bare_delay_ns"
let delay_max_ns = max(max(max(out_rise_ns, out_fall_ns), max(outb_rise_ns, outb_fall_ns)), bare_delay_ns)
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_max_ns = $&delay_max_ns"

* take idle current with the input held high, then low
meas tran ia_high avg i(vdda) from=600n to=640n
meas tran id_high avg i(vddd) from=600n to=640n
meas tran ia_low avg i(vdda) from=800n to=840n
meas tran id_low avg i(vddd) from=800n to=840n
let ihigh = abs(ia_high) + abs(id_high)
let ilow = abs(ia_low) + abs(id_low)
let static_ua = 1e6*max(ihigh, ilow)
echo "static_ua = $&static_ua"
.endc
.end
