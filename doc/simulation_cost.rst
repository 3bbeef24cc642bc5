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

From the ``.ci/run`` of commit 5d32322 (2026-12-25, clean clone), over each whole run, start-up
included. The calibration, step and startup figures are the same, to the last digit, as in the CI
run of 694b95b and in ``signoff sim`` of each bench before it; the THD deck now runs 390 cycles in
place of 440:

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
     - 2,589
     - 2,570
     - 2,495
   * - ``step``
     - 250
     - 3
     - 2,620
     - 2,614
     - 2,514
   * - ``thd``
     - 390
     - 3
     - stopped at 102 us (``doc/design_notes.rst``)
     - 2,690
     - 2,581
   * - ``startup``
     - 30
     - 3
     - 1,964
     - 1,890
     - 1,895

The 20 mismatch samples of the calibration deck at tt counted 2,547 to 2,614 in the 19 runs that
reached their end; sample 15 stopped at 86.5 us (``doc/design_notes.rst``).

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

CI
--

The ``.ci/run`` of commit 5d32322 (2026-12-25, a clean clone with an empty HOME, 8 cores) took 4,861 s,
81 minutes, and ended SIGNOFF OPEN. That is inside the 120-minute limit, but not well inside it, and
far from the aims of 30 and 60 minutes. ngspice's analysis time a cycle at tt, with 8 runs sharing
the 8 cores, was 4.88 s for the calibration deck (4.25 to 4.94 s in the samples), 4.53 s for the step
deck and 3.28 s for the start-up deck; the THD deck at tt stopped at 102 us after 414 s. Against the
first issue's budget of 0.25 s a cycle, that is some 18 times over.

signoff runs every bench, corner and sample from one queue on the 8 cores, calibration first, then
THD and step. The THD runs at slow_cold and fast_hot, now 390 cycles, still set the end. The run of
694b95b, with 440-cycle THD runs, took 5,743 s.

Tolerances and step control
---------------------------

``doc/design_notes.rst`` records what was tried on the Newton count beside the clock generator:
``reltol=1e-3`` (both typical decks stopped at 12.51 us), ``chgtol`` from 1e-13 to 1e-11 (up to a third
fewer iterations, but runs stopped), and pacing of the time step after each clk edge (branch
``step-pacing``). With pacing and ``chgtol=1e-13`` the whole-circuit decks counted 2,099 to 2,135
iterations a cycle, 18 % fewer, with nearly the same figures, but 6 of 27 runs stopped, so neither change is
in the sign-off.
