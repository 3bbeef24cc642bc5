* lausc_clkgen phases, gating and drive

* Skip plain Newton for the operating point, which does not converge here.
.option noopiter

.param vcm={vdd/2}
vdda vdda 0 {vdd}
vshift vshift 0 {vdd}
vddd vddd 0 {vdd_core}
vcm cm 0 {vcm}

* bring clk from the core supply through the clock level shifter
vclk clksrc 0 pulse(0 {vdd_core} 100n 1n 1n 499n 1000n)
rclk clksrc clkin 1k
xlclk clkin clk vddd vshift 0 lausc_levelup_clk

* cal and its complement from the logic, through the unbuffered shifter whose out drives the
* generator: released 3 ns after a rising clk edge, set 4 ns after one, released 12 ns after one, set
* in mid phase 2 of that cycle (which cuts that p2 short, as a reset does), released 4 ns after a
* rising edge, and set again in the next phase 1
vcal calsrc 0 pwl(0 {vdd_core} 1103n {vdd_core} 1104n 0 3104n 0 3105n {vdd_core}
+ 5112n {vdd_core} 5113n 0 5750n 0 5751n {vdd_core} 7103n {vdd_core} 7104n 0
+ 7350n 0 7351n {vdd_core} 9103n {vdd_core} 9104n 0)
vcalb calbsrc 0 pwl(0 0 1103n 0 1104n {vdd_core} 3104n {vdd_core} 3105n 0
+ 5112n 0 5113n {vdd_core} 5750n {vdd_core} 5751n 0 7103n 0 7104n {vdd_core}
+ 7350n {vdd_core} 7351n 0 9103n 0 9104n {vdd_core})
rcal calsrc calin 1k
rcalb calbsrc calbin 1k
xlcal calin calbin cal calb vshift 0 lausc_levelup_bare

xdut clk cal p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b vdda 0 lausc_clkgen

* load each output with its switch group, lumped into one instance of the summed width
* p1: six default switches, the CMFB's c1 switches (six 0.6u NMOS on p1 and four 0.6u PMOS on p1b,
* as lausc_cmfb has them) and 200 fF of wire
xl1 cm cm p1 p1b vdda 0 lausc_tgate wn=18u wp=60u ngn=2 ngp=6
xl1c cm cm p1 p1b vdda 0 lausc_tgate wn=3.6u wp=2.4u ngn=6 ngp=4
cw1 p1 0 200f
cw1b p1b 0 200f

* p2: six default switches and 200 fF
xl2 cm cm p2 p2b vdda 0 lausc_tgate wn=18u wp=60u ngn=2 ngp=6
cw2 p2 0 200f
cw2b p2b 0 200f

* p1a, p2a: four small switches and 200 fF
xl1a cm cm p1a p1ab vdda 0 lausc_tgate wn=2u wp=6u
cw1a p1a 0 200f
cw1ab p1ab 0 200f
xl2a cm cm p2a p2ab vdda 0 lausc_tgate wn=2u wp=6u
cw2a p2a 0 200f
cw2ab p2ab 0 200f

* c2: four CMFB switches and 100 fF
xlc2 cm cm c2 c2b vdda 0 lausc_tgate wn=4u wp=4u
cwc2 c2 0 100f
cwc2b c2b 0 100f

.control
save clkin clk cal p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b xdut.d1 xdut.calx vdda vdda#branch
tran 5n 10000n
let va = v(vdda)[0]
let lo = 0.1*va
let mid = 0.5*va
let hi = 0.9*va
let hd = 0.5*vecmax(v(clkin))

* check the period
meas tran period trig v(p1) val=mid rise=1 td=1050n targ v(p1) val=mid rise=1 td=2050n
let period_ns = 1e9*period
echo "period_ns = $&period_ns"
let bad = 1
if period_ns > 990
  let bad = 0
end

* find the end of phase 1 and the start of phase 2 after the clk fall at 1.6 us, at switch-off levels
meas tran e1_p1 when v(p1)=lo fall=1 td=1550n
meas tran e1_p1b when v(p1b)=hi rise=1 td=1550n
meas tran e1_p1a when v(p1a)=lo fall=1 td=1550n
meas tran e1_p1ab when v(p1ab)=hi rise=1 td=1550n
meas tran s2_p2 when v(p2)=lo rise=1 td=1550n
meas tran s2_p2b when v(p2b)=hi fall=1 td=1550n
meas tran s2_p2a when v(p2a)=lo rise=1 td=1550n
meas tran s2_p2ab when v(p2ab)=hi fall=1 td=1550n
meas tran s2_c2 when v(c2)=lo rise=1 td=1550n
meas tran s2_c2b when v(c2b)=hi fall=1 td=1550n
let e1 = max(max(e1_p1, e1_p1b), max(e1_p1a, e1_p1ab))
let s2 = min(min(min(s2_p2, s2_p2b), min(s2_p2a, s2_p2ab)), min(s2_c2, s2_c2b))

* find the end of phase 2 and the start of phase 1 after the clk rise at 2.1 us
meas tran e2_p2 when v(p2)=lo fall=1 td=2050n
meas tran e2_p2b when v(p2b)=hi rise=1 td=2050n
meas tran e2_p2a when v(p2a)=lo fall=1 td=2050n
meas tran e2_p2ab when v(p2ab)=hi rise=1 td=2050n
meas tran e2_c2 when v(c2)=lo fall=1 td=2050n
meas tran e2_c2b when v(c2b)=hi rise=1 td=2050n
meas tran s1_p1 when v(p1)=lo rise=1 td=2050n
meas tran s1_p1b when v(p1b)=hi fall=1 td=2050n
meas tran s1_p1a when v(p1a)=lo rise=1 td=2050n
meas tran s1_p1ab when v(p1ab)=hi fall=1 td=2050n
let e2 = max(max(max(e2_p2, e2_p2b), max(e2_p2a, e2_p2ab)), max(e2_c2, e2_c2b))
let s1 = min(min(s1_p1, s1_p1b), min(s1_p1a, s1_p1ab))

* every phase-1 signal against every phase-2 signal, at both edges
let nov_12_ns = 1e9*(s2 - e1)
let nov_21_ns = 1e9*(s1 - e2)
let nonoverlap_ns = min(nov_12_ns, nov_21_ns)
echo "nov_12_ns = $&nov_12_ns"
echo "nov_21_ns = $&nov_21_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"

* time the advance from the top-plate switch fully off to the bottom-plate switch starting to open
meas tran a1_p1 when v(p1)=hi fall=1 td=1550n
meas tran a1_p1b when v(p1b)=lo rise=1 td=1550n
meas tran a1_p1a when v(p1a)=lo fall=1 td=1550n
meas tran a1_p1ab when v(p1ab)=hi rise=1 td=1550n
meas tran a2_p2 when v(p2)=hi fall=1 td=2050n
meas tran a2_p2b when v(p2b)=lo rise=1 td=2050n
meas tran a2_p2a when v(p2a)=lo fall=1 td=2050n
meas tran a2_p2ab when v(p2ab)=hi rise=1 td=2050n
let adv1 = min(a1_p1, a1_p1b) - max(a1_p1a, a1_p1ab)
let adv2 = min(a2_p2, a2_p2b) - max(a2_p2a, a2_p2ab)
let adv1_ns = 1e9*adv1
let adv2_ns = 1e9*adv2
let advance_ns = 1e9*min(adv1, adv2)
echo "adv1_ns = $&adv1_ns"
echo "adv2_ns = $&adv2_ns"
echo "advance_ns = $&advance_ns"

* time the delay from the clk pin and both edges of every loaded output
meas tran clk_p1 trig v(clkin) val=hd rise=1 td=1050n targ v(p1) val=mid rise=1 td=1050n
meas tran clk_p2 trig v(clkin) val=hd fall=1 td=1050n targ v(p2) val=mid rise=1 td=1050n
let clk_to_p1_ns = 1e9*clk_p1
let clk_to_p2_ns = 1e9*clk_p2
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "clk_to_p2_ns = $&clk_to_p2_ns"
let tedge = 0
foreach sig p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b
  meas tran trise trig v($sig) val=lo rise=1 td=1050n targ v($sig) val=hi rise=1 td=1050n
  meas tran tfall trig v($sig) val=hi fall=1 td=1050n targ v($sig) val=lo fall=1 td=1050n
  let tedge = max(tedge, max(trise, tfall))
end
let edge_max_ns = 1e9*tedge
echo "edge_max_ns = $&edge_max_ns"

* cal falls 3 ns after the clk rise at 1.1 us: calx must stay high until d1 has risen, so that p2
* does not resume for the rest of its tail
meas tran t_d1 when v(xdut.d1)=mid rise=1 td=1050n
meas tran t_calx when v(xdut.calx)=mid fall=1 td=1050n
let cal_mask_ns = 1e9*(t_calx - t_d1)
echo "cal_mask_ns = $&cal_mask_ns"

* average the supply current over two normal cycles
meas tran idd avg i(vdda) from=1100n to=3100n
let iavg_ua = -1e6*idd
echo "iavg_ua = $&iavg_ua"

* check that p2, p2a and their complements rest from cal rising until the first clk fall after cal
* falls; the first window starts with the run, the third at the asynchronous rise in mid phase 2
let wstart = vector(4)
let wstop = vector(4)
let wstart[0] = 50n
let wstop[0] = 1605n
let wstart[1] = 3125n
let wstop[1] = 5605n
let wstart[2] = 5770n
let wstop[2] = 7605n
let wstart[3] = 7370n
let wstop[3] = 9605n
let iw = 0
while iw < 4
  let ta = wstart[iw]
  let tb = wstop[iw]
  foreach sig p2 p2a
    meas tran wtop max v($sig) from=$&ta to=$&tb
    if wtop > lo
      let bad = 1
      echo "$sig moved while cal was high"
    end
  end
  foreach sig p2b p2ab
    meas tran wbottom min v($sig) from=$&ta to=$&tb
    if wbottom < hi
      let bad = 1
      echo "$sig moved while cal was high"
    end
  end
  let iw = iw + 1
end

* look for runts: every output crosses all three levels equally often, and no pulse is under 100 ns;
* p1, p1a and c2 run through every cycle (20 edges), p2 and p2a in the four cycles cal leaves them
let wshort = 1
let nv = length(time)
let last = nv - 1
let pre = nv - 2
foreach sig p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b
  let s1 = v($sig)[1,$&last]
  let s0 = v($sig)[0,$&pre]
  let d10 = abs((s1 gt lo) - (s0 gt lo))
  let d50 = abs((s1 gt mid) - (s0 gt mid))
  let d90 = abs((s1 gt hi) - (s0 gt hi))
  let n10 = mean(d10)*length(d10)
  let n50 = mean(d50)*length(d50)
  let n90 = mean(d90)*length(d90)
  if abs(n10 - n50) > 0.5
    let bad = 1
  end
  if abs(n90 - n50) > 0.5
    let bad = 1
  end
  let tprev = 0
  let wsig = 1
  let j = 1
  while j <= n50
    let tcross = -1
    meas tran tcross when v($sig)=mid cross=$&j
    if j > 1
      let gap = tcross - tprev
      if gap < 100n
        let bad = 1
      end
      if gap < wsig
        let wsig = gap
      end
    end
    let tprev = tcross
    let j = j + 1
  end
  if wsig < wshort
    let wshort = wsig
  end
  let wsig_ns = 1e9*wsig
  echo "$sig crossings at 10, 50, 90 %: $&n10 $&n50 $&n90, shortest pulse $&wsig_ns ns"
end
foreach sig p1 p1b p1a p1ab c2 c2b
  let s1 = v($sig)[1,$&last]
  let s0 = v($sig)[0,$&pre]
  let d50 = abs((s1 gt mid) - (s0 gt mid))
  let n50 = mean(d50)*length(d50)
  if abs(n50 - 20) > 0.5
    let bad = 1
    echo "$sig did not run through every cycle"
  end
end
foreach sig p2 p2b p2a p2ab
  let s1 = v($sig)[1,$&last]
  let s0 = v($sig)[0,$&pre]
  let d50 = abs((s1 gt mid) - (s0 gt mid))
  let n50 = mean(d50)*length(d50)
  if abs(n50 - 7) > 0.5
    let bad = 1
    echo "$sig did not run in the cycles that cal leaves it"
  end
end
let pulse_min_ns = 1e9*wshort
echo "pulse_min_ns = $&pulse_min_ns"
let glitch = bad
echo "glitch = $&glitch"

* the cost of the run: Newton iterations and timepoints of the transient
rusage traniter tranpoints time
.endc
.end
