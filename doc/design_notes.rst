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

The DAC step rose with temperature
   With its unit current a fixed share of ``iref``, the step 2 Iu/gm1 followed 1/gm1, and the ``trim``
   deck at tt gave 0.155, 0.182 and 0.227 mV at -40, 27 and 125 C. A code found at one temperature
   then left up to 2.3 mV at the filter input at the other end (second review, case 1). ``vbdac`` now
   comes from a copy of the input pair on its own 40 uA tail, at the pair's density and with its gates
   30 mV apart (2.5 uA through a 12 kOhm rppd). Its current difference, gm1 times 30 mV, feeds the
   336-unit diode, so the step is a ratio of matched parts and an rppd drop. The same deck now gives
   0.169, 0.171 and 0.175 mV at -40, 27 and 125 C (signoff sim, 2026-12-26), and what is left follows the
   rppd's 170 ppm/K.

The DC benches fell back to a transient operating point
   With the replica, ``op`` from scratch failed now and then at slow_cold and in mismatch samples (2 of
   20 ``trim_search`` runs at tt, signoff sim, 2026-12-26). ngspice then ran its transient op, which
   returned ``vbdac`` 42 mV below its level with the fold nodes 30 mV off, and the figures read from it
   looked plausible. The DC benches now set ``.nodeset v(vbdac)=0.9`` and allow 1,000 iterations to an
   operating point, and each bench's log is checked by ``python3 -m lausc converged``, which fails a run
   whose log shows a transient op. All 20 samples then converged. The check then caught the ``trim``
   bench's DC sweeps in 2 of 20 samples at slow_cold, whose first point ngspice solves from scratch;
   500 iterations a DC point (``itl2``) let them converge (signoff sim, 2026-12-26). The ``.ci/run`` of
   8bfb22b then failed on one ``trim_search`` sample whose sixth search trial fell back (the same
   sample had converged in signoff sim), and that junk trial had moved the code by one. The bench now
   takes the search from two code sweeps at 27 C and the drift from temperature sweeps (``dc temp``)
   at the code and the next one, so that only six points are solved from scratch instead of sixteen.
   The sample gives code 131 and -0.057 mV at the OTA input, within half a step.

``vbdac`` took 20 us to settle with a small replica
   The first replica had two fingers a side and fed an 84-unit diode, about 2 uA against some 50 pF of
   unit gates. From power-up it left ``vbdac`` 72 mV below its level at 10 us at fast_hot, where reset
   is released, and 4.7 mV at 20 us, when the early bits are decided. Eight fingers a side and a 336-unit
   diode bring it within 1.5 mV at 10 us (transient from zero on the ``trim`` circuit, 2026-12-26), for
   41 uA more supply current.

Core devices above their rating at power-up
   With the folding sinks off at power-up, the fold nodes sat high and the DAC cascodes carried no
   current until ``vbdac`` rose, so the tails floated, and the units' forming channels pushed them to
   1.66 V on bit 7 and 2.27 V on the rounding unit's drain (power-up transients of the ``cm_loop``
   circuit, review of the DAC redesign, case 1). A 0.36 uA bleed on each sink node now keeps its
   cascode conducting, and the rounding unit's gate is switched between ``vbdac`` and vss instead of
   its drain, which also removed its dump device. The ``startup`` bench now prints the highest
   core-device node over its ramp, 0.45 to 0.58 V (signoff sim, 2026-12-26).

Common-mode step error of 22 mV after the bleed
   The bleeds and the larger unit current at slow_cold took about 1.5 uA more from each fold node than
   the DAC of before, and ``cm_step_error`` rose to 22.2 mV at slow_cold (16.9 mV with the bleed cut
   from 1 to 0.36 uA) against 20 mV. The sink replica now runs at 1.047 uA/um, so the sinks carry the
   fold node's 35 uA less the DAC's share, and the error is 12.1, 6.9 and 2.6 mV at slow_cold, tt and
   fast_hot (signoff sim, 2026-12-26).

Drawn core
----------

Output common-mode error of -109 mV on the first extraction
   The first cut of ``layout/lausc_core.py`` ran the clock tracks beside the CMFB's control nets, and
   ``cm_loop`` at tt gave a ``cm_final_error_mv`` of -108.8 mV against 9.1 mV on the schematic with its
   estimated wiring (signoff sim, 2026-12-26). The extraction had 11.5 fF from ``c2b`` to ``cmfb1``, and
   a few fF from each clock to the refresh plates. With every clock coupling taken out of the extracted
   netlist by hand, the same bench gave 4.6 mV, so the clocks alone were to blame. The clock tracks now
   run between the ``vdda`` and ``vss`` tracks, and the clock buses in each CMFB channel lie on the side
   of the switch row, behind a supply bus. That gave 17.9 mV. The dummy gates' stubs faced twice as
   much of ``cmfb1`` and ``cmfb2`` as the switches' stubs did (3.6 fF from ``c2`` against 2.0 fF from
   ``c2b``), so the strip between two dummies now joins its neighbours on a Metal1 bar and has no stub.
   The couplings are now 2.07 and 2.02 fF, and ``cm_step_error`` is -8.5, 6.8 and -18.2 mV at tt,
   slow_cold and fast_hot, against 20 mV. At fast_hot about -12 mV of that still comes from the clocks'
   couplings onto the refresh plates (2 fF at most from one clock onto one plate), as a run with those
   capacitors removed showed.

156 MOS in the extracted core
   Magic writes every finger as its own MOS, so the core came out with 156 (22 of them dummies) against
   the schematic's 40, which would have taken the whole circuit from 234 to 350 MOS and each Newton
   iteration up by about half. ``tools/merge_fingers.py`` joins the fingers that share gate, body,
   length and the pair of source and drain nets into one device with the summed width, ``ng`` and
   junction areas, and drops the dummies. The result, 38 MOS (the two pairs of parallel CMFB dummies
   become one device each), is the ``extracted`` netlist of both configurations, which signoff matches
   against the schematic and checks for capacitance.

The kit's DRC passes two wide Metal2 lines 0.22 um apart
   The project's own rule script (``tools/layout_rules.py``) found that the kit's KLayout deck, as
   signoff runs it, did not flag a pair of 0.4 um Metal2 buses 0.22 um apart over 50 um, which break the
   0.24 um space beside a line wider than 0.39 um. The layout keeps its buses 0.3 um apart. The planted
   fault ``wide_bus_space`` packs them to 0.22 um: signoff's drc passes it and ``make rules`` fails it.

The trim bench fell back to a transient op in one sample with the extracted core
   The ``.ci/run`` of b95ac5e ended SIGNOFF FAIL after 3,554 s because the trim bench's first ``op``
   and one sweep start found no operating point at slow_cold in mismatch sample 13, and
   ``lausc converged`` failed the run (its step read 1.42 mV from the unsettled loop). Gmin and source
   stepping wandered off with the nulling resistor's terminals beyond the model's ``vmax``. The trim
   circuit now sets nodesets at half the supply on the OTA's inputs and outputs, beside the one on
   ``vbdac``. The same run by hand then converged with no fallback and a step of 0.207 mV, and the trim
   bench at slow_cold and fast_hot and the trim search at tt converged in all 20 samples (signoff sim,
   2026-12-26).

The start-up bench stops on the core's schematic without wiring
   With its estimated wire loads gone, the core's schematic stopped the start-up bench at tt with
   'timestep too small' at 4.09 us (signoff sim --schematic, 2026-12-26). Every bench now simulates
   the extracted core, which carries its wiring, so the schematic alone is no longer a netlist that is
   signed off.

make sim stopped at once in a fresh clone
   Every bench simulates the extracted core, but the ``sim`` and ``signoff`` targets built only the
   co-simulation library, so ``make sim`` alone found no ``build/pex/lausc_core.spice`` and measured
   nothing. CI did not show it, because ``.ci/run`` runs ``make all`` first. Both targets now build
   ``extract`` first, and ``make sim`` in a fresh clone gives 9.2736 kHz at tt (commit ca662b3).

Calibration logic and co-simulation
-----------------------------------

Verilator starts every flop at zero
   With ``rst_n`` low from time zero there is no edge, so the outputs read zero until the first clock.
   Every flop now resets to zero: ``cal`` and ``clear`` are stored inverted, and the search runs on the
   signed trim with ``code = trim ^ 0x80``.

vlnggen reports success on a failed build and names its library after the first ``.v`` file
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

A clock generator with RC delays on falling edges only (set aside, its branch not kept)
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

Clock generator set the cost of every whole-circuit run
   A profiling deck (the calibration deck cut to 19 us and run by ngspice outside signoff, counted over
   the cycles from 11 to 19 us) put nearly all of its timepoints in the 40 ns after each clk edge.
   With the long-channel delay chains, each edge moved 20 to 30 gates in five separate bursts, and
   every burst costs timepoints whatever its speed.

   The clock generator now moves in three groups an edge: the advanced phase that ends, its main and
   CMFB phases one advance later, and every output of the new phase together after the non-overlap.
   Each delay is a narrow long-channel device with its gate at a rail, which charges a MIM unit at a
   current that stays within 10 % over the corners, squared by one gate. The advance is timed from the
   clk edge and the non-overlap from the main phase that has just turned off, and each delay acts on
   one edge only. The block has 82 MOS instead of 128. The same deck gives, per cycle:

   =========  ========================  ========================  ========================
   Corner     Newton iterations         Timepoints                Accepted timepoints
              (before, after)           (before, after)           (before, after)
   =========  ========================  ========================  ========================
   tt         3,505, 2,080              948, 558                  662, 396
   slow_cold  3,418, 2,025              930, 551                  644, 391
   fast_hot   3,642, 1,989              983, 539                  683, 392
   =========  ========================  ========================  ========================

   None of these runs stopped. The aim of 1,200 iterations was not reached. With the twelve outputs
   held (a profiling variant only) the same deck takes 654 iterations a cycle at tt, and with ideal
   c1 and c2 pulses at the same times 1,000, so the generator's own gates still cost about 1,000.
   Drivers that square the ramps themselves saved another 5 % but gave 5 to 7 ns edges, and positive
   feedback onto the ramps stopped the deck with 'timestep too small' at 4.0 us.

   The clkgen bench (signoff sim, 2026-12-24) gives:

   =====================================  ===========  =======  ======  =========  ==========
   Corner                                 Non-overlap  Advance  Glitch  Slowest    vdda
                                          (ns)         (ns)             edge (ns)  current (uA)
   =====================================  ===========  =======  ======  =========  ==========
   tt                                     7.39         6.37     0       2.12       10.3
   slow_cold                              7.35         6.28     0       2.36       8.5
   fast_hot                               8.23         7.02     0       2.21       12.8
   fast_hot at 3.0 V                      10.23        8.71     0       2.56       10.0
   ss, 3.0 V, -40 C, res and cap bcs      6.04         5.01     0       2.33       8.2
   ff, 3.6 V, 125 C, res and cap wcs      9.83         8.56     0       2.27       13.6
   =====================================  ===========  =======  ======  =========  ==========

   The period is 999.98 to 1000.00 ns everywhere. The last two rows come from a configuration outside
   the repository with those two corners added.

   This generator is now the one in ``spice/lausc_clkgen.spice``. Over whole runs, start-up and the
   search included, the whole-circuit decks count 2,500 to 2,710 Newton iterations a cycle at every
   corner (``doc/simulation_cost.rst``), against 2,080 in the profiling window above, which holds only
   calibration cycles. The aim of 1,200 stays open.

Whole-circuit runs past 30 us stopped at rising clk edges
   On the branch of this clock generator, 60 us runs of the profiling deck stopped with 'timestep too
   small' on the first step after a rising clk edge, at 31.5 us at tt and 46.5 us at slow_cold. Those
   runs still took their clock from the pulse source that posted no breakpoint at the end of some rises
   (the entry on calibration runs below). With the clock from the PWL and this generator, the
   calibration deck ran to its end at all three corners and in 19 of its 20 mismatch samples, and the
   step deck at slow_cold passed its first clock edge and ran to its end (signoff sim, 2026-12-25,
   and the CI run of commit 694b95b).

Tolerance reltol=1e-3 stopped both typical decks at 12.51 us
   With ``reltol=1e-3`` in place of ``1e-4`` (signoff sim of the calibration and step benches at tt,
   from a copy of the configuration, 2026-12-24), both runs stopped with 'timestep too small' at
   12.5114 us, 11 ns after a rising clk edge, while the clock generator turns phase 1 on. The sign-off
   keeps ``reltol=1e-4``; a looser tolerance needs a robust run first and then the comparison with
   ``reltol=1e-5`` that the plan asks for.

   With step pacing in the harness (below), the calibration deck at tt with ``reltol=1e-3`` still
   stopped, earlier, at 4.009 us during power-up, just after the fully paced first 2 us, with the cause
   unrecorded (a 30 us cut run by ngspice outside signoff, 2026-12-25). Pacing does not make the looser
   tolerance usable.

Whole-circuit runs stop with NaN node voltages: THD at tt and mismatch sample 15 (fixed by step pacing)
   The THD deck at tt stops with 'timestep too small', cause unrecorded, at 102.019 us, and mismatch
   sample 15 of the calibration deck at 86.509 us (signoff sim, 2026-12-25, and the CI runs of commits
   694b95b and 5d32322). Both repeat exactly. The other 30 whole-circuit runs of a sign-off reach
   their end.

   The cause was found with a floating-point trap on invalid operations (a preloaded library that
   calls ``feenableexcept``) under gdb, which stops ngspice at the first NaN, and by reading the Newton
   iterates from the OSDI interface at each model evaluation. The kit's PSP103 is an OSDI model whose
   Verilog-A has no ``$limit``, so ngspice applies no voltage limiting to it. In the THD run at tt, the
   first NaN came from a logarithm of a negative number inside PSP103 (an OTA tail device was being
   evaluated) at 102.021 us, on a step of about 2.4 ns that began 19 ns after a falling clk edge, when
   1,110 unknowns already lay beyond 10 V. The iterates of such a step were read in a 20 us cut that
   stopped the same way (with ``chgtol=1e-13`` and ``rshunt=1e12``, below): on a 1.85 ns step that
   began 23 ns after a rising clk edge, as a ramp of the clock generator crossed the threshold of its
   squaring inverter, Newton had to switch three gate stages at once, overshot their outputs by 2 to
   3 V, and then moved the series-stack node of a NOR gate (``xc1b.mid``) to 16 V. Within a dozen
   iterates the whole solution ran away to 1e8 V before PSP103 returned NaN. In three other cuts the
   first invalid operation also followed a runaway that began at stack nodes of the clock generator
   (``xp2a.mid``, ``xc2.mid``, ``xp2.midp``). In one of them (``chgtol=1e-12``) that happened at
   1.51 us, yet the same deck without the trap went on to 3.5 us before it stopped, so not every
   runaway ends a run.
   ngspice evaluates OSDI devices at the last Newton iterate and restores nothing after a failed
   step, so every retry at a smaller step starts from NaN, down to a step of 6e-20 s. Sample 15 stops
   9 ns after a rising clk edge with the same messages; its iterates were not read.

   Larger steps make this more frequent. With ``chgtol`` raised from 1e-14 to 1e-13, a 20 us cut of
   the THD deck at tt took 33 % fewer Newton iterations and reached its end, but the same cut stopped
   at 22 ns, 0.51 us, 2.5 us and 3.5 us with ``chgtol`` of 3e-13, 1e-11, 1e-13 with ``rshunt=1e12``
   and 1e-12 (runs by ngspice outside signoff, 2026-12-25). Two local changes were tried on those
   cuts and dropped: 20 fF on every stack node of the clock generator, and 60 fF on the outputs of
   its two squaring inverters. With one or both, 8 of 9 cuts at ``chgtol`` of 3e-13 to 1e-11 still
   stopped, between 0.11 and 4.5 us, and the three whose iterates were read ran away from nodes of
   the bias and the OTA instead. The weakness is the missing limiting, not one block. ``itl4`` does not
   bound the iterations of a transient step in this ngspice, so a smaller value does not stop a
   runaway early.

   Rerunning a stopped transient inside the same deck was tried as well and dropped: after a second
   ``tran`` (with or without ``reset``) the co-simulated logic kept its outputs at zero, so clear and
   the code bits never rose and the filter drifted by 0.9 V in 20 us.

   Pacing the time step was tried next, on a branch that was not kept (runs by ngspice and signoff sim
   outside CI, 2026-12-25). A sine on an isolated 10 pF capacitor in the harness, present only in the
   40 ns after each clk edge and in the first 2 us, makes the truncation-error control keep the step
   short exactly there. With a 20 ns period (steps under about 1 ns), every 20 us cut with pacing
   reached its end at ``chgtol`` up to 3e-13, and at 1e-12 and 1e-11 once the first 2 us were paced
   as well. Pacing alone cost 12 to 16 % more iterations. Raising ``chgtol`` to 1e-13 then saved
   31 % (a 45 us cut of the step deck at tt: 80,742 iterations, against 117,622 with pacing alone and
   101,814 with neither). At ``chgtol=3e-13``, the calibration, step and THD runs at tt and slow_cold
   stopped near 33.9 us, the startup run at slow_cold at 7.3 us, and 12 of the 16 mismatch samples
   that had started stopped between 32.5 and 41.6 us. In the step run at tt, a step during the search,
   400 ns after a clk edge, ran away from the DAC's tail nodes and the OTA's fold nodes. At
   ``chgtol=1e-13`` twelve calibration cuts (tt, both corners, nine samples) passed 60 us, but the
   THD run at tt stopped at 32.52 us, 23 ns after a rising clk edge, inside a paced window. A 10 ns
   period (steps near 0.35 ns) passed that point and reached 45 us with 99,832 iterations, about what
   the step deck's cut takes without pacing at the default ``chgtol``.

   That setting then ran the whole-circuit benches of a sign-off (signoff sim of each bench on the
   branch, after the CI run of 5d32322, 2026-12-25; samples 15 to 20 were not finished). It cost
   2,099 to 2,135 Newton iterations a cycle in the calibration, step and THD runs, 18 % under the
   sign-off decks, and moved the figures only slightly: offsets within 0.0005 mV at the corners and
   within 0.003 mV in the samples, the corner frequency within 0.0001 kHz, THD within 0.25 dB. But
   6 of its 27 finished runs stopped: THD at tt and samples 6 and 14 at 49.6 us, sample 13 at 33.85 us,
   and the startup runs at tt and slow_cold at 2.9 and 4.6 us. The traced one (THD at tt) ran away 118
   ns after a clk edge, outside the paced window, from the DAC's tail nodes and the OTA's fold and load
   nodes, like the runs at ``chgtol=3e-13``. Both search stops fall in the cycle that keeps or drops a
   trial bit (the 24th and 40th clk edge after reset release). So ``chgtol=1e-13`` trades the stops
   near clock-generator edges for stops in the DAC, and it was not merged. Pacing at the
   default ``chgtol`` has not run a whole sign-off; on the cuts it cost 12 to 16 % more iterations.

   Pacing at the default ``chgtol`` was then run by ngspice outside signoff on the decks that signoff
   writes (2026-12-25, with 8 to 11 runs sharing the 8 cores). With a 10 ns sine in the 40 ns after
   each clk edge, the calibration runs at the three corners and in samples 6, 13 and 15, the THD runs
   at tt and fast_hot and the startup runs at tt and slow_cold all reached their end, sample 15 and THD
   at tt included, but the calibration runs took 2,964 to 3,026 Newton iterations a cycle, 16 to 19 %
   more than the sign-off decks. A 20 ns sine in the 30 ns after each edge, the setting now in
   ``tb/harness.spice``, took 2,691 to 2,742 a cycle in the same six calibration runs, 5 to 8 % more
   than without pacing; these six runs, the startup runs at tt and slow_cold and the THD runs at all
   three corners (2,763 to 2,852 a cycle, 6 to 7 % more) reached their end. The figures hardly moved:
   offsets of 0.1797, 0.1556 and 0.2202 mV at tt, slow_cold and fast_hot against 0.1796, 0.1551 and
   0.2206 mV without pacing, -0.2081 mV in sample 15, which had stopped, the same ready cycle,
   reference and supply current, and THD of -104.57, -105.11 and -103.52 dBc at tt, slow_cold and
   fast_hot against -105.48 and -103.55 dBc at slow_cold and fast_hot without pacing. The step deck
   was not run with pacing before the CI run.
   The pacing source is a sine on a 10 pF capacitor of its own in the bench harness, tied to nothing
   in the filter, so it changes only where the solver puts its time points. ``python3 -m lausc
   newton`` still refuses a log that says the transient stopped.

'lausc newton' counted the iterations of a stopped run
   A run that stops with 'timestep too small' still prints its rusage lines, so ``python3 -m lausc
   newton`` divided the iterations up to the stop by the whole deck's cycles (found by reading the THD
   log at tt). The one reader of rusage lines now refuses a log that says the transient stopped, for
   the iteration count and the analysis time alike, and a test case holds such a log.

'lausc newton' divided by the clock period before checking it
   The analysis time a cycle added to ``python3 -m lausc newton`` was computed before the period was
   checked, so ``--period 0`` ended in a ZeroDivisionError instead of a clear error (found by reading
   the change). The cycle count now comes from one function that refuses a time or period that is not
   positive, and a test covers it.

The trim bench found no operating point at code 0 in one mismatch sample
   Run with 20 mismatch samples at ``fast_hot`` (signoff sim, 2026-12-25), sample 18 of the ``trim``
   bench failed: its DC sweep began at code 0, where every DAC unit sinks from one fold node, and
   ngspice's search for that first point from scratch (gmin and source stepping) did not converge, with
   'trouble with node xbias.a3'. A DC sweep finds its first point from scratch, not from the operating
   point before it. The bench now sweeps twice from code 128, where the OTA is balanced and the first
   operating point converges, down to 0 and up to 255; all 20 samples then ran, and the step at tt moved
   from 0.182155 to 0.18213 mV.

A runt on p2 as calibration ended, with the lean clock generator
   The clock generator of 44 MOS gates p2 and p2a with ``cal`` alone, so that p1 and the CMFB's
   phases run through calibration. ``cal`` falls about 3 ns after a rising clk edge, while the delayed
   clock ``d1`` is still low, and with ``cal`` straight into the p2 gate, p2 came back on until ``d1``
   rose, a pulse of several ns just before p1 turned on. ``calx`` now follows ``cal`` up at once
   and down some 15 ns later, through a long-channel pull-up into a MIM unit, so the gate opens only
   after ``d1`` has risen. A rise of ``cal`` in mid phase 2, at reset, cuts p2 short, which does no harm.

Phase 1 moved by 0.3 ns while cal was high
   In the first version of the three-input NOR that makes p2, ``d1`` drove the device at the output,
   so its gate load changed with ``cal``, and the cycle in which ``cal`` changed had p1 0.3 ns late.
   ``calx`` now drives the device at the output, and ``d1`` and ``d2`` see the same load in both states.

The lean comparator holds its decision only while strobe is high
   The comparator of 17 MOS has no output latch, so ``comp`` returns to its reset level once the strobe
   falls. The logic takes ``comp`` into ``comp_q`` at the clock edge that ends the strobe cycle, before
   the strobe falls through the bridge and the shifter, and decides the trial bit from ``comp_q`` one
   edge later. The ``latch`` bench reads each decision 80 ns before the strobe falls. The slowest
   1 mV decision is 47.2 ns at ``slow_cold`` (input common mode 0.9 V), against 23.3 ns for the
   comparator before (signoff sim, 2026-12-25), and 100 ns is allowed.

Two signoff sim runs of one configuration collided
   ``signoff sim`` of two benches at once, each with the default output folder, stopped with 'another
   run is using build/signoff/lausc.sim.X'. Each parallel run now gets its own folder with ``--out``.

Every mismatch sample became a new die when the netlist changed
   After the MOS cut, the offset before trim, read in reset in the 20 samples, spread over a 3-sigma
   range of -6.15 to 5.85 mV, against -3.70 to 5.04 mV in the CI run of f93a701, and the offsets after
   calibration over -0.343 to 0.250 mV, against -0.274 to 0.192 mV (CI run of cebf973). The kit draws
   each device's mismatch with ``agauss`` as ngspice expands the netlist, from one stream seeded by the
   sample, and 90 fewer MOS now stand ahead of the OTA in ``lausc_analog``, so sample k is no longer the
   same die. Compare samples across netlist changes by their statistics, not one by one.
