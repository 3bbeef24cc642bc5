* lausc core

.include lausc_ota.spice
.include lausc_cmfb.spice

* The CMFB's control outputs (cmfb1, cmfb2) and the OTA's common-mode gates (vcmc1, vcmc2) are
* separate pins that the level above joins, so a bench can open either common-mode loop there.
.subckt lausc_core inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 cmfb1 cmfb2
+ vcm vref1 vbn vbp2 vbp vbpc vbnc c1 c1b c2 c2b vdda vss
xota inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vbp vbpc vbnc vdda vss lausc_ota
xcmfb outp outn o1p o1n cmfb1 cmfb2 vcm vref1 vbn vbp2 c1 c1b c2 c2b vdda vss lausc_cmfb
.ends lausc_core
