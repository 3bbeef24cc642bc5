* lausc clock generator

* Logic runs at minimum length with the PMOS 2.4x wider for equal edges.
.subckt lausc_clkgen_inv a y vdda vss wn=0.5u wp=1.2u
Xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xp y a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lausc_clkgen_nand2 a b y vdda vss wn=1u wp=1.2u
Xna y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lausc_clkgen_nor2 a b y vdda vss wn=0.5u wp=2.4u
Xna y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa mid a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b mid vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = not((a or b) and c)
.subckt lausc_clkgen_oai21 a b c y vdda vss wn=1u wp=2.4u wc=1.2u
Xna y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc mid c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa midp a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b midp vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc y c vdda vdda sg13_hv_pmos w={wc} l=0.45u ng=1 as={wc*0.34u} ad={wc*0.34u} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)}
.ends

* y = not((a and b) or c)
.subckt lausc_clkgen_aoi21 a b c y vdda vss wn=1u wp=2.4u wc=0.5u
Xna y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc y c vss vss sg13_hv_nmos w={wc} l=0.45u ng=1 as={wc*0.34u} ad={wc*0.34u} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)}
Xpa midp a vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb midp b vdda vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc y c midp vdda sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lausc_clkgen clk cal p1 p1b p1a p1ab p2 p2b p2a p2ab c1 c1b c2 c2b vdda vss

* Every delay is one narrow long-channel device that charges a MIM unit, squared by one gate. With
* its gate at a rail the device carries 7 uA (PMOS, 0.3/4) or 12 uA (NMOS, 0.3/8) within 10 % at
* every corner, so the ramps are nearly linear and the delays hardly move with the corner. Each delay
* acts on one edge only, and its reset falls in a burst that happens anyway.

* start phase 1 once clk is high and the main phase 2 is off
Xdl1p delay1 clk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdl1h delay1 hold2b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdl1s delay1 hold2b delay1m vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdl1n delay1m clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcdl1 delay1 vss cap_cmim w=6u l=6u
Xstart1 delay1 start1 vdda vss lausc_clkgen_inv wn=1u wp=2.5u

* start phase 2 once clk is low and the main phase 1 is off
Xdl2p delay2m clk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdl2s delay2 hold1 delay2m vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdl2h delay2 hold1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdl2n delay2 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcdl2 delay2 vss cap_cmim w=4.5u l=4.5u
Xstart2b delay2 start2b vdda vss lausc_clkgen_inv wn=1u wp=2.5u

* hold the main phases on for the advance after each clk edge
Xad1s advance1 clk vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xad1r advance1 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcad1 advance1 vss cap_cmim w=4.5u l=4.5u
Xhold1 clk advance1 hold1 vdda vss lausc_clkgen_nor2
Xad2r advance2 clk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xad2s advance2 clk vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcad2 advance2 vss cap_cmim w=5.6u l=5.6u
Xhold2b clk advance2 hold2b vdda vss lausc_clkgen_nand2

* latch cal into stop2 while p1a runs, to stop phase 2 and hold p1a on
Xstart1b start1 start1b vdda vss lausc_clkgen_inv
Xloadn cal start1 stop2in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xloadp cal start1b stop2in vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstop2b stop2in stop2b vdda vss lausc_clkgen_inv
Xstop2 stop2b stop2 vdda vss lausc_clkgen_inv
Xkeepn stop2 start1b stop2in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xkeepp stop2 start1 stop2in vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set stop1 from cal while c2 runs, clear it as soon as cal falls
* stop1b = not((c2 or stop1) and cal), so p1 runs in the first phase 1 after cal falls.
Xstop1b c2 stop1 cal stop1b vdda vss lausc_clkgen_oai21
Xstop1 stop1b stop1 vdda vss lausc_clkgen_inv

* drive phase 1
* The advanced phase follows start1 alone. The main phases follow start1 or hold1, so they turn on
* with p1a and turn off when advance1 crosses.
Xp1ab start1 stop2 p1ab vdda vss lausc_clkgen_nor2 wn=1u wp=5u
Xp1a p1ab p1a vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xp1b start1 hold1 stop1b p1b vdda vss lausc_clkgen_oai21 wn=2u wp=5u wc=2.5u
Xp1 p1b p1 vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xc1b start1 hold1 c1b vdda vss lausc_clkgen_nor2 wn=1u wp=5u
Xc1 c1b c1 vdda vss lausc_clkgen_inv wn=0.6u wp=1.5u

* drive phase 2
Xp2a start2b stop2 p2a vdda vss lausc_clkgen_nor2 wn=1u wp=5u
Xp2ab p2a p2ab vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xp2 start2b hold2b stop2 p2 vdda vss lausc_clkgen_aoi21 wn=2u wp=5u wc=1u
Xp2b p2 p2b vdda vss lausc_clkgen_inv wn=1u wp=2.5u
Xc2 start2b hold2b c2 vdda vss lausc_clkgen_nand2 wn=1.2u wp=1.5u
Xc2b c2 c2b vdda vss lausc_clkgen_inv wn=1u wp=2.5u

* add estimated wire, 20 to 40 um each, until drawn
Cwclk clk vss 6f
Cwcal cal vss 8f
Cwstart1 start1 vss 6f
Cwstart2b start2b vss 6f
Cwhold1 hold1 vss 6f
Cwhold2b hold2b vss 6f
Cwstop1b stop1b vss 6f
Cwstop2 stop2 vss 8f
Cwstop2b stop2b vss 4f
.ends
