Design notes
============

Each entry is a failure met while building lausc, with its cause and the fix. Figures name the bench and
corner that gave them.

Amplifier and common-mode feedback
----------------------------------

Operating point failed at slow_cold with the CMFB frozen in c2
   Gmin and source stepping failed and the transient fallback landed on a 2.8 mA state. The AC benches
   now freeze the CMFB switches in c1 for ``.op`` and ``.ac``.

40 mV output common-mode ripple between phases
   Charge from the c2 switches on ``vcmc1`` moved the first-stage outputs, and the second stage
   amplified it. The CMFB switches are now NMOS-only below 1 V and PMOS-only on the ``vcmc2`` side, with
   half-size dummies on each sense node and two first-stage sense units. The ripple is 2 mV or less.

Slow common-mode start-up
   With one refresh unit a side, the output common mode was still 59 mV off 20 us after a 10 us supply
   ramp, because the network converges by Cr/(Cr + Cs + Cgate) a cycle. The output network now has four
   sense and four refresh units a side, the first-stage network two and two; the error is about 2 mV.

Positive common-mode loop through the tail
   With an uncascoded tail, the loop broken at ``vcmc1`` showed a right-half-plane pole: the input common
   mode follows the outputs through Cf and moves the tail current. The tail is now cascoded on ``vbpc``.

Output noise over the limit at fast_hot (154 uV)
   The output stage and the nulling resistor dominated. The second-stage PMOS source moved from gm/ID 8
   to 4, Rz from 1.6 to 1.0 kOhm, Cc from 4 to 5.5 pF, and the sinks to gm/ID 6.5 at L = 4 um.
   The ``noise`` bench now gives 140 uV at fast_hot.

Output common-mode error of 14 mV from the replicas
   The ``vbp2`` and ``vref1`` replicas did not match the current density of the devices they bias. They
   were widened; the error is about 2 mV.

Injected DAC current moves the output the other way
   In a folded cascode with a PMOS input pair, current pushed into the fold node of the ``inp`` device
   lowers ``outp``. The DAC therefore sinks current: bit k = 1 sinks 2^k units from ``foldp``, which
   raises ``outp``, and the rounding unit sinks from ``foldn`` during calibration.

False 0.287 mV trim step at fast_hot
   One operating point per code converged loosely at reltol 1e-4. The ``trim`` bench now sweeps a code
   voltage in one DC sweep at reltol 1e-6.

DAC bias settled in 35 us
   The 20 pF of DAC gate area charged slowly from a 16-unit diode. A 128-unit diode at 3 uA settles
   ``vbdac`` about 2 us after a 10 us supply ramp.

Calibration logic and co-simulation
-----------------------------------

Verilator starts every flop at zero
   With ``rst_n`` low from time zero there is no edge, so the outputs read zero until the first clock.
   Every flop now resets to zero: ``cal`` and ``clear`` are stored inverted, and the search runs on the
   signed trim with ``code = trim ^ 0x80``.

vlnggen reports success when Verilator or the compiler failed, and names its library after the first
``.v`` file
   ``tools/build_cosim.sh`` links the wrapper under a ``.v`` name and checks that the library exists and
   exports ``Cosim_setup``.

A failed d_cosim library load does not stop ngspice
   The smoke deck measures ``ready`` and prints the final code only when ``ready`` is high.

ngspice expands environment variables in ``.include`` paths but not in ``.model`` strings
   The build writes ``build/cosim/lausc_cal_cosim.inc`` with the library's absolute path, and the decks
   include it through ``$ROOT``.

A wrdata record cut inside a number still parses
   The reader rejects a file whose last line has no line end.

Whole circuit
-------------

No operating point for the whole circuit
   The virtual grounds and the CMFB control nodes are joined to the rest only through capacitors and
   open switches, and the logic's bridges read zero at the operating point, so the OTA floats open loop
   and gmin and source stepping fail. Every whole-circuit bench starts with ``uic`` from power-up, with
   reset held for the first 10 us, which is also the start-up that the chip sees.

Whole-circuit simulation far over its CPU budget
   The first whole-circuit run took 22.6 CPU seconds a cycle against the plan's 0.25. ngspice sets
   ``trtol`` to 1 when XSPICE devices are present; ``xtrtol=7`` restores the default and halves the
   timepoints (13 s a cycle). About 80 % of the time is model evaluation of some 460 transistors, with
   five Newton iterations a timepoint, and most timepoints sit in the 50 ns after each clock edge.
   The twin filter that measured the offset before trim was dropped: that figure is now read in the
   reset phase, where the OTA sits in unity gain at code 128, and doubled, as the damping doubles an OTA
   offset at the output.

Corner read as 8.19 kHz from a correct step response
   The first whole-circuit step at tt (a 250-cycle run outside signoff, 2,958 CPU s) gave a pole of
   exactly 0.9434 a cycle, yet the fit read a time constant of 19.4 cycles. The step lands in p2 and is
   sampled at the end of the next p1, so the sample taken half a cycle after the step still holds the old
   value; dated from the step source, that sample entered the fit as a cycle without the input. The
   bench now dates the step at the sampling instant (101.0 us), and the same record gives 17.162 cycles,
   9.274 kHz and a DC gain of 1.0000.

Timestep collapse at clock edges in the calibration runs
   With the faster clock generator, 9 of the first 16 calibration runs stopped with 'timestep too small'
   at a rising clock edge, each naming the ``iref`` node, between 3.5 and 35.5 us. A 1 pF capacitor on
   ``iref`` only moved the failure. ``rshunt=1e12`` (1 TOhm from every node to ground) let the failing
   runs pass the point where they stopped (seeds 1 and 9 to 8 us, typical to 40 us), but in the next
   sign-off 15 of 20 runs stopped at other edges. ``vntol=1e-5`` passed a run that failed at the first
   edge, yet two of five others still stopped. That clock generator was set aside, the first one (which
   ran a whole 250-cycle step at tt without a stop) was put back with the original solver options, and
   the calibration and THD rows wait for a clock generator that is both cheap and robust to simulate.
   ``doc/simulation_cost.rst`` has the figures.

CI failed on an OPEN verdict
   ``.ci/run`` compared the whole last line of ``signoff run`` with 'SIGNOFF OPEN', but that line goes on
   with the project name and the checks, so the run of commit bb4166b failed CI although its verdict
   was OPEN. The verdict is now matched as a prefix.

A clock generator with RC delays on falling edges only (set aside on branch ``clkgen-rc-delay``)
   With the long-channel delay chains, each clock edge moves some 20 gates in five separate bursts; a
   profiling deck (the calibration deck cut to 12.6 us at tt, run by ngspice outside signoff) took about
   690 accepted timepoints a cycle, 9 CPU s a cycle. A second design made each delay one inverter whose
   pull-up charges a 12 um MIM square through 240 squares of rppd, then a squaring inverter. The delay
   acts on falling edges only, so the main and feedback phases rise with the advanced ones and the
   phases move in three bursts an edge: about 477 timepoints a cycle in the same deck. Its clkgen bench
   gave a gap of 9.7, 11.3 and 8.4 ns and an advance of 10.3, 12.0 and 8.8 ns at tt, slow_cold and
   fast_hot (signoff sim, 2026-12-24), and no glitch.

   With reltol 1e-3, or with reltol 1e-4 and xtrtol 20 to 50 at the usual 50 ns step limit, short
   whole-circuit runs with it (8 us, outside signoff) stopped with 'timestep too small' in quiet stretches
   0.79 to 1.8 us after power-up; the one examined (tt) followed a step that had grown to 30 ns, while the output common mode
   was still at 0.17 V and the supply drew 2.7 mA. A 20 ns step limit with xtrtol 50 passed 8 us at tt,
   fast_hot and a ramped slow_cold at about 247 timepoints a cycle, but the step bench (signoff sim at tt
   and slow_cold) then stopped at 8.02 us at tt and 28.5 us at slow_cold, and the startup bench at 6.5 us
   at slow_cold. Hysteresis on the logic's input bridges moved none of the failures. A second
   ``.options`` line in a deck does not replace the value from ``[spice]``; ``option`` in the control
   section does. Both RC clock generators failed often after power-up, while the MOS-only one has failed
   only at the first clock edge at slow_cold, so the rppd model (an r3_cmc device with a thermal node) is
   the next suspect, not yet tested; the MOS-only clock generator stays in place.

Calibration runs stopped at the start of rising clock edges
   With the reference fed through the PMOS mirror, the calibration deck cut to 90 us (run by ngspice
   outside signoff, tt, seeds 1 to 9) stopped with 'timestep too small' in sample 5 at 31.5 us, the
   strobe edge of the bit 6 trial, and in sample 8 at 44.5 us, an open-loop cycle of the bit 4 trial.
   Both stops fall at the very start of a rising clock edge. The pulse source of the old harness posted
   no breakpoint at the end of its rise in 17 of the first 90 periods (31, 34, 36, 39, 41, 44 and on up
   to 87). These are the same periods in every sample, and a deck of the source and one RC load shows
   them too. At those edges the first step after the rise starts was a tenth of the step before, up to 5
   ns, and it covered the whole 1 ns rise. Newton has to move the clock level shifter and the clock
   generator through the edge in that one step. In sample 5 that step ended with NaN node voltages, and
   the retries, down to a step of 6e-20 s, reported NaN as well. The outcome depends on the sample's
   exact state, because a change of 1e-5 in the reference current 50 ns before that edge let sample 5
   pass. The stops at 41.5 us and 82.5 us recorded earlier for sample 3 also fall on such edges.

   The harness now takes its clock from a PWL that lists every corner (``tb/clock.spice``, typed out by
   ``tools/clock_pwl.py`` for 520 cycles). The first step of every edge is then 100 ps, as it was at the
   other edges before. The waveform is the same, and sample 1 gave the same output (158.8 uV at 89.47
   us) and the same ready time as with the pulse source.

The startup bench stopped at 3.16 us with the reference mirror
   ``signoff sim`` of the startup bench at tt stopped with 'timestep too small' at 3.16 us, naming
   ``mref``. While vdda ramped up from zero, the mirror could not carry 10 uA, and the plain current
   source in the harness pulled ``mref`` down to -1 V. The stop came as ``mref`` rose back through 0 V,
   and the same deck with the pulse clock passed by chance with the same -1 V dip. The sink is now a
   behavioural source of 10 uA times tanh(V(mref)/0.1 V), which gives way below about 0.3 V and is
   exactly 10 uA at the 2.27 V where ``mref`` sits once vdda is up. With it, the startup bench (signoff
   sim) gave a common-mode error of 3.04, 2.36 and 4.23 mV at tt, slow_cold and fast_hot.

'trouble with node' names the first failing node of the netlist
   ngspice checks convergence node by node in netlist order and names the first node that fails (see
   ``NIconvTest`` in its ``src/maths/ni/niconv.c``). The harness defines the reference before the
   circuit, so ``iref`` was the first node not held by a voltage source, and ``mref`` is now. A stop
   that names either node therefore says nothing about where Newton failed. With ``set ngdebug`` in the
   control section, sample 5 reported ``mref`` as NaN at each retry. Locate a stop by its time and the
   events at that time instead.
