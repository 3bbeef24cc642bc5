* lausc switched-capacitor common-mode feedback

.subckt lausc_cmfb outp outn o1p o1n vcmc1 vcmc2 vcm vref1 vbn vbp2 c1 c1b c2 c2b vdda vss

* output sense caps, four units a side
xcsop1 vcmc2 outp cap_cmim w=5.7u l=5.7u
xcsop2 vcmc2 outp cap_cmim w=5.7u l=5.7u
xcsop3 vcmc2 outp cap_cmim w=5.7u l=5.7u
xcsop4 vcmc2 outp cap_cmim w=5.7u l=5.7u
xcson1 vcmc2 outn cap_cmim w=5.7u l=5.7u
xcson2 vcmc2 outn cap_cmim w=5.7u l=5.7u
xcson3 vcmc2 outn cap_cmim w=5.7u l=5.7u
xcson4 vcmc2 outn cap_cmim w=5.7u l=5.7u

* Output refresh caps, four units a side. As large as the sense caps, so the output common mode
* settles within about 10 cycles of power-up.
xcrop1 rotp robp cap_cmim w=5.7u l=5.7u
xcrop2 rotp robp cap_cmim w=5.7u l=5.7u
xcrop3 rotp robp cap_cmim w=5.7u l=5.7u
xcrop4 rotp robp cap_cmim w=5.7u l=5.7u
xcron1 rotn robn cap_cmim w=5.7u l=5.7u
xcron2 rotn robn cap_cmim w=5.7u l=5.7u
xcron3 rotn robn cap_cmim w=5.7u l=5.7u
xcron4 rotn robn cap_cmim w=5.7u l=5.7u

* output refresh switches
* The plates on the vcmc2 side sit near vdda, where only PMOS conducts.
xnrobp1 robp c1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprobp1 robp c1b vcm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprotp1 rotp c1b vbp2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrobp2 robp c2 outp vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprobp2 robp c2b outp vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprotp2 rotp c2b vcmc2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrobn1 robn c1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprobn1 robn c1b vcm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprotn1 rotn c1b vbp2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrobn2 robn c2 outn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprobn2 robn c2b outn vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprotn2 rotn c2b vcmc2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* charge-injection dummies on vcmc2, switched against c2
xdumop vcmc2 c2 vcmc2 vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdumon vcmc2 c2 vcmc2 vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first-stage sense caps, two units a side
xcs1p1 vcmc1 o1p cap_cmim w=5.7u l=5.7u
xcs1p2 vcmc1 o1p cap_cmim w=5.7u l=5.7u
xcs1n1 vcmc1 o1n cap_cmim w=5.7u l=5.7u
xcs1n2 vcmc1 o1n cap_cmim w=5.7u l=5.7u

* first-stage refresh caps, two units a side
xcr1p1 r1tp r1bp cap_cmim w=5.7u l=5.7u
xcr1p2 r1tp r1bp cap_cmim w=5.7u l=5.7u
xcr1n1 r1tn r1bn cap_cmim w=5.7u l=5.7u
xcr1n2 r1tn r1bn cap_cmim w=5.7u l=5.7u

* first-stage refresh switches, NMOS alone below 1 V
xnr1bp1 r1bp c1 vref1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1tp1 r1tp c1 vbn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1bp2 r1bp c2 o1p vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1tp2 r1tp c2 vcmc1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1bn1 r1bn c1 vref1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1tn1 r1tn c1 vbn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1bn2 r1bn c2 o1n vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1tn2 r1tn c2 vcmc1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Dummies on vcmc1 take back the channel charge of the c2 switches. They are nearly full size because
* the refresh plates float when c2 opens, so most of that charge lands on vcmc1.
xdum1p vcmc1 c2b vcmc1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdum1n vcmc1 c2b vcmc1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The CMFB is drawn (layout/lausc_core.py, with the OTA): its wiring and the MIM plates' parasitics
* come from the extracted layout, so this schematic carries no estimated loads.

.ends lausc_cmfb
