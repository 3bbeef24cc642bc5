Design review
=============

The plan of lausc was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner and recomputing its budgets. Each finding below failed the plan as it stood, and the plan was
changed; no limit of the specification was eased. The last column names the bench, row or test that covers
the case today. A case whose part is not built yet says so, and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single common-mode loop from the output to the folding sinks passes two inversions (sinks pull the
       first stage down, the NMOS second stage lets both outputs rise). It is positive, and latches the
       outputs at a rail at power-up.
     - serious
     - Two passive switched-capacitor loops with one inversion each: ``vcmc2`` on the second-stage PMOS
       sources holds the output, ``vcmc1`` on the folding sinks holds the first-stage output against
       ``vref1`` from a replica of the second-stage NMOS.
     - ``cm_loop`` (each loop broken in turn, and a transient common-mode step that shows the sign) and
       ``startup`` (supply ramp from zero).
   * - 2
     - The co-simulated logic had no clock in its input vector, so it never left reset and ``ready``
       stayed low.
     - serious
     - Input vector ``{clk, comp, rst_n}``, with ``clk`` taken from the clock pin through a bridge at
       ``vddd/2``, the net that also feeds the clock generator.
     - ``ready`` row in the ``calibration`` bench, and every whole-circuit bench.
   * - 3
     - The binary search truncates: the residual is up to a whole step, which with the latch term and
       charge injection exceeds 1 mV at 125 C. DAC unit mismatch had no allowance.
     - serious
     - A ninth element of one unit shifts every trial by half a step, so the search rounds. Unit matching
       of 1.5 % or better. The direction of the shift is fixed by the second review, case 2.
     - ``offset`` and ``offset_mismatch`` rows; ``trim_step`` as the largest step over all codes.
   * - 4
     - The unity-gain frequency was set at the slow corner, but it is lowest at fast and hot, where the
       first-stage transconductance falls with temperature; calibration growth and settling fell short.
     - moderate
     - Unity-gain frequency of 5 MHz or more at ``fast_hot``; phase margin checked at ``slow_cold``.
     - ``ota_gain`` and ``ota_phase_margin`` at every corner; ``calibration`` at ``fast_hot``.
   * - 5
     - The switched-capacitor CMFB nodes have no DC path, so an operating point parks them where leakage
       balances and every AC bench measures a dead amplifier.
     - moderate
     - Every AC or DC bench gives ``vcmc1`` and ``vcmc2`` a bench-side DC path that is open at AC, and
       prints its operating point beside its figure.
     - ``ota_ac``, ``ota_loop``, ``cm_loop``, ``noise``, ``trim``.
   * - 6
     - The CI time did not add up for 55 whole-circuit transients.
     - moderate
     - A budget in simulated cycles (0.25 CPU seconds a whole-circuit cycle), a shorter untrimmed run,
       and planted circuit faults aimed at block benches.
     - ``newton_per_cycle`` and ``analysis_s_per_cycle``, printed by each whole-circuit deck and recorded
       in ``doc/simulation_cost.rst``; ``.ci/run`` prints its total time.
   * - 7
     - With seven cycles a bit, the strobe either shares an edge with ``clear`` rising or the open-loop
       window shrinks to 4 us.
     - moderate
     - Eight cycles a bit: two with ``clear``, five open loop with the strobe in the fifth, one to decide;
       ``ready`` at cycle 74.
     - ``ready`` row. The logic's own self-checking bench is not built yet (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The code is found once, at the temperature of reset release. The step rises with absolute
       temperature, so a 5 mV offset trimmed at 27 C leaves about 1.6 mV at the OTA input at 125 C.
     - serious
     - Not fixed yet. The DAC unit current must track the input pair's transconductance over temperature,
       and a bench must apply a code found at one temperature at both extremes. The case holds on
       transistors: the ``trim`` deck at tt run by ngspice at -40, 27 and 125 C (2026-12-25) gives steps of
       0.155, 0.182 and 0.227 mV, so the code that cancels 5 mV at 27 C leaves +0.80 mV at -40 C and
       -1.15 mV at 125 C at the OTA input, 2.3 mV at the output, with the OTA's own offset held fixed.
     - Nothing yet; it stands in ``signoff/pending``.
   * - 2
     - With code bit 1 steering to ``foldp``, a ninth unit into ``foldp`` moves the search the wrong way,
       so the residual lies between half and one and a half steps.
     - serious
     - Code bit 1 steers to ``foldp``, the ninth unit goes to ``foldn`` during calibration and to a dump
       node otherwise, and the logic keeps a trial bit when the comparator reads ``outn`` above ``outp``.
     - ``offset`` rows on the whole circuit; the ``trim`` bench prints the shift of the ninth unit at
       code 128, -0.498 steps at tt and fast_hot (signoff sim, 2026-12-25). A run that forces offsets
       into the calibration is not built yet.
   * - 3
     - A unit mismatch of 1.5 % allows a 3-sigma step of 0.41 mV at the MSB transition at 125 C, above
       the 0.3 mV limit, and the ``trim`` bench runs without mismatch.
     - serious
     - The ``trim`` bench now runs 20 mismatch samples at ``fast_hot``. The DAC's units match to 1.3 %
       and its nominal step there is 0.223 mV, not 0.24 mV, so the largest step over all codes was 0.227
       to 0.291 mV in the 20 samples (mean 0.246, standard deviation 0.016, mean plus three deviations
       0.294 mV; signoff sim, 2026-12-25). The limit holds, with little margin; tighter matching or
       thermometer-coded top bits stay open for the DAC's redesign against case 1.
     - ``trim_step_hot_mismatch`` row (project's own).

Review of the simulation-cost change
------------------------------------

The change that cut the cost of a whole-circuit cycle (phase 1 running through calibration, the four
parking switches of the Cs and Cd bottom plates removed, both logic polarities into bare level shifters,
and the 17-MOS comparator whose decision the logic registers) was reviewed before it landed, by reading
the netlists, benches and RTL and working cases by hand at the worst corner. No simulation was run for
the review; where a figure came from a bench already run on the changed netlists, that bench is named.
Twelve further cases were worked and found harmless, among them the charge that p1 moves onto ``vcm``
while ``hold`` ties both virtual grounds to it (about 6 uV at the OTA input at ``fast_hot``), the
floating Cs and Cd plates in phase 2 of calibration (jumps of 0.15 to 0.25 V, inside the rails), the
first filtering cycle after ``cal`` falls, shifters whose two inputs are briefly not complements, and
whether the registered decision shifts the search by a cycle (it does not).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The new rows hold the calibration deck to 2,000 Newton iterations a cycle, and the changed circuit
       takes about 2,500, so every corner and sample misses them and the verdict would be FAIL.
     - moderate
     - Both rows stand in ``signoff/pending`` with their figures and the attempts recorded in
       ``doc/design_notes.rst``.
     - ``newton_calibration`` and ``newton_calibration_mismatch``.
   * - 2
     - The strobe now comes from a bare shifter and rises in 4.8 to 5.7 ns, so the Vth mismatch of the
       comparator's reset devices becomes a release skew, an estimated 1 mV sigma more offset (5.6 mV at
       3 sigma against the plan's 8 mV, 43 uV at the OTA input after the open-loop growth).
     - minor
     - A comparator offset row in mismatch samples, or a buffered strobe.
     - Nothing directly; the ``latch`` bench runs nominal devices. It stands in ``signoff/pending``.
   * - 3
     - The ``levelup`` bench loaded the bare shifter with 20 fF, but ``cal`` drives about 85 fF
       (``calh``) and 65 fF (``calhb``).
     - minor
     - The bench now has a bare shifter with the cal loads: 8.45 ns at ``slow_cold`` against the 10 ns row
       (signoff sim, 2026-12-26).
     - ``levelup_delay``.
   * - 4
     - The comparator holds its decision only while strobe is high, but ``tb/cal_cosim_smoke.spice``
       still scripts a ``comp`` that holds between strobes, so no block-level run would see logic that
       reads ``comp`` after the strobe.
     - minor
     - The logic's self-checking bench must model the comparator as built.
     - The whole-circuit ``offset`` rows; the logic bench is not built yet (pending).
   * - 5
     - Each clock-generator delay cell takes about 10 ns, not the 7.2 to 8.1 ns its comment said, so
       p1 turns on some 24 ns after the clk edge, 6 ns inside the harness's 30 ns paced window. A low
       supply when hot would move it near the window's end.
     - minor
     - The comment is corrected. The crossing runs must check the margin, or the window grows to 40 ns.
     - ``corner_crossings`` (pending).
   * - 6
     - The open-loop window is 4 us, not the plan's 5 us (``hold`` rises in phase 2, the strobe in
       phase 6), which was so before the change. The growth is about 131 instead of 164 at
       ``fast_hot``, so an 8 mV comparator offset leaves 61 uV at the OTA input instead of 49 uV.
     - minor
     - Accepted; the offset budget still closes.
     - ``offset`` and ``offset_mismatch`` rows.
   * - 7
     - The README's block diagram and the step deck's comment still described the old clock phases and
       ready time.
     - minor
     - Both are updated.
     - None needed.
