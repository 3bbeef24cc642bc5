* lausc bias and common-mode reference

.subckt lausc_bias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda vss

* reference diode stack, 10 uA
* gm/ID 8, L 2u, 4u fingers; the upper diode biases the mirror cascodes
xref nref nref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefc iref iref nref vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* NMOS mirror, 10 uA to the vbp replica
xmvbp a1 nref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmvbpc vbp iref a1 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* NMOS mirror, 5 uA to the vbpc diode
xmcas a2 nref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcasc vbpc iref a2 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS mirror, 10 uA to the vbp2 diode
xmsrc a3 nref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsrcc vbp2 iref a3 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PMOS wide-swing replica of the current sources
* source at 0.5 uA/um like the tail, cascode like the load cascodes
xpsrc b1 vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpcas vbp vbpc b1 vdda sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS cascode bias
* gm/ID 2.5, L 2u: the overdrive sets about 0.45 V across the current sources
xpcasb vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second-stage PMOS replica
* one 3u finger of the 12-finger source, 10 uA, widened 7 % for the lower Vsd of a diode
xpsrc2 vbp2 vbp2 vdda vdda sg13_hv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* PMOS mirror, 5 uA to the vbnc diode
xpnc c1 vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpncc vbnc vbpc c1 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* gm/ID 6, L 7.5u: the overdrive puts the fold nodes about 0.42 V above vss
xncasb vbnc vbnc vss vss sg13_hv_nmos w=2u l=7.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS mirror, 10 uA to the sink replica
xpsn c2 vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpsnc vbn vbpc c2 vdda sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* sink replica with its cascode, gate taken above the cascode
* 1.047 uA/um sets the sinks to 31.4 uA, the 35 uA of a fold node less the DAC's share and its bleed.
xnsr c4 vbn vss vss sg13_hv_nmos w=9.55u l=4u ng=1 as=3.247p ad=3.247p ps=19.78u pd=19.78u
xnsrc vbn vbnc c4 vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS mirror, 10 uA to the vref1 replica
xpref c5 vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xprefc vref1 vbpc c5 vdda sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* one 3u finger of the 12-finger second-stage NMOS, widened 15 % for the lower Vds of a diode
xnref1 vref1 vref1 vss vss sg13_hv_nmos w=3.45u l=1u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u

* gm1 replica for the DAC unit current
* A copy of the input pair at its density, with the body on the tail and the gates 30 mV apart. The
* current difference is gm1 times 30 mV, so the DAC step 2 Iu/gm1 is a ratio of matched parts and an
* rppd drop, and holds over temperature.
xprt c6 vbp vdda vdda sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xprtc rtail vbpc c6 vdda sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xrepa vbdac ga rtail rtail sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xrepb nb gb rtail rtail sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* gate offset, 2.5 uA through 12 kOhm
xpdv c7 vbp vdda vdda sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpdvc gb vbpc c7 vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrdv gb ga vss rppd w=1u l=44u
xnga ga ga vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* subtract: the unit diode takes the difference
* 336 units carry 7.8 uA, so that vbdac settles within 1 % of its current some 10 us after power-up
* against the 340 units of gate it drives.
xnb nb nb vss vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnbc vbdac nb vss vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xndac vbdac vbdac vss vss sg13_hv_nmos w=168u l=64u ng=336 as=32.07p ad=31.92p ps=297.3u pd=295.7u

* vcm divider, about 10 uA
xrtop1 vdda r1 vss rppd w=0.5u l=158u
xrtop2 r1 vcm vss rppd w=0.5u l=158u
xrbot1 vcm r2 vss rppd w=0.5u l=158u
xrbot2 r2 vss vss rppd w=0.5u l=158u
xcvcm vcm vss cap_cmim w=36.5u l=36.5u

* estimated wiring, 20 fF per 100 um
cwvbp vbp vss 40f
cwvbpc vbpc vss 40f
cwvbnc vbnc vss 40f
cwvbn vbn vss 40f
cwvbp2 vbp2 vss 40f
cwvref1 vref1 vss 40f
cwvcm vcm vss 40f
cwvbdac vbdac vss 40f

.ends lausc_bias
