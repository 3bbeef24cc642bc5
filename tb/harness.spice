* lausc whole-circuit harness
.include ../spice/lausc_top.spice
.include $ROOT/build/cosim/lausc_cal_cosim.inc

* supplies, reference current and the next stage; a deck may ramp vdda from vdda_start
.param vdda_start={vdd} tramp=1n
Vdda vdda 0 pwl(0 {vdda_start} {tramp} {vdd})
Vddd vddd 0 {vdd_core}
Vss vss 0 0
* The 10 uA reference comes from a PMOS mirror on a copy of vdda, as the chip's own reference would.
* An ideal source has no compliance, and the solver then drove iref anywhere at the clock edges.
Vddref vddref 0 pwl(0 {vdda_start} {tramp} {vdd})
Isink mref vss 10u
Xmref mref mref vddref vddref sg13_hv_pmos w=20u l=4u ng=2 as=3.8p ad=3.8p ps=22u pd=22u
Xmout irefm mref vddref vddref sg13_hv_pmos w=20u l=4u ng=2 as=3.8p ad=3.8p ps=22u pd=22u
Vimeas irefm iref 0
Cloadp outp vss 2p
Cloadn outn vss 2p

* clock and reset from 100 ohm drivers with 1 ns edges; rising clock edges at 0.5 us + k us
Vclk clks vss pulse(0 {vdd_core} 0.5u 1n 1n 499n 1u)
Rclk clks clk 100
Vrst rsts vss pwl(0 0 {trel} 0 {trel + 1n} {vdd_core})
Rrst rsts rst_n 100

* input through 1 kohm per side; sp and sn come from the bench
Rinp sp inp 1k
Rinn sn inn 1k

Xdut inp inn outp outn clk rst_n iref ready vdda vddd vss lausc_top
