* lausc_latch decisions, resolve time, supply current and input capacitance

* Skip plain Newton for the operating point, which fails on the latches here.
.option noopiter

.param cmid={vdd/2}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}
vdut vdut 0 {vdd}
vdutd vdutd 0 {vdd_core}

* drive strobe from both logic polarities, 1 us high every 2 us from 0.5 us
vstb stbsrc 0 pulse(0 {vdd_core} 500n 1n 1n 999n 2000n)
vstbb stbsrcb 0 pulse({vdd_core} 0 500n 1n 1n 999n 2000n)
rstb stbsrc stbin 1k
rstbb stbsrcb stbinb 1k

* shift strobe up for each comparator, with 100 um of wire on each
xlstbm stbin stbinb strobem strobemb vdda 0 lausc_levelup_bare
xlstbl stbin stbinb strobel strobelb vdda 0 lausc_levelup_bare
xlstbh stbin stbinb strobeh strobehb vdda 0 lausc_levelup_bare
cwstbm strobem 0 20f
cwstbl strobel 0 20f
cwstbh strobeh 0 20f

* differential input -1 mV, +1 mV, -1 mV, changed while the comparator resets
vcmm cmm 0 {cmid}
vcml cml 0 0.9
vcmh cmh 0 2.4
vdp dp 0 pwl(0 -0.5m 1800n -0.5m 1801n 0.5m 3800n 0.5m 3801n -0.5m)
ep_m srcpm cmm dp 0 1
en_m srcnm cmm dp 0 -1
ep_l srcpl cml dp 0 1
en_l srcnl cml dp 0 -1
ep_h srcph cmh dp 0 1
en_h srcnh cmh dp 0 -1

* drive each input through 1 kOhm into the 2 pF output load of the filter
rpm srcpm inpm 1k
rnm srcnm innm 1k
cpm inpm 0 2p
cnm innm 0 2p
rpl srcpl inpl 1k
rnl srcnl innl 1k
cpl inpl 0 2p
cnl innl 0 2p
rph srcph inph 1k
rnh srcnh innh 1k
cph inph 0 2p
cnh innh 0 2p

* compare at vdda/2 on own supplies, at 0.9 V and at 2.4 V
xdut inpm innm strobem compm vdut vdutd 0 lausc_latch
xlow inpl innl strobel compl vdda vddd 0 lausc_latch
xhigh inph innh strobeh comph vdda vddd 0 lausc_latch
ccm compm 0 10f
ccl compl 0 10f
cch comph 0 10f

* measure input capacitance at rest (reset) and after a decision, by AC at the operating point
vsplit split 0 0.05
vcin_r cinr cmm dc 0 ac 1
vcin_e cine split dc 0 ac 1
xcinr cinr cmm 0 cr vdda vddd 0 lausc_latch
xcine cine cmm vdda ce vdda vddd 0 lausc_latch

.control
save stbin strobem strobel strobeh compm compl comph xdut.dummy xlow.dummy xhigh.dummy
save vddd vdut#branch vdutd#branch vcin_r#branch vcin_e#branch
tran 0.5n 6000n
let va = vecmax(v(strobem))
let hs = 0.5*va
let hc = 0.5*v(vddd)[0]

* read each decision 80 ns before strobe falls, since comp is not held after that
meas tran cm_pos find v(compm) at=3420n
meas tran cm_neg find v(compm) at=5420n
meas tran cl_pos find v(compl) at=3420n
meas tran cl_neg find v(compl) at=5420n
meas tran ch_pos find v(comph) at=3420n
meas tran ch_neg find v(comph) at=5420n
let decision_pos = cm_pos gt hc
let decision_neg = cm_neg gt hc
let decision_pos_cm09 = cl_pos gt hc
let decision_neg_cm09 = cl_neg gt hc
let decision_pos_cm24 = ch_pos gt hc
let decision_neg_cm24 = ch_neg gt hc
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
echo "decision_pos_cm09 = $&decision_pos_cm09"
echo "decision_neg_cm09 = $&decision_neg_cm09"
echo "decision_pos_cm24 = $&decision_pos_cm24"
echo "decision_neg_cm24 = $&decision_neg_cm24"

* time the strobe edge to the decision at vddd/2
* A 1 leaves comp high from reset on, so time it on the dummy inverter, which mirrors the first
* stage of the comp path. A 0 is timed on comp itself.
meas tran rm_up trig v(strobem) val=hs rise=2 targ v(xdut.dummy) val=hc rise=1 td=2400n
meas tran rm_dn trig v(strobem) val=hs rise=3 targ v(compm) val=hc fall=1 td=4400n
meas tran rl_up trig v(strobel) val=hs rise=2 targ v(xlow.dummy) val=hc rise=1 td=2400n
meas tran rl_dn trig v(strobel) val=hs rise=3 targ v(compl) val=hc fall=1 td=4400n
meas tran rh_up trig v(strobeh) val=hs rise=2 targ v(xhigh.dummy) val=hc rise=1 td=2400n
meas tran rh_dn trig v(strobeh) val=hs rise=3 targ v(comph) val=hc fall=1 td=4400n
let resolve_ns = 1e9*max(max(max(rm_up, rm_dn), max(rl_up, rl_dn)), max(rh_up, rh_dn))
echo "resolve_ns = $&resolve_ns"

* time the shifted strobe, its slower edge from the logic and its rise from 10 to 90 %
meas tran ts_up trig v(stbin) val=hc rise=2 targ v(strobem) val=hs rise=2
meas tran ts_dn trig v(stbin) val=hc fall=2 targ v(strobem) val=hs fall=2
let strobe_delay_ns = 1e9*max(ts_up, ts_dn)
echo "strobe_delay_ns = $&strobe_delay_ns"
let s10 = 0.1*va
let s90 = 0.9*va
meas tran ts_rise trig v(strobem) val=s10 rise=2 targ v(strobem) val=s90 rise=2
let strobe_rise_ns = 1e9*ts_rise
echo "strobe_rise_ns = $&strobe_rise_ns"

* spread the charge of one strobe cycle, set and reset, over 1 us
meas tran qa integ i(vdut) from=4490n to=5600n
meas tran qd integ i(vdutd) from=4490n to=5600n
let iavg_ua = -1e6*(qa + qd)/1u
echo "iavg_ua = $&iavg_ua"
meas tran ia_rest avg i(vdut) from=5800n to=6000n
let irest_ua = -1e6*ia_rest
echo "irest_ua = $&irest_ua"

ac lin 1 1meg 1meg
let cin_reset_ff = 1e15*abs(imag(i(vcin_r)))/(2*pi*1e6)
let cin_eval_ff = 1e15*abs(imag(i(vcin_e)))/(2*pi*1e6)
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end
