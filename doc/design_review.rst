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
     - The DAC unit current is now the current difference of a copy of the input pair whose gates sit
       30 mV apart, so the step is a ratio of matched parts. The case held on transistors before the
       fix (steps of 0.155, 0.182 and 0.227 mV at -40, 27 and 125 C from the ``trim`` deck at tt), and the
       same deck now gives 0.169, 0.171 and 0.175 mV (signoff sim, 2026-12-26). The ``trim_search``
       bench finds the code at 27 C as the logic does and applies it at -40 and 125 C in 20 mismatch
       samples at tt; the worst residual at the filter input was 0.367 mV (CI run of c02ed2c, 2026-12-26).
     - ``trim_temperature_drift`` row (project's own), at most 1 mV.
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
     - The ``trim`` bench runs 20 mismatch samples at ``fast_hot``. The units have 1.6 times the area of
       the first ones (0.5 by 64 um), and with the tracked step the largest step over all codes was
       0.154 to 0.194 mV in the 20 samples, and the step at the MSB transition 0.210 mV at mean plus
       three deviations (signoff sim, 2026-12-26).
     - ``trim_step_mismatch`` and ``trim_msb_step_mismatch`` rows (project's own), at ``slow_cold`` and
       ``fast_hot``.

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
       (signoff sim, 2026-12-26). Since the DAC takes ``cal`` at vddd levels, ``calhb`` drives nothing and
       the case gives 5.40 ns (signoff sim, 2026-12-26).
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

Fourth review
-------------

The circuit as built was reviewed by reading the specification, the plan, the netlists, the logic and
the bench harness, and by hand calculation. The clock generator's gating by ``cal``, the level shifters
at ``ss``, 3.0 V, -40 C from a 1.08 V logic supply, the order of hold, clear and strobe, and the
charge-injection budget were found sound. Both faults it found are in the trim DAC.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ``ff``, 3.6 V, 125 C the binary MSB transition (128 units against 127) has a step sigma of
       about 0.21 LSB with 1.3 % units, a 3-sigma step near 0.36 mV against 0.3 mV. The row on the
       largest step over all codes reads a maximum, which the mean plus three deviations of 20 samples
       does not bound.
     - serious
     - The step tracks gm1 (case 2), which brings it to 0.159 mV at ``fast_hot``, and the units have 1.6
       times the area. In 20 samples at ``fast_hot`` the MSB step was 0.210 mV at mean plus three
       deviations (signoff sim, 2026-12-26).
     - ``trim_msb_step_mismatch`` (3-sigma of 20 samples at ``fast_hot`` and ``slow_cold``) beside
       ``trim_step_mismatch``.
   * - 2
     - Reset released at -40 C, then the die warms to 125 C. With steps of 0.155, 0.182 and 0.227 mV at
       -40, 27 and 125 C, a die with 2.5 mV at the OTA input is trimmed by 16 steps worth 3.6 mV when
       hot, 2.3 mV at the filter input. Calibrated at 27 C it still leaves about 1.2 mV, and every row
       calibrates and measures at one temperature.
     - serious
     - The unit current comes from the replica pair with its gates 30 mV apart, so that Iu/gm1 is a
       ratio of matched parts.
     - ``trim_temperature_drift``: the ``trim_search`` bench, 20 samples at tt, worst residual at the
       filter input 0.367 mV (CI run of c02ed2c, 2026-12-26).

Review of the trim DAC redesign
-------------------------------

The DAC that steers on core devices behind 3.3 V cascodes, with its unit current from the replica
pair, was reviewed before it landed, by reading the netlists, benches and logic, by hand calculation,
and by block benches and copies of them on the schematic netlists (``trim``, ``trim_search``,
``noise``, ``cm_loop`` and power-up transients of the ``cm_loop`` circuit from zero with a supply step
and a 10 us ramp, signoff sim and ngspice, 2026-12-26). No whole-circuit bench was run for the review.
It worked the headroom of the units, core switches and cascodes at ``ss``, 3.0 V, -40 C with a 1.08 V
logic supply (unit 7 keeps 62 to 85 mV above its saturation voltage), the off leakage at ``ff``, 3.6 V,
125 C (at most 45 fA against a 16.8 nA unit), the settling of ``vbdac`` after power-up, the noise at
codes 0 and 255 (142.7 uV against 150 uV), the search against ``rtl/lausc_cal.sv``, and the kick of the
code and cal edges, and found them sound. It did not check the open-loop read as a transient, vddd
bounce through the core gates, or an NQS model of the charge push in case 1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At power-up the folding sinks start off, the fold nodes sit high, and the DAC cascodes carry no
       current until ``vbdac`` rises, so ``sinkp`` rose to 1.13 V and the tails floated. As the units'
       channels formed they pushed the tails up: 1.66 V on bit 7's tail in reset at ``fast_hot`` and
       2.27 V on the rounding unit's drain with cal low at ``slow_cold``, against the 1.32 V that the
       core devices may see.
     - serious
     - A bleed of about 0.36 uA from the sink bias on ``sinkp`` and ``sinkn`` keeps each cascode
       conducting, and the rounding unit's gate is switched instead of its drain, so it has no
       floating node. The same power-up transients with a 1 us ramp now keep every core-device
       node at or below 0.65 V (ngspice, 2026-12-26), and the ``startup`` bench's 10 us ramp at or
       below 0.58 V. The decks' 1 ns supply step still
       lifts bit 5's tail to 1.54 V at ``fast_hot`` for a moment, so vdda must ramp in 1 us or more,
       with vddd up no later than vdda.
     - ``dac_core_stress`` row on the ``startup`` bench: 0.45 to 0.58 V over the 10 us ramp at the
       three corners (signoff sim, 2026-12-26).
   * - 2
     - The mismatch rows on the step held ``fast_hot`` alone, where the step had been largest. With the
       tracked unit current and the rppd corner it is now largest at ``slow_cold``, where 20 samples
       give a largest step of 0.218 mV and an MSB step of 0.236 mV at 3 sigma, which no row held.
     - moderate
     - Both rows run at ``slow_cold`` and ``fast_hot``.
     - ``trim_step_mismatch`` and ``trim_msb_step_mismatch``.
   * - 3
     - The drift row allowed the whole 1 mV of the offset row, while the budget leaves 0.6 mV to the trim
       residual at the filter input. Tracking gm1 does not cancel the OTA's own offset drift, which
       dominates (sigma 0.143 mV at the filter input at 125 C), so the 20 samples do not bound the
       dies: drift, rounding and the comparator add to 0.69 to 0.72 mV at 3 sigma, 0.54 mV in RSS.
     - moderate
     - Rows at 0.6 mV on every sample and at 1 mV on the mean plus and minus three sigma, beside the
       1 mV row on every sample. The 20 samples give 0.367 mV at worst and 0.610 mV at 3 sigma
       (signoff sim, 2026-12-26).
     - ``trim_temperature_drift``, ``trim_temperature_drift_budget`` and
       ``trim_temperature_drift_3sigma``.
   * - 4
     - The plan's row for the DAC still says that the steering gates swing at vdda levels and that the
       code-bit shifters stay, the fix of the third review's case 12, which the change reverses
       without a record.
     - minor
     - The third review's case held for 3.3 V steering devices. Core devices at vddd need 0.74 to
       0.76 V of Vgs at ``ss``, 3.0 V, -40 C, which leaves bit 7's tail at 0.318 to 0.340 V against the
       0.256 V that the unit needs. The plan is not the project's to edit, so its row stands in
       ``signoff/pending``.
     - ``trim`` at ``slow_cold``.
   * - 5
     - While vddd lags vdda, every steering switch is off, and the floating tails rise far above
       1.32 V as ``vbdac`` comes up.
     - serious
     - Supply order stated, circuit unchanged.
     - No bench ramps vddd after vdda.
