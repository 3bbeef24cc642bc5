lausc drawn core: hold-phase loop

* bias and DAC from their schematics, as bench parts beside the drawn core
.include ../spice/lausc_bias.spice
.include ../spice/lausc_dac.spice

.include hold_loop.spice

* six units with their bottom plates, for Cs and Cd
.subckt cunits6 top bottom vss
xc1 top bottom cap_cmim w=5.7u l=5.7u
xc2 top bottom cap_cmim w=5.7u l=5.7u
xc3 top bottom cap_cmim w=5.7u l=5.7u
xc4 top bottom cap_cmim w=5.7u l=5.7u
xc5 top bottom cap_cmim w=5.7u l=5.7u
xc6 top bottom cap_cmim w=5.7u l=5.7u
cbottom bottom vss 30f
.ends cunits6

* Cd, 6 units a side, across Cf in the hold phase
xcdp1 vgn outp 0 cunits6
xcdn1 vgp outn 0 cunits6

* Cs, 6 units a side, from each virtual ground to the joined bottom plates, which float at DC
xcsp1 vgp bs 0 cunits6
xcsn1 vgn bs 0 cunits6
rbs bs vcm 1g

.end
