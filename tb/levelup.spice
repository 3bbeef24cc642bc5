* lausc_levelup delay and idle current

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* logic outputs in both polarities, from the core supply through 1 kOhm
vin src 0 pulse(0 {vdd_core} 50n 1n 1n 199n 400n)
vinb srcb 0 pulse({vdd_core} 0 50n 1n 1n 199n 400n)
rin src in 1k
rinb srcb inb 1k

* buffered shifter into the wire of a calibration switch pair
xdut in inb out outb vdda 0 lausc_levelup
cout out 0 50f
coutb outb 0 50f

* the unbuffered strobe shifter into the comparator's strobe gates and 10 fF of wire
xbare in inb bout boutb vdda 0 lausc_levelup_bare
xgate 0 bout 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgatep1 vdda bout vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgatep2 vdda bout vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgatep3 vdda bout vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgatep4 vdda bout vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cbout bout 0 10f

* the unbuffered cal shifter into the clock generator's cal input and 60 fF of wire on calh; calhb
* drives nothing
xbcal in inb calo calob vdda 0 lausc_levelup_bare
ccalo calo 0 85f

* the clock shifter, which makes its own complement, into the clock generator's input
xclk in cout vddd vdda 0 lausc_levelup_clk
cclk cout 0 30f

.control
save in out outb bout boutb calo calob cout vdda vddd vdda#branch vddd#branch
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
meas tran t_calo_rise trig v(in) val=hin rise=2 targ v(calo) val=hout rise=2
meas tran t_calo_fall trig v(in) val=hin fall=2 targ v(calo) val=hout fall=2
meas tran t_calob_fall trig v(in) val=hin rise=2 targ v(calob) val=hout fall=2
meas tran t_calob_rise trig v(in) val=hin fall=2 targ v(calob) val=hout rise=2
let cal_delay_ns = 1e9*max(max(t_calo_rise, t_calo_fall), max(t_calob_rise, t_calob_fall))
echo "cal_delay_ns = $&cal_delay_ns"
meas tran t_cout_rise trig v(in) val=hin rise=2 targ v(cout) val=hout rise=2
meas tran t_cout_fall trig v(in) val=hin fall=2 targ v(cout) val=hout fall=2
let clk_delay_ns = 1e9*max(t_cout_rise, t_cout_fall)
echo "clk_delay_ns = $&clk_delay_ns"
let delay_max_ns = max(max(max(out_rise_ns, out_fall_ns), max(outb_rise_ns, outb_fall_ns)), max(max(bare_delay_ns, cal_delay_ns), clk_delay_ns))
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
