lausc output noise estimate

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
* without opening the AC loop. Inductors are noiseless.
ldcp outp vgn 1meg
ldcn outn vgp 1meg
rinp vgp inp 1m
rinn vgn inn 1m

* feedback factor probe: AC currents into the outputs, used by the .ac run only
ibetap 0 outp dc 0 ac 0.5
ibetan 0 outn dc 0 ac -0.5

* one capacitor unit, to read its value at this corner
xunit unit 0 cap_cmim w=5.7u l=5.7u
vunit unit 0 dc 0 ac 1

* circuit temperature in volts
btemp temp 0 v=temper
rtemp temp 0 1meg

* Start vbdac near its level. From zero, gmin stepping can fail on the replica subtraction that
* feeds it, and the transient op that ngspice falls back to leaves it unsettled.
.nodeset v(vbdac)=0.9
.option itl1=1000

.control
op
let tc = v(temp)

* capacitor unit at 100 kHz
ac lin 1 100k 100k
let cunit = mag(i(vunit))/(2*pi*100e3)
* Cf and the virtual-ground capacitance keep their charge, so vg/vout is beta.
let beta = mag((v(vgn)-v(vgp))/(v(outp)-v(outn)))

* OTA noise in the hold-phase loop
noise v(outp,outn) vunit dec 50 1 1g
setplot noise1

* Referring the OTA noise to the filter output:
* 1. The virtual-ground voltage is beta times the output noise of the hold-phase loop, because
*    Cf and the virtual-ground capacitance keep their charge.
* 2. The integrator freezes that voltage at the end of each p2, and the damped integrator
*    passes the sampled sequence vn[n] as
*    (Cf+Cd) Vo[n] - Cf Vo[n-1] = (Cs+Cd+Cf) vn[n] - Cf vn[n-1],
*    a gain of 2 at DC (like the offset) and close to 1 above the corner.
* 3. Every frequency is weighted by that transfer at its alias, so flicker noise counts twice
*    and wideband noise folds in with its full power. No band limit is applied above the
*    OTA's own roll-off.
let fclk = 1e6
let cf = 100*ac1.cunit
let cs = 6*ac1.cunit
let cd = 6*ac1.cunit
let beta = ac1.beta
let ha = cs + cd + cf
let hb = cf
let hc = cf + cd
let hd = cf
let wgrid = vector(2000)*pi/1999
let hmean = mean(((ha - hb*cos(wgrid))^2 + (hb*sin(wgrid))^2)/((hc - hd*cos(wgrid))^2 + (hd*sin(wgrid))^2))
let w = 2*pi*frequency/fclk
let hf = ((ha - hb*cos(w))^2 + (hb*sin(w))^2)/((hc - hd*cos(w))^2 + (hd*sin(w))^2)
let below = frequency lt fclk/2
let weight = beta^2*(hf*below + hmean*(1 - below))
let psd = weight*onoise_spectrum^2
let npts = length(psd)
let area = (frequency[1,npts-1] - frequency[0,npts-2])*0.5*(psd[1,npts-1] + psd[0,npts-2])
let ota_uv = sqrt(mean(area)*(npts-1))*1e6

* kT/C: 2 kT (Cs+Cd) / ((Cf+Cd)^2 (1-p^2)) a side with p = Cf/(Cf+Cd), times sqrt(2) for
* the difference. ngspice devices are silent in a transient, so the total is an estimate.
let kt = 1.380649e-23*(op1.tc + 273.15)
let pole = cf/(cf+cd)
let ktc_side = sqrt(2*kt*(cs+cd)/((cf+cd)^2*(1-pole^2)))
let ktc_uv = sqrt(2)*ktc_side*1e6
let output_noise_uv = sqrt(ota_uv^2 + ktc_uv^2)

setplot noise2
let loop_uv = onoise_total*1e6
setplot noise1
let density_1k = onoise_spectrum[150]*1e9
let density_100k = onoise_spectrum[250]*1e9
let cunit_ff = ac1.cunit*1e15
let weight_dc = weight[0]
echo "op capacitor unit $&cunit_ff fF, beta $&beta, weight at DC $&weight_dc"
echo "output_noise_uv = $&output_noise_uv"
echo "ota_noise_uv = $&ota_uv"
echo "ktc_noise_uv = $&ktc_uv"
echo "hold_loop_noise_uv = $&noise2.loop_uv"
echo "hold_loop_density_1khz_nv = $&density_1k"
echo "hold_loop_density_100khz_nv = $&density_100k"
.endc

.end
