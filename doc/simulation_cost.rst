Simulation cost
===============

The whole circuit is the project's slowest simulation, so its cost is counted in Newton iterations a
simulated clock cycle, a count that repeats on any machine. Every whole-circuit deck ends with ngspice's
``rusage traniter tranpoints time``, and ``python3 -m lausc newton`` turns that into
``newton_per_cycle`` (iterations over the simulated time in cycles) and ``analysis_s_per_cycle``
(ngspice's 'Total analysis time' over the same cycles, which depends on the machine and on how many
runs share it). The plan's budget is 0.25 CPU s a cycle in the first issue and 1,200 iterations a cycle
in its CI row; both are far off.

Newton iterations a cycle
-------------------------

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
-----------------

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
--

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
---------------------------

``doc/design_notes.rst`` records what was tried on the Newton count beside the clock generator:
``reltol=1e-3`` (both typical decks stopped at 12.51 us, and with pacing the calibration deck at tt
stopped at 4.0 us), ``chgtol`` from 1e-13 to 1e-11 (up to a third fewer iterations, but runs stopped),
and pacing of the time step after each clk edge. With pacing and ``chgtol=1e-13`` the whole-circuit
decks counted 2,099 to 2,135 iterations a cycle, 18 % fewer, with nearly the same figures, but 6 of
27 runs stopped. Pacing at the default ``chgtol`` (a 20 ns sine in the 30 ns after each edge) is in
the sign-off since f93a701.
