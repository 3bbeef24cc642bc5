Simulation cost
===============

The whole circuit is the project's slowest simulation, so its cost is counted in Newton iterations a
simulated clock cycle, a count that repeats on any machine. Every whole-circuit deck ends with ngspice's
``rusage traniter tranpoints time``, and ``python3 -m lausc newton`` turns that into
``newton_per_cycle`` (iterations over the simulated time in cycles) and ``analysis_s_per_cycle``
(ngspice's 'Total analysis time' over the same cycles, which depends on the machine and on how many
runs share it). The time of a sign-off is the sum over its runs of cycles times iterations a cycle times
the time an iteration, and the time an iteration grows with the MOS count, since ngspice evaluates
every PSP103 device at every iteration, idle or not. The calibration deck is held to 2,000 iterations a
cycle by the rows ``newton_calibration`` and ``newton_calibration_mismatch``.

Transistors
-----------

The lean clock generator, the bare level shifters fed by both logic polarities, the comparator without
an output latch, and phase 1 running through calibration (which removed the four parking switches) took
the whole circuit from 345 to 255 MOS (commit 7f77e18). The trim DAC's redesign then steered its units
with core devices driven straight from the logic, which removed the eight code-bit shifters, and added
the replica pair that sets its unit current, the bleeds of its cascodes and the switches of its
rounding unit's gate, for 234 MOS. The drawn core's extraction, with its fingers joined back into the
schematic's devices, makes the two pairs of parallel CMFB dummies one device each, for 232:

=====================  ============  ============  ============  ===
Block                  f93a701       cebf973       c02ed2c       Now
=====================  ============  ============  ============  ===
Level shifters         98 (13)       64 (13)       32 (5)        32 (5)
Clock generator        82            44            44            44
Switches               46            38            38            38
Comparator             27            17            17            17
DAC                    27            27            31            31
Bias                   25            25            32            32
CMFB                   24            24            24            22
OTA                    16            16            16            16
Total                  345           255           234           232
=====================  ============  ============  ============  ===

The extracted core
------------------

Every whole-circuit deck now simulates the core from its extracted layout (capacitance only, 305
coupling and ground capacitors from Magic) in place of the schematic with estimated wire loads.
Whole runs, start-up and the search included, from the ``.ci/run`` of commit effb74e (2026-12-26, a
clean clone with an empty HOME, 8 cores, nothing else running), against the schematic in the
``.ci/run`` of c02ed2c (in parentheses). Iterations a cycle, then analysis seconds a cycle with 8 runs
sharing the 8 cores:

================  ============  ==========  ==================  ==================  ==================
Deck              Cycles a run  Runs in a   tt                  slow_cold           fast_hot
                                sign-off
================  ============  ==========  ==================  ==================  ==================
``calibration``   261.6         23          2,347.1 (2,479.4)   2,422.1 (2,499.5)   2,348.6 (2,457.8)
                                            3.31 s (2.97 s)     3.51 s (2.94 s)     3.20 s (2.73 s)
``step``          187           3           2,407.0 (2,498.3)   2,449.7 (2,527.6)   2,380.0 (2,478.2)
                                            3.37 s (3.07 s)     3.48 s (3.17 s)     3.46 s (3.03 s)
``thd``           390           3           2,453.2 (2,564.4)   2,520.3 (2,621.0)   2,429.2 (2,540.0)
                                            3.43 s (2.96 s)     3.52 s (3.01 s)     3.30 s (2.95 s)
``startup``       30            3           2,232.5 (2,261.6)   2,222.0 (2,239.1)   2,261.3 (2,307.9)
                                            2.97 s (2.59 s)     2.76 s (2.64 s)     2.64 s (2.61 s)
================  ============  ==========  ==================  ==================  ==================

The 20 mismatch samples of the calibration deck counted 2,336.9 to 2,389.7 iterations a cycle (2,448.2
to 2,493.8 on the schematic) and took 2.91 to 3.25 s a cycle. The 32 runs took 18.66 million
iterations, 4 % fewer than the 19.50 million on the schematic, and 24,829 s of analysis, 1.33 ms an
iteration against 1.13 ms. The slower iteration comes from the machine, not the netlist. The start-up
deck at tt, run by ``signoff sim`` on this CI's machine for the extracted core (commit b95ac5e) and for
the schematic (commit f38b3d6) at the same time, two runs on the 8 cores, took 66,974 and 67,849
iterations and 93.1 and 94.2 s of analysis, 1.391 and 1.388 ms an iteration. The extracted core adds
capacitors but no MOS, so an iteration costs what it did, and the circuit takes 1 to 5 % fewer
iterations a cycle.

Newton iterations a cycle before the drawn core
-----------------------------------------------

Whole runs, start-up and the search included, from the ``.ci/run`` of commit c02ed2c (2026-12-26, a clean
clone, 8 cores, nothing else running). The figures in parentheses are from the ``.ci/run`` of cebf973,
before the DAC's redesign, with 255 MOS. Iterations a cycle and analysis seconds a cycle (the latter
with 8 runs sharing the 8 cores):

================  ============  ==========  ==================  ==================  ==================
Deck              Cycles a run  Runs in a   tt                  slow_cold           fast_hot
                                sign-off
================  ============  ==========  ==================  ==================  ==================
``calibration``   261.6         23          2,479.4 (2,480.5)   2,499.5 (2,502.3)   2,457.8 (2,460.5)
                                            2.97 s              2.94 s              2.73 s
``step``          187           3           2,498.3 (2,496.1)   2,527.6 (2,514.5)   2,478.2 (2,478.3)
                                            3.07 s              3.17 s              3.03 s
``thd``           390           3           2,564.4 (2,565.2)   2,621.0 (2,612.7)   2,540.0 (2,536.3)
                                            2.96 s              3.01 s              2.95 s
``startup``       30            3           2,261.6 (2,258.8)   2,239.1 (2,224.2)   2,307.9 (2,303.4)
                                            2.59 s              2.64 s              2.61 s
================  ============  ==========  ==================  ==================  ==================

The 20 mismatch samples of the calibration deck at tt counted 2,448.2 to 2,493.8 iterations a cycle
(2,444.3 to 2,493.5 before), and a calibration cycle took 2.55 to 3.04 s of analysis over all 23 runs
(2.95 to 3.31 s before). The redesign moved the iterations a cycle by less than 0.6 % in every deck, so
its saving is in the time an iteration: the 32 whole-circuit runs took 19.50 million iterations and
22,229 s of analysis, 1.14 ms an iteration, against 19.49 million, 24,816 s and 1.27 ms before, 10 %
less for 8 % fewer MOS.

Where the iterations go
~~~~~~~~~~~~~~~~~~~~~~~

The step deck at tt (the record of its ``signoff sim`` run, 80 filtering cycles from 100 us) took 564
accepted timepoints a cycle, 752 with the rejected ones, and 3.3 iterations a timepoint. About 530 of
the accepted timepoints lie in the 50 ns after the two clk edges, in three bursts an edge: at the edge
(the clock shifter and the advanced phase that ends), one delay later (the main phase that ends) and
two delays later (the new phase). The rest of the cycle takes one timepoint every 50 ns, the step
limit. A burst costs about the same number of timepoints whatever its speed, so the count of bursts,
not the speed of the gates, sets the cost; three an edge is the least that a non-overlapping clock with
advanced phases allows.

Attempts on the 2,000 limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows on 2,000 iterations a cycle are not met; they stand in ``signoff/pending`` with these attempts:

1. The lean clock generator (three bursts an edge, 44 MOS) with the other MOS cuts: 2,732 to 2,480.5
   at tt in the calibration deck, 9 % fewer.
2. The solver's step control, on 60 us cuts of the step deck at tt (ngspice outside signoff on the deck
   that signoff wrote, 2026-12-26, nine runs sharing the 8 cores): 142,196 iterations as in the
   sign-off; 128,491 (10 % fewer) with no step pacing, which would still leave about 2,240 a cycle and
   brings back the runs that stopped with NaN (``doc/design_notes.rst``); 142,509 with a smooth 40 ns
   pacing window; 140,997 (1 % fewer) with a 100 ns step limit in place of 50 ns.
3. Looser tolerances, recorded in ``doc/design_notes.rst``: ``chgtol=1e-13`` with pacing gave 2,099 to
   2,135 a cycle, but 6 of 27 runs stopped; ``reltol=1e-3`` stopped both typical decks at 12.51 us.

Shorter runs
------------

The step deck now starts its step 3 cycles after ready and ends 100 output samples after it, about six
time constants, and the calibration deck ends with the two samples that start 250 cycles after reset
release (the offset window of the specification). The THD window could not move earlier. The 390-cycle
THD records of the ``signoff sim`` runs (2026-12-25) read, for a 256-cycle window whose first sample is
at the time given:

=========  ========  ========  ========  ========  ========  ========  =========
Corner     84.47 us  86.47 us  89.47 us  94.47 us  104.47    114.47    134.47 us
                                                   us        us        (sign-off)
=========  ========  ========  ========  ========  ========  ========  =========
tt         -97.19    -98.30    -99.87    -102.12   -105.19   -107.38   -109.55
slow_cold  -93.52    -93.99    -94.68    -95.79    -97.72    -98.94    -99.43
fast_hot   -96.89    -97.94    -99.42    -101.36   -102.54   -102.19   -102.28
=========  ========  ========  ========  ========  ========  ========  =========

No earlier window lies within 0.1 dB of the sign-off's, so the THD window stays 50 cycles after the
filter starts, and the THD deck stays 390 cycles long. Each figure is far inside the -68 dBc limit; the
difference is the filter's start-up transient, which decays with the 17.2-cycle time constant.

Solver tolerance
----------------

The step and calibration decks at tt, run by ``signoff sim`` from a copy of the configuration with
``reltol=1e-5`` in place of ``1e-4`` (2026-12-26):

==========================  ===============  ===============
Figure                      ``reltol=1e-4``  ``reltol=1e-5``
==========================  ===============  ===============
Corner frequency (kHz)      9.2736           9.2736
Time constant (cycles)      17.162           17.162
DC gain                     1.0001           1.0001
Offset (mV)                 0.1796           0.1795
Ready (cycles)              74               74
Supply current (mA)         0.37889          0.37944
Iterations a cycle, step    2,496.1          4,798.7
Iterations a cycle, calib.  2,480.5          4,745.6
==========================  ===============  ===============

The corner and the gain agree to the digits printed, and the offset within 0.0001 mV, inside the
0.1 %, 0.001 and 0.05 mV that the deck's options must hold; ``reltol=1e-4`` stays.

CI
--

The ``.ci/run`` of commit 4fff2e6 (2026-12-27, a clean clone with an empty HOME, 8 cores, nothing else
running), which changes the documents and a comment alone, gave the same two tables, the same two
verdicts and the same 18,663,657 iterations as that of effb74e, but took 6,058 s, 101 minutes, over
the 100 minutes allowed for it and 19 minutes inside CI's limit. Its machine is slower. The 32
whole-circuit runs took 44,941 s of analysis, 2.41 ms an iteration against 1.33 ms, and 5.5 to 5.9 s
a cycle in the calibration deck against 3.2 to 3.5 s. The sign-off of ``signoff/lausc.toml`` took
5,969 s, against 5,618 s for that analysis spread evenly over the 8 cores, so the queue adds little
and only fewer iterations or cheaper ones would shorten the run. The step deck at tt, run alone on
the same machine by ``make sim`` (commit ca662b3), took 450,100 iterations and 865.5 s of analysis,
1.92 ms an iteration, so the machine is slower even with one run on it. The ``.ci/run`` of db78c2f,
which adds the ``ci_time`` row to ``signoff/pending`` and changes two make targets that CI does not
call, gave the same tables, verdicts and iterations on the same machine in 6,346 s, 106 minutes, with
46,615 s of analysis, 2.50 ms an iteration.

The ``.ci/run`` of commit effb74e (2026-12-26, a clean clone with an empty HOME, 8 cores, nothing else
running) took 3,376 s, 56 minutes, inside the 100 minutes allowed for it. ``signoff/lausc.toml`` ended
SIGNOFF OPEN after 3,319 s of simulation, with every whole-circuit run at its end and every row met
but those in ``signoff/pending``, and ``signoff/lausc_core.toml`` ended SIGNOFF PASS. As before, the
three THD runs went first and the last wave of calibration samples set the end. The ``.ci/run`` of
b95ac5e, on the same whole-circuit netlists, took 3,554 s and ended SIGNOFF FAIL on a trim bench
sample whose operating point fell back to a transient op (``doc/design_notes.rst``). The ``.ci/run`` of
e0518e4, on the same netlists, gave the same table and the same 18,663,657 iterations, took 3,387 s,
and ended with the same two verdicts.

The part still to come adds a transistor step run of at most 80 cycles to the model bench at each
corner, with the logic pins of ``lausc_analog`` driven statically. That is about 800 s of analysis at
effb74e's 3.4 s a cycle and 1,440 s at 4fff2e6's 6.0 s, some 2 to 6 minutes once packed on the 8
cores beside the calibration samples. The finished project then lands near 60 minutes on the machine
of effb74e and near 105 minutes on that of 4fff2e6, inside CI's 120 minutes but over the 100 allowed.

Before the drawn core
~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit c02ed2c (2026-12-26, a clean clone with an empty HOME, 8 cores, nothing else
running) took 3,003 s, 50 minutes, and ended SIGNOFF OPEN with every whole-circuit run at its end and
every row met but those in ``signoff/pending``. The sign-off took 2,981 s of it. signoff queued the THD
runs first, then the step and the 23 calibration runs, so that the three 390-cycle THD runs (about 19
minutes each) ran beside the first calibration runs, and the last wave of calibration samples set the
end. The ``.ci/run`` of 8bfb22b, on the same circuits, ended SIGNOFF FAIL after 2,761 s because one
``trim_search`` sample fell back to a transient op (``doc/design_notes.rst``).
The ``.ci/run`` of 937ecbf, which only shares the trim circuit between the ``trim`` and
``trim_search`` decks, gave the same table and the same iteration counts, and took 2,992 s, with
22,082 s of analysis in the whole-circuit runs, 1.13 ms an iteration.

The parts still to come add the extracted core to every whole-circuit run and a transistor step run
of at most 80 cycles to the model bench at each corner, with the logic pins of ``lausc_analog`` driven
statically. The extracted core adds parasitic capacitors but no MOS. The three step runs add about
720 s of analysis at this run's 3.0 s a cycle, some 2 to 5 minutes once packed on the 8 cores beside
the calibration samples. If the extracted core costs 10 to 20 % more iterations a cycle, the finished
project lands near 57 to 65 minutes, inside the 100 minutes allowed for it and, on this machine,
inside 80.

Before the DAC's redesign
-------------------------

CI of cebf973
~~~~~~~~~~~~~

The ``.ci/run`` of commit cebf973 (2026-12-26, a clean clone with an empty HOME, 8 cores, nothing else
running) took 3,310 s, 55 minutes, and ended SIGNOFF OPEN with every whole-circuit run at its end and
every row met but those in ``signoff/pending``. The sign-off took 3,288 s of it. signoff queued the THD
runs first, then the step and the 23 calibration runs, so that the three 390-cycle THD runs (about 22
minutes each) ran beside the first calibration runs, and the last wave of calibration samples set the
end.

The parts still to come add the extracted core to every whole-circuit run and a transistor step run
to the model bench at each corner. The extracted core adds parasitic capacitors but no MOS, and three
more step runs add about 1,750 s of analysis at this CI run's 580 s a run. Packed on the 8 cores,
that is some 4 to 10 minutes more, which leaves the finished project near 60 to 70 minutes, inside
the 100 minutes allowed for it and, on this machine, inside 80.

After the lean clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Whole runs, start-up and the search included, from the ``.ci/run`` of commit cebf973 (2026-12-26, a clean
clone, 8 cores). "Before" is the ``.ci/run`` of f93a701. The typical figures are the same, to the digit,
in the ``signoff sim`` runs of each bench made before that CI run.

================  ============  ==========  ==================  ==================  ==================
Deck              Cycles a run  Runs in a   tt                  slow_cold           fast_hot
                  (before)      sign-off    (before)            (before)            (before)
================  ============  ==========  ==================  ==================  ==================
``calibration``   261.6 (270)   23          2,480.5 (2,732)     2,502.3 (2,735)     2,460.5 (2,691)
``step``          187 (250)     3           2,496.1 (2,788)     2,514.5 (2,779)     2,478.3 (2,703)
``thd``           390 (390)     3           2,565.2 (2,834)     2,612.7 (2,852)     2,536.3 (2,763)
``startup``       30 (30)       3           2,258.8 (2,391)     2,224.2 (2,328)     2,303.4 (2,386)
================  ============  ==========  ==================  ==================  ==================

The 20 mismatch samples of the calibration deck at tt counted 2,444.3 to 2,493.5 (2,711 to 2,755
before).

In that CI run, with 8 runs sharing the 8 cores, a cycle took 2.95 to 3.31 s of analysis in the
calibration runs, 3.05 to 3.21 s in the step runs and 3.25 to 3.41 s in the THD runs. The 32
whole-circuit runs took 19.49 million iterations and 24,816 s of analysis, 1.27 ms an iteration, where
the CI run of f93a701 spent about 2.2 ms an iteration and 53,634 s on all its runs, nearly all of it
whole-circuit. The time an iteration fell by 42 %. If it scales with the MOS count, the 26 % fewer
MOS account for most of that; the rest is the machine and its load, which these runs cannot separate.

Before the lean clock generator
-------------------------------

Newton iterations a cycle
~~~~~~~~~~~~~~~~~~~~~~~~~

From the ``.ci/run`` of commit f93a701 (2026-12-25, clean clone), over each whole run, start-up
included. Since that commit the harness paces the time step in the 30 ns after each clk edge and in
the first 2 us (``tb/harness.spice``, ``doc/design_notes.rst``), which costs 5 to 8 % more iterations
in the calibration, step and THD decks and 22 to 26 % more in the short startup deck, whose first
2 us are paced throughout; in exchange every run of the sign-off reached its end:

.. list-table::
   :header-rows: 1

   * - Deck
     - Cycles a run
     - Runs in a sign-off
     - tt
     - slow_cold
     - fast_hot
   * - ``calibration``
     - 270
     - 23 (3 corners, 20 samples)
     - 2,732
     - 2,735
     - 2,691
   * - ``step``
     - 250
     - 3
     - 2,788
     - 2,779
     - 2,703
   * - ``thd``
     - 390
     - 3
     - 2,834
     - 2,852
     - 2,763
   * - ``startup``
     - 30
     - 3
     - 2,391
     - 2,328
     - 2,386

The 20 mismatch samples of the calibration deck at tt counted 2,711 to 2,755. Without pacing, in
the CI run of 5d32322, the same decks counted 2,495 to 2,620 (calibration, step, THD) and 1,890 to
1,964 (startup), and two runs stopped: THD at tt and sample 15.

The first circuit, with the long-channel delay chains in its clock generator, counted about 3,500 a
cycle (profiling deck, cycles 11 to 19 us after reset release). ``doc/design_notes.rst`` records the
clock generator that cut this, the tolerance ``reltol=1e-3`` that stopped both typical decks at
12.51 us, and what was measured of where the iterations go.

Time an iteration
~~~~~~~~~~~~~~~~~

A 20 us cut of the calibration deck (mismatch sample 3, run by ngspice with 11 runs sharing the 8
cores) took 110 s of analysis time for 44,700 iterations with the default sparse solver and 101 s with
KLU: 2.3 to 2.5 ms an iteration. PSP103 gives each transistor some seven internal nodes, so the matrix
of 317 transistors, 224 MIM units and the logic has about 2,800 unknowns, and model evaluation takes
most of the time. KLU saves 9 %, too little to change the trajectories of every run for it.
Two whole calibration runs with KLU and pacing (tt and sample 15, run by ngspice outside signoff
during the CI run of f93a701, with four to seven other runs on the cores) took 743,031 and 741,108
iterations and 1,569 and 1,568 s, 2.11 ms an iteration, against 738,094 and 740,966 iterations and
1,594 and 1,830 s for the same runs in that CI run; their offsets read 0.1800 and -0.2076 mV against
0.1797 and -0.2081 mV. Under a full load the saving is a few per cent at most.

CI
~~

The ``.ci/run`` of commit f93a701 (2026-12-25, a clean clone with an empty HOME, 8 cores) took 7,771 s,
130 minutes, and ended SIGNOFF OPEN with every whole-circuit run at its end. That is over the
120-minute limit. Other runs shared the cores for part of it: two 30 us cuts of a tolerance trial for
about 10 minutes during the second wave of calibration runs, and two whole calibration runs of a
solver trial (KLU, above) for its last 37 minutes, beside the sign-off's last two to seven runs.
ngspice's analysis time a cycle at tt, with 8 runs sharing the 8 cores, was 5.90 s for the
calibration deck (5.77 to 7.01 s in the samples), 7.20 s for the step deck, 7.28 s for the THD deck and 6.47 s for the start-up deck, some 24 to 29 times the
first issue's budget of 0.25 s.

This machine is slower than the one of the CI run of 5d32322 (4,861 s): the startup deck at tt
without pacing, run alone by signoff sim at the start of this session, took 2.12 ms an iteration,
against 1.67 ms in that CI run with 8 runs sharing the cores. Pacing added 5 to 8 % to the iterations;
the queue and the shared cores added the rest. signoff runs every bench, corner and sample from one
queue on the 8 cores, in the order of the specification's rows: the 23 calibration runs first, in three waves of about 27
minutes, then THD, step and startup. The THD run at tt no longer stops after 7 minutes, so the THD
runs at slow_cold and fast_hot, about 44 minutes each, start only when the third wave ends and set
the end. The analysis times of the sign-off's 79 runs add up to 53,634 s, 112 minutes on 8 cores even
if they were packed without a gap. Halving the Newton count a cycle, the plan's 1,200, is the way
to a CI run well inside the limit.

Tolerances and step control
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``doc/design_notes.rst`` records what was tried on the Newton count beside the clock generator:
``reltol=1e-3`` (both typical decks stopped at 12.51 us, and with pacing the calibration deck at tt
stopped at 4.0 us), ``chgtol`` from 1e-13 to 1e-11 (up to a third fewer iterations, but runs stopped),
and pacing of the time step after each clk edge. With pacing and ``chgtol=1e-13`` the whole-circuit
decks counted 2,099 to 2,135 iterations a cycle, 18 % fewer, with nearly the same figures, but 6 of
27 runs stopped. Pacing at the default ``chgtol`` (a 20 ns sine in the 30 ns after each edge) is in
the sign-off since f93a701.
