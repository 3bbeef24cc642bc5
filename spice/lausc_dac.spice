* lausc signed offset trim DAC

.subckt lausc_dac foldp foldn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b d6 d6b d7 d7b calb vbdac vbnc vbn vddd vss

* binary-weighted sinks of 0.5u x 64u units, about 23 nA each
* Every bit is built from unit fingers, so bit k has the mismatch of 2^k units. The unit has 1.6 times
* the area of a 0.4u x 50u one at the same density, so that the MSB transition keeps its 3-sigma DNL
* under 0.5 LSB.
xunit0 tail0 vbdac vss vss sg13_hv_nmos w=0.5u l=64u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit1 tail1 vbdac vss vss sg13_hv_nmos w=1u l=64u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xunit2 tail2 vbdac vss vss sg13_hv_nmos w=2u l=64u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xunit3 tail3 vbdac vss vss sg13_hv_nmos w=4u l=64u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xunit4 tail4 vbdac vss vss sg13_hv_nmos w=8u l=64u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xunit5 tail5 vbdac vss vss sg13_hv_nmos w=16u l=64u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xunit6 tail6 vbdac vss vss sg13_hv_nmos w=32u l=64u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u
xunit7 tail7 vbdac vss vss sg13_hv_nmos w=64u l=64u ng=128 as=12.31p ad=12.16p ps=114.2u pd=112.6u

* steering on core devices, gates at vddd
* A high bit sinks from foldp, which raises outp, so a higher code moves the output up by 2 Iu/gm1.
xsteerp0 sinkp d0 tail0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern0 sinkn d0b tail0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp1 sinkp d1 tail1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern1 sinkn d1b tail1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp2 sinkp d2 tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern2 sinkn d2b tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp3 sinkp d3 tail3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern3 sinkn d3b tail3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp4 sinkp d4 tail4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern4 sinkn d4b tail4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp5 sinkp d5 tail5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteern5 sinkn d5b tail5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteerp6 sinkp d6 tail6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteern6 sinkn d6b tail6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteerp7 sinkp d7 tail7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteern7 sinkn d7b tail7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 3.3 V cascodes to the fold nodes, each with a bleed
* The bleed keeps its cascode conducting, so sinkp and sinkn sit at vbnc less one Vgs, about 0.5 V,
* even while the fold nodes are high at power-up. It also takes the charge that the units' channels
* push through the steering switches as vbdac rises, which would otherwise lift the tails past the
* core devices' rating. About 0.36 uA a side, from the sink bias, which settles before vbdac.
xcasp foldp vbnc sinkp vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcasn foldn vbnc sinkn vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbleedp sinkp vbn vss vss sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleedn sinkn vbn vss vss sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rounding unit into sinkn while cal is high
* Its gate is switched rather than its drain, so that no node of it floats when it is off.
xunitcal sinkn gatecal vss vss sg13_hv_nmos w=0.5u l=64u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpasscal gatecal calb vbdac vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffcal gatecal calb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wiring, 20 fF per 100 um
cwfoldp foldp vss 30f
cwfoldn foldn vss 30f
cwsinkp sinkp vss 30f
cwsinkn sinkn vss 30f
cwvbdac vbdac vss 30f

.ends lausc_dac
