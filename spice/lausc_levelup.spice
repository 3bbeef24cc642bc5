* lausc level shifters, vddd to vdda

* Unbuffered shifter: out follows in, outb is its complement. The logic drives both polarities, so
* it needs no core inverter. Its outputs serve light loads alone (code bits, cal, strobe).
.subckt lausc_levelup_bare in inb out outb vdda vss

* pull-downs see only vddd on the gate (0.36 V over Vth at ss, -40 C), so they are wide and the
* cross-coupled loads are long and narrow to let them win
Xpdx outb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpdy out inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpux outb out vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpuy out outb vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* Both outputs buffered, for the calibration switches
.subckt lausc_levelup in inb out outb vdda vss

* shift
Xshift in inb y x vdda vss lausc_levelup_bare

* buffer both outputs
Xoutn out x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutp out x vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoutbn outb y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutbp outb y vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* The clock pin has one polarity, so this one makes the complement on vddd. Only the true output
* is used, so only it is buffered.
.subckt lausc_levelup_clk in out vddd vdda vss

* invert the input on the core supply
Xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shift
Xshift in inb y x vdda vss lausc_levelup_bare

* buffer
Xoutn out x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutp out x vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
