* lausc folded-cascode OTA

.subckt lausc_ota inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 vbp vbpc vbnc vdda vss

* tail, cascoded
* source: gm/ID 7, L 2u, 0.5 uA/um, 40 uA
xtail tailc vbp vdda vdda sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* Cascode the tail. Without it the input common mode, which follows the outputs through Cf,
* moves the tail current enough to close a positive common-mode loop through o1.
xtailc tail vbpc tailc vdda sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* input pair
* gm/ID 13, L 1u, 20 uA each: gm1 about 260 uS; body on the tail to keep Vsg low at ss
xinp foldp inp tail tail sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xinn foldn inn tail tail sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* folding sinks
* gm/ID 6.5, L 4u, 32 uA: low gm and a large area for noise, Vdsat about 0.26 V
xsinkp foldp vcmc1 vss vss sg13_hv_nmos w=30u l=4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xsinkn foldn vcmc1 vss vss sg13_hv_nmos w=30u l=4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* NMOS cascodes
* gm/ID 15, L 1u, 15 uA: small Vdsat between the fold node and o1
xcasnp o1p vbnc foldp vss sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcasnn o1n vbnc foldn vss sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* PMOS cascode loads
* cascode: gm/ID 10, L 1u, 15 uA
xcaspp o1p vbpc loadp vdda sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcaspn o1n vbpc loadn vdda sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* source: same finger and density as the tail, 15 uA
xloadp loadp vbp vdda vdda sg13_hv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xloadn loadn vbp vdda vdda sg13_hv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* second stage
* NMOS: gm/ID 7, L 1u, 120 uA; 3u fingers match the vref1 replica
xdrvp outp o1p vss vss sg13_hv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xdrvn outn o1n vss vss sg13_hv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
* PMOS source: gm/ID 4, L 1u, 3u fingers match vbp2; the low gm keeps its noise down
xsrcp outp vcmc2 vdda vdda sg13_hv_pmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xsrcn outn vcmc2 vdda vdda sg13_hv_pmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u

* Miller compensation
* Cc 5.5 pF sets the unity-gain frequency near 6 MHz at fast_hot; Rz about 1/gm2
xrzp o1p zp vss rppd w=1u l=3.5u
xrzn o1n zn vss rppd w=1u l=3.5u
xccp zp outp cap_cmim w=60.3u l=60.3u
xccn zn outn cap_cmim w=60.3u l=60.3u
* The OTA is drawn (layout/lausc_core.py, with the CMFB): its wiring and the MIM plates' parasitics
* come from the extracted layout, so this schematic carries no estimated loads.

.ends lausc_ota
