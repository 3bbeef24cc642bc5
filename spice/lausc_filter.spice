* lausc filter core
.include lausc_filter_caps.spice

.subckt lausc_filter inp inn outp outn vcm foldp foldn
+ p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b clear clearb hold holdb
+ vbp vbpc vbnc vbn vbp2 vref1 vdda vss

* OTA and its common-mode feedback, drawn as one core; the CMFB refreshes in p1, which runs during
* calibration too, and its control outputs join the OTA's common-mode gates here
Xcore vgp vgn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vcmc1 vcmc2 vcm vref1 vbn vbp2 vbp vbpc vbnc
+ p1 p1b c2 c2b vdda vss lausc_core

* capacitor array
Xcaps tsp bsp tsn bsn tdp odp tdn odn vgp vgn outp outn vss lausc_filter_caps

* sample the input on the bottom plates in p1
Xs1p inp bsp p1 p1b vdda vss lausc_tgate
Xs1n inn bsn p1 p1b vdda vss lausc_tgate

* join the bottom plates in p2, so only the differential charge moves
Xs2 bsp bsn p2 p2b vdda vss lausc_tgate

* top plates to vcm in p1a, to the opposite virtual ground in p2a
Xs3p tsp vcm p1a p1ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs3n tsn vcm p1a p1ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs4p tsp vgn p2a p2ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs4n tsn vgp p2a p2ab vdda vss lausc_tgate wn=0.5u wp=1.5u

* discharge Cd in p1, place it across its own Cf in p2
Xs5p tdp vcm p1a p1ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs5n tdn vcm p1a p1ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs6p odp vcm p1 p1b vdda vss lausc_tgate
Xs6n odn vcm p1 p1b vdda vss lausc_tgate
Xs7p tdp vgn p2a p2ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs7n tdn vgp p2a p2ab vdda vss lausc_tgate wn=0.5u wp=1.5u
Xs8p odp outp p2 p2b vdda vss lausc_tgate
Xs8n odn outn p2 p2b vdda vss lausc_tgate

* calibration: clear shorts each Cf, hold ties the virtual grounds to vcm
Xclrp vgn outp clear clearb vdda vss lausc_tgate wn=4u wp=20u ngp=2
Xclrn vgp outn clear clearb vdda vss lausc_tgate wn=4u wp=20u ngp=2
Xholdp vgn vcm hold holdb vdda vss lausc_tgate wn=4u wp=20u ngp=2
Xholdn vgp vcm hold holdb vdda vss lausc_tgate wn=4u wp=20u ngp=2

* estimated wire loads, 20 fF per 100 um
Cw_vgp vgp vss 20f
Cw_vgn vgn vss 20f
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_bsp bsp vss 10f
Cw_bsn bsn vss 10f
Cw_inp inp vss 20f
Cw_inn inn vss 20f
.ends lausc_filter
