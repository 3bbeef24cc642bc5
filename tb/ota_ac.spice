lausc OTA open-loop gain

* supplies, one source a block for the current report
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
iref vddb iref 10u

* blocks
xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vddb 0 lausc_bias
xcore inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vcmc1 vcmc2 vcm vref1 vbn vbp2 vbp vbpc vbnc
+ c1 c1b c2 c2b vddo 0 lausc_core

* CMFB frozen in c1, so only the sense caps reach vcmc1 and vcmc2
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

* differential input at vcm through 1 kOhm a side
vid vid 0 dc 0 ac 1
einp dinp vcm vid 0 0.5
einn dinn vcm vid 0 -0.5
rinp dinp inp 1k
rinn dinn inn 1k

* next stage and Cf bottom plate
cloadp outp 0 2.5p
cloadn outn 0 2.5p

.control
save v(outp) v(outn) v(o1p) v(foldp) v(vcmc1) v(vcmc2) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbp2) v(vref1) v(vcm) v(vbdac) i(vddo) i(vddb) i(vdda)
op

* operating point
let iota = -i(vddo)*1e6
let ibias = -i(vddb)*1e6
let iother = -i(vdda)*1e6
echo "op supply: core (OTA and CMFB) $&iota uA, bias with iref and vcm divider $&ibias uA, other $&iother uA"
let dvc2 = v(vcmc2)-v(vbp2)
let dvc1 = v(vcmc1)-v(vbn)
let ocm = v(outp)-v(vcm)
echo "op levels: vcmc2-vbp2 $&dvc2 V, vcmc1-vbn $&dvc1 V, out-vcm $&ocm V"
echo "op nodes: outp $&v(outp), o1p $&v(o1p), foldp $&v(foldp), vcmc1 $&v(vcmc1), vcmc2 $&v(vcmc2)"
echo "op bias: vbp $&v(vbp), vbpc $&v(vbpc), vbnc $&v(vbnc), vbn $&v(vbn), vbp2 $&v(vbp2), vref1 $&v(vref1), vcm $&v(vcm), vbdac $&v(vbdac)"

* open-loop response
ac dec 20 0.1 1g
let vod = v(outp)-v(outn)
let gain = db(vod)
let dc_gain_db = gain[0]
meas ac ugf when gain=0
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"

* gain with each output 0.75 V off centre
dc vid -60u 60u 0.02u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
meas dc vhi when vod=1.5
meas dc vlo when vod=-1.5
meas dc ghi find slope at=vhi
meas dc glo find slope at=vlo
let swing_gain_db = db(min(ghi, glo))
echo "swing_gain_db = $&swing_gain_db"
.endc

.end
