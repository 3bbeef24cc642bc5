* lausc hold-phase loop

* supplies
vdda vdda 0 {vdd}
iref vdda iref 10u

* blocks
xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda 0 lausc_bias
xcore inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vcmc1 vcmc2 vcm vref1 vbn vbp2 vbp vbpc vbnc
+ c1 c1b c2 c2b vdda 0 lausc_core

* trim DAC at mid code (128), cal low, vddd levels through 1 kOhm
xdac foldp foldn lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi vbdac vbnc vbn vddd 0 lausc_dac
vlo los 0 0
vhi his 0 {vdd_core}
vddd vddd 0 {vdd_core}
rlo los lo 1k
rhi his hi 1k

* CMFB frozen in c1
vc1 c1s 0 {vdd}
vc1b c1bs 0 0
vc2 c2s 0 0
vc2b c2bs 0 {vdd}
rc1 c1s c1 1k
rc1b c1bs c1b 1k
rc2 c2s c2 1k
rc2b c2bs c2b 1k

* Give vcmc1 and vcmc2 a bench-side DC path that is open at AC: each 1 MH inductor comes
* from the level that the switched-capacitor CMFB sets in steady state.
ecm1 servo1 0 vol='v(vbn) + 0.5*(v(o1p)+v(o1n)) - v(vref1)'
lcm1 servo1 vcmc1 1meg
ecm2 servo2 0 vol='v(vbp2) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm2 servo2 vcmc2 1meg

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

* Cf, 100 units a side, from each output to the opposite virtual ground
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

* virtual grounds: wiring and the off switches, estimated
cvgp vgp 0 50f
cvgn vgn 0 50f

* next stage
cloadp outp 0 2p
cloadn outn 0 2p

* Close the loop at DC through 1 MH inductors beside Cf, so the operating point is set
* without opening the AC loop.
ldcp outp vgn 1meg
ldcn outn vgp 1meg

* break at the OTA inputs: voltage and current injection, differential
vinjp inp vgp dc 0 ac 0.5
vinjn inn vgn dc 0 ac -0.5
iinjp 0 vgp dc 0 ac 0
iinjn 0 vgn dc 0 ac 0

* Start vbdac near its level. From zero, gmin stepping can fail on the replica subtraction that
* feeds it, and the transient op that ngspice falls back to leaves it unsettled.
.nodeset v(vbdac)=0.9
.option itl1=1000

.control
save v(vgp) v(vgn) i(vinjp) i(vinjn) v(outp) v(outn) v(vcmc1) v(vcmc2) v(o1p) v(o1n)
op
print v(outp) v(outn) v(o1p) v(vcmc1) v(vcmc2)

* voltage injection
ac dec 40 1k 1g
let vx1 = v(vgp)-v(vgn)
let vy1 = vx1 + 1
let i1 = -(i(vinjp)-i(vinjn))

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 1g
let vx2 = v(vgp)-v(vgn)
let i2 = -(i(vinjp)-i(vinjn))

* Solve the break for the load admittance, source impedance and forward gain, then
* form the loop gain with the break loaded as in the closed loop.
let yl = ac1.i1/ac1.vy1
let p = -ac1.vx1/ac1.vy1
let zs = (p+1)/((1-i2)/vx2 + yl)
let h = p - zs*yl
let t = h/(1+zs*yl)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let phase_margin_deg = 180 + phu
let ugf_mhz = fu/1e6
let t0 = tdb[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_1khz_db = $&t0"
.endc
