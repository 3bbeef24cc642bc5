* lausc clock generator

* clk high is phase 1, low is phase 2. At each clk rise p2a turns off, p2 and c2 one advance later
* (d1), and p1a and p1 one non-overlap after that (d2). At each clk fall p1a turns off, p1 one advance
* later, and p2a, p2 and c2 one non-overlap after that. So the gates switch in three bursts an edge:
* at clk, at d1 and at d2. cal stops p2 and p2a only; p1, p1a and c2 always run (the CMFB's c1
* switches hang on p1). Each output drives its complement through one inverter.

* Logic runs at minimum length with the PMOS 2.5x wider for equal edges.
.subckt lausc_clkgen_inv a y vdda vss wn=0.5u wp=1.25u
Xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xp y a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = not(a and b); b is the device at the output
.subckt lausc_clkgen_nand2 a b y vdda vss wn=1u wp=1.25u
Xnb y b mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna mid a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = not(a or b); a is the device at the output
.subckt lausc_clkgen_nor2 a b y vdda vss wn=0.5u wp=2.5u
Xna y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpb mid b vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa y a mid vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = not(a or b or c); a is the device at the output, c the one at vdda
.subckt lausc_clkgen_nor3 a b c y vdda vss wn=0.5u wp=3.75u
Xna y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc y c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpc midc c vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb mid b midc vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa y a mid vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* Symmetric delay: an inverter of narrow long-channel devices charges or discharges a MIM unit, and
* one inverter squares the ramp. The input is a logic node with fast edges, so while the ramp runs the
* conducting device has its gate at a rail and carries a nearly constant current (NMOS 0.3/8 and PMOS
* 0.3/2.4, about equal, so both edges are delayed alike). Each cell delays its edge by about 10 ns,
* so p1 and p2 turn on some 24 ns after the clk edge at tt, slow_cold and fast_hot; a 3.0 V supply when
* hot lengthens it most. No device is stacked.
.subckt lausc_clkgen_delay a y vdda vss
Xsn ramp a vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsp ramp a vdda vdda sg13_hv_pmos w=0.3u l=2.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc ramp vss cap_cmim w=5.7u l=5.7u
Xsq ramp y vdda vss lausc_clkgen_inv wn=1.5u wp=3.75u
.ends

.subckt lausc_clkgen clk cal p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b vdda vss

* d1 is clk delayed by one advance, d2 is d1 delayed by one non-overlap
Xdl1 clk d1 vdda vss lausc_clkgen_delay
Xdl2 d1 d2 vdda vss lausc_clkgen_delay

* calx follows cal up at once and down some 15 ns later. cal falls just after a rising clk edge, while
* d1 is still low, and without the delay p2 would come back on for the rest of its tail. A rise of cal
* in mid phase 2 (reset) cuts p2 short, which does no harm.
Xcaln calxb cal vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcalp calxb cal vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcalc calxb vss cap_cmim w=4.5u l=4.5u
Xcalx calxb calx vdda vss lausc_clkgen_inv

* phase 1: p1a = clk and d2, p1 = d1 and d2
Xp1ab clk d2 p1ab vdda vss lausc_clkgen_nand2 wn=2u wp=2.5u
Xp1a p1ab p1a vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xp1b d1 d2 p1b vdda vss lausc_clkgen_nand2 wn=3u wp=4u
Xp1 p1b p1 vdda vss lausc_clkgen_inv wn=1.5u wp=3.75u

* phase 2: c2 = not d1 and not d2, p2 = c2 and not calx, p2a = p2 and not clk. In the NOR3, calx is
* the device at the output, so that d1 and d2 see the same gate load whether cal is high or low (one
* cycle's load on d1 otherwise moved p1 by 0.3 ns).
Xc2 d1 d2 c2 vdda vss lausc_clkgen_nor2 wn=0.5u wp=2.5u
Xc2b c2 c2b vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xp2 calx d1 d2 p2 vdda vss lausc_clkgen_nor3 wn=1u wp=7.5u
Xp2b p2 p2b vdda vss lausc_clkgen_inv wn=2u wp=5u
Xp2a clk p2b p2a vdda vss lausc_clkgen_nor2 wn=1u wp=5u
Xp2ab p2a p2ab vdda vss lausc_clkgen_inv wn=1u wp=2.5u

* add estimated wire, 20 to 40 um each, until drawn
Cwclk clk vss 6f
Cwcal cal vss 8f
Cwcalx calx vss 4f
Cwd1 d1 vss 8f
Cwd2 d2 vss 8f
.ends
