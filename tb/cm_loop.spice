lausc common-mode loops

* supplies; the ramp applies to the transient only
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdda iref 10u

* blocks
xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda 0 lausc_bias
xcore inp inn outp outn o1p o1n foldp foldn vcmc1o vcmc2o vcmc1 vcmc2 vcm vref1 vbn vbp2 vbp vbpc vbnc
+ c1 c1b c2 c2b vdda 0 lausc_core

* trim DAC at mid code (128), cal low, vddd levels through 1 kOhm
xdac foldp foldn lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi vbdac vbnc vbn vddd 0 lausc_dac
vlo los 0 0
vhi his 0 {vdd_core}
vddd vddd 0 {vdd_core}
rlo los lo 1k
rhi his hi 1k

* CMFB phases: k1 and k2 select c1 and c2; their DC levels freeze c1 for .op and .ac,
* their pulses run the transient
vk1 k1 0 dc 1 pulse(0 1 2n 1n 1n 488n 1u)
vk2 k2 0 dc 0 pulse(0 1 502n 1n 1n 488n 1u)
ec1 c1s 0 vol='v(k1)*v(vdda)'
ec1b c1bs 0 vol='(1-v(k1))*v(vdda)'
ec2 c2s 0 vol='v(k2)*v(vdda)'
ec2b c2bs 0 vol='(1-v(k2))*v(vdda)'
rc1 c1s c1 1k
rc1b c1bs c1b 1k
rc2 c2s c2 1k
rc2b c2bs c2b 1k

* Give vcmc1 and vcmc2 a bench-side DC path that is open at AC: each 1 GH inductor comes
* from the level that the switched-capacitor CMFB sets in steady state. Over the transient
* it passes well under 1 pA, so the switched loop acts alone there.
ecm1 servo1 0 vol='v(vbn) + 0.5*(v(o1p)+v(o1n)) - v(vref1)'
lcm1 servo1 vcmc1 1g
ecm2 servo2 0 vol='v(vbp2) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm2 servo2 vcmc2 1g

* break points between the CMFB's outputs and the OTA's common-mode gates, pins of the core
vinj1 vcmc1o vcmc1 dc 0 ac 0
iinj1 0 vcmc1 dc 0 ac 0
vinj2 vcmc2o vcmc2 dc 0 ac 0
iinj2 0 vcmc2 dc 0 ac 0

* integrating capacitor, ten units with their bottom plates
.subckt cfunits top bottom vss
xc1 top bottom cap_cmim w=5.7u l=5.7u
xc2 top bottom cap_cmim w=5.7u l=5.7u
xc3 top bottom cap_cmim w=5.7u l=5.7u
xc4 top bottom cap_cmim w=5.7u l=5.7u
xc5 top bottom cap_cmim w=5.7u l=5.7u
xc6 top bottom cap_cmim w=5.7u l=5.7u
xc7 top bottom cap_cmim w=5.7u l=5.7u
xc8 top bottom cap_cmim w=5.7u l=5.7u
xc9 top bottom cap_cmim w=5.7u l=5.7u
xc10 top bottom cap_cmim w=5.7u l=5.7u
cbottom bottom vss 50f
.ends cfunits

* hold phase: Cf, 100 units a side, from each output to the opposite virtual ground
xcfp1 vgn outp 0 cfunits
xcfp2 vgn outp 0 cfunits
xcfp3 vgn outp 0 cfunits
xcfp4 vgn outp 0 cfunits
xcfp5 vgn outp 0 cfunits
xcfp6 vgn outp 0 cfunits
xcfp7 vgn outp 0 cfunits
xcfp8 vgn outp 0 cfunits
xcfp9 vgn outp 0 cfunits
xcfp10 vgn outp 0 cfunits
xcfn1 vgp outn 0 cfunits
xcfn2 vgp outn 0 cfunits
xcfn3 vgp outn 0 cfunits
xcfn4 vgp outn 0 cfunits
xcfn5 vgp outn 0 cfunits
xcfn6 vgp outn 0 cfunits
xcfn7 vgp outn 0 cfunits
xcfn8 vgp outn 0 cfunits
xcfn9 vgp outn 0 cfunits
xcfn10 vgp outn 0 cfunits
cvgp vgp 0 50f
cvgn vgn 0 50f
rvgp vgp inp 1
rvgn vgn inn 1
ldcp outp vgn 1g
ldcn outn vgp 1g

* next stage
cloadp outp 0 2p
cloadn outn 0 2p

* common-mode current step for the transient, 5 uA into each output at 25 us
istepp 0 outp dc 0 pwl(0 0 25u 0 25.01u 5u)
istepn 0 outn dc 0 pwl(0 0 25u 0 25.01u 5u)

* Start vbdac near its level. From zero, gmin stepping can fail on the replica subtraction that
* feeds it, and the transient op that ngspice falls back to leaves it unsettled.
.nodeset v(vbdac)=0.9
.option itl1=1000

.control
save v(vcmc1) v(vcmc2) i(vinj1) i(vinj2) v(outp) v(outn) v(o1p) v(o1n) v(vcm)
let margins = vector(5)

* Each break is driven twice, by a series voltage and by a shunt current. The pair gives the
* load admittance, the source impedance and the forward gain, and the loop gain is formed with
* the break loaded as in the closed loop. A phase near 0 deg at 100 Hz shows the single
* inversion; a positive loop would start near 180 deg.

* c1 frozen: sense caps alone
op

* first-stage loop, c1
alter @vinj1[acmag] = 1
ac dec 40 100 1g
let vx1 = v(vcmc1)
let vy1 = vx1 + 1
let i1 = -i(vinj1)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 100 1g
alter @iinj1[acmag] = 0
let vx2 = v(vcmc1)
let i2 = -i(vinj1)
let yl = ac1.i1/ac1.vy1
let p = -ac1.vx1/ac1.vy1
let zs = (p+1)/((1-i2)/vx2 + yl)
let t = (p - zs*yl)/(1+zs*yl)
let tdb = db(t)
let tph = 180*cph(t)/pi
let dcphase = tph[0]
let dcgain = tdb[0]
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let fu_mhz = fu/1e6
let margins[0] = pm
echo "first-stage loop, c1: loop gain $&dcgain dB at 100 Hz, phase $&dcphase deg there, unity gain at $&fu_mhz MHz"

* output loop, c1
alter @vinj2[acmag] = 1
ac dec 40 100 1g
let vx1 = v(vcmc2)
let vy1 = vx1 + 1
let i1 = -i(vinj2)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 100 1g
alter @iinj2[acmag] = 0
let vx2 = v(vcmc2)
let i2 = -i(vinj2)
let yl = ac3.i1/ac3.vy1
let p = -ac3.vx1/ac3.vy1
let zs = (p+1)/((1-i2)/vx2 + yl)
let t = (p - zs*yl)/(1+zs*yl)
let tdb = db(t)
let tph = 180*cph(t)/pi
let dcphase = tph[0]
let dcgain = tdb[0]
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let fu_mhz = fu/1e6
let margins[1] = pm
echo "output loop, c1: loop gain $&dcgain dB at 100 Hz, phase $&dcphase deg there, unity gain at $&fu_mhz MHz"

* c2 frozen: refresh caps across the sense caps
alter vk1 dc = 0
alter vk2 dc = 1
op

* first-stage loop, c2
alter @vinj1[acmag] = 1
ac dec 40 100 1g
let vx1 = v(vcmc1)
let vy1 = vx1 + 1
let i1 = -i(vinj1)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 100 1g
alter @iinj1[acmag] = 0
let vx2 = v(vcmc1)
let i2 = -i(vinj1)
let yl = ac5.i1/ac5.vy1
let p = -ac5.vx1/ac5.vy1
let zs = (p+1)/((1-i2)/vx2 + yl)
let t = (p - zs*yl)/(1+zs*yl)
let tdb = db(t)
let tph = 180*cph(t)/pi
let dcphase = tph[0]
let dcgain = tdb[0]
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let fu_mhz = fu/1e6
let margins[2] = pm
echo "first-stage loop, c2: loop gain $&dcgain dB at 100 Hz, phase $&dcphase deg there, unity gain at $&fu_mhz MHz"

* output loop, c2
alter @vinj2[acmag] = 1
ac dec 40 100 1g
let vx1 = v(vcmc2)
let vy1 = vx1 + 1
let i1 = -i(vinj2)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 100 1g
alter @iinj2[acmag] = 0
let vx2 = v(vcmc2)
let i2 = -i(vinj2)
let yl = ac7.i1/ac7.vy1
let p = -ac7.vx1/ac7.vy1
let zs = (p+1)/((1-i2)/vx2 + yl)
let t = (p - zs*yl)/(1+zs*yl)
let tdb = db(t)
let tph = 180*cph(t)/pi
let dcphase = tph[0]
let dcgain = tdb[0]
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let fu_mhz = fu/1e6
let margins[3] = pm
echo "output loop, c2: loop gain $&dcgain dB at 100 Hz, phase $&dcphase deg there, unity gain at $&fu_mhz MHz"

let m1 = min(margins[0], margins[2])
let m2 = min(margins[1], margins[3])
let phase_margin_deg = min(m1, m2)
echo "first_stage_phase_margin_deg = $&m1"
echo "output_phase_margin_deg = $&m2"
echo "phase_margin_deg = $&phase_margin_deg"

* switched loop from power-up, common-mode step at 25 us
tran 2n 40u uic
let ocm = 0.5*(v(outp)+v(outn))
let err = (ocm - v(vcm))*1e3
meas tran startup_c1 find err at=19.45u
meas tran startup_c2 find err at=19.95u
meas tran step_peak max err from=25u to=32u
meas tran final_c1 find err at=39.45u
meas tran final_c2 find err at=39.95u
let cm_startup_error_mv = startup_c1
if abs(startup_c2) > abs(startup_c1)
  let cm_startup_error_mv = startup_c2
end
let cm_final_error_mv = final_c1
if abs(final_c2) > abs(final_c1)
  let cm_final_error_mv = final_c2
end
let settled = 0.5*(final_c1 + final_c2)
let band = abs(err - settled)
meas tran settle when band=2 cross=last
let cm_step_settle_us = (settle - 25u)*1e6
echo "cm_startup_error_mv = $&cm_startup_error_mv"
echo "cm_step_peak_mv = $&step_peak"
echo "cm_step_settle_us = $&cm_step_settle_us"
echo "cm_final_error_mv = $&cm_final_error_mv"
.endc

.end
