* lausc whole-circuit harness
.include ../spice/lausc_top.spice
.include $ROOT/build/cosim/lausc_cal_cosim.inc

* supplies, reference current and the next stage; a deck may ramp vdda from vdda_start
.param vdda_start={vdd} tramp=1n
Vdda vdda 0 pwl(0 {vdda_start} {tramp} {vdd})
Vddd vddd 0 {vdd_core}
Vss vss 0 0
* The 10 uA reference comes from a PMOS mirror on a copy of vdda, as the chip's own reference would.
* An ideal source has no compliance, and the solver then drove iref anywhere at the clock edges. The
* sink gives way below about 0.3 V: a plain current source drove mref to -1 V while vdda ramped up in
* the startup bench, and that run stopped at 3.16 us as mref came back through 0 V.
Vddref vddref 0 pwl(0 {vdda_start} {tramp} {vdd})
Bsink mref vss i=10u*tanh(v(mref,vss)/0.1)
Xmref mref mref vddref vddref sg13_hv_pmos w=20u l=4u ng=2 as=3.8p ad=3.8p ps=22u pd=22u
Xmout irefm mref vddref vddref sg13_hv_pmos w=20u l=4u ng=2 as=3.8p ad=3.8p ps=22u pd=22u
Vimeas irefm iref 0
Cloadp outp vss 2p
Cloadn outn vss 2p

* clock and reset from 100 ohm drivers with 1 ns edges; rising clock edges at 0.5 us + k us
* The clock lists every edge in a PWL (tools/clock_pwl.py, 520 cycles). In 17 of the first 90 periods
* a pulse source posted no breakpoint at the end of its rise, so ngspice took the whole rise in one
* step of up to 5 ns, and two calibration runs stopped there.
.include $ROOT/tb/clock.spice
Rclk clks clk 100
Vrst rsts vss pwl(0 0 {trel} 0 {trel + 1n} {vdd_core})
Rrst rsts rst_n 100

* input through 1 kohm per side; sp and sn come from the bench
Rinp sp inp 1k
Rinn sn inn 1k

* Step pacing, a numerical aid joined to nothing else. The kit's PSP103 has no Newton limiting in
* ngspice, and a step of about 2 ns across a ramp crossing of the clock generator, 9 to 23 ns after a
* clk edge, can run away to NaN, after which every retry fails (doc/design_notes.rst). A 20 ns sine
* on this isolated capacitor, on in the 30 ns after each clk edge and in the first 2 us of power-up,
* makes the truncation-error control keep the step under about 1 ns exactly there.
Bpace pace 0 v = sin(2*pi*time/20n) * ((time < 2u) || (time - 500n*floor(time/500n) < 30n) ? 1 : 0)
Cpace pace 0 10p

Xdut inp inn outp outn clk rst_n iref ready vdda vddd vss lausc_top
