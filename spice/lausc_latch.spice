* lausc StrongARM comparator

.subckt lausc_latch inp inn strobe comp vdda vddd vss

* sample on the input pair
* The pair has 48 um2 of gate, so sigma(dVth) = 7 mV um * sqrt(2/48 um2) = 1.43 mV. The kit also
* gives each L a 3 nm sigma, which matters at high overdrive, so the tail is a weak long device
* that keeps the pair near moderate inversion. Measured input-referred shifts: 0.10 mV per nm of dL
* on the pair, 0.075 and 0.11 per mV of dVth on the NMOS and PMOS cross pairs.
Xtail tail strobe vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinp xp inp tail vss sg13_hv_nmos w=16u l=3u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
Xinn xn inn tail vss sg13_hv_nmos w=16u l=3u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* regenerate
Xnp outp outn xp vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Xnn outn outp xn vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Xpp outp outn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpn outn outp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to vdda while strobe is low
Xrop outp strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xron outn strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrxp xp strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrxn xn strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer outn onto vddd
* outn stays high when inp is above inn, so comp follows it through two inverters. The first is
* thick-oxide because its gate sees vdda, and its PMOS stays off while outn is high since the gate
* is above its source. That PMOS has only vddd of gate drive, so it is twice as wide. comp reads
* high during reset and is valid only while strobe is high.
Xmidn mid outn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmidp mid outn vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcompn comp mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcompp comp mid vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load outp alike
* A copy of the thick-oxide inverter matches the gate charge on outn at every level of the swing,
* its Miller charge as the output switches included, and tracks the corner and vddd. A fixed
* capacitor would match at one level alone and leave an offset that moves with the corner.
Xdummyn dummy outp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdummyp dummy outp vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add estimated wire, 30 um on each output and 50 um on strobe, until drawn
Cwoutp outp vss 6f
Cwoutn outn vss 6f
Cwstrobe strobe vss 10f
.ends
