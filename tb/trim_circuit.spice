* lausc trim circuit

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}
iref vdda iref 10u

* blocks
xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda 0 lausc_bias
xcore inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vcmc1 vcmc2 vcm vref1 vbn vbp2 vbp vbpc vbnc
+ c1 c1b c2 c2b vdda 0 lausc_core
xdac foldp foldn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b d6 d6b d7 d7b calb vbdac vbnc vbn vddd 0 lausc_dac

* CMFB frozen in c1
vc1 c1s 0 {vdd}
vc1b c1bs 0 0
vc2 c2s 0 0
vc2b c2bs 0 {vdd}
rc1 c1s c1 1k
rc1b c1bs c1b 1k
rc2 c2s c2 1k
rc2b c2bs c2b 1k

* Give vcmc1 and vcmc2 a bench-side DC path: each 1 MH inductor comes from the level that
* the switched-capacitor CMFB sets in steady state.
ecm1 servo1 0 vol='v(vbn) + 0.5*(v(o1p)+v(o1n)) - v(vref1)'
lcm1 servo1 vcmc1 1meg
ecm2 servo2 0 vol='v(vbp2) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm2 servo2 vcmc2 1meg

* Hold the OTA in unity gain, so vod equals the input-referred offset within 1/A.
rfbp outp inn 1k
rfbn outn inp 1k
cloadp outp 0 2p
cloadn outn 0 2p

* code and cal inputs at vddd levels through 1 kOhm. The code is a swept voltage (vcode), so a DC
* sweep walks through the codes, each step starting from the last solution.
vcode code 0 128
vcal kcal 0 1
.subckt bit code d db vddd weight=1
bhi dh 0 v = (floor((v(code)+0.5)/{weight}) - 2*floor((v(code)+0.5)/(2*{weight})))*v(vddd)
blo dl 0 v = v(vddd) - v(dh)
rd dh d 1k
rdb dl db 1k
.ends bit
xb0 code d0 d0b vddd bit weight=1
xb1 code d1 d1b vddd bit weight=2
xb2 code d2 d2b vddd bit weight=4
xb3 code d3 d3b vddd bit weight=8
xb4 code d4 d4b vddd bit weight=16
xb5 code d5 d5b vddd bit weight=32
xb6 code d6 d6b vddd bit weight=64
xb7 code d7 d7b vddd bit weight=128
xbcal kcal cal calb vddd bit weight=1

* Start vbdac near its level, and the OTA's inputs and outputs at the output common mode. From zero,
* gmin stepping can fail on the replica subtraction that feeds vbdac, or on the extracted core in a
* mismatch sample, and the transient op that ngspice falls back to leaves the loop unsettled.
.nodeset v(vbdac)=0.9 v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
