# lausc

lausc is a fully differential switched-capacitor low-pass channel filter for sensor-conditioning front
ends, on the 3.3 V devices of IHP SG13G2. It is a first-order lossy integrator of 50 fF cap_cmim units:
6 units sample the input, 6 damp the integrator and 100 integrate, which sets unity DC gain and a pole of
1/1.06 a cycle, a corner of 9.27 kHz at a 1 MHz clock. The input is sampled on the bottom plates from a
four-phase non-overlapping clock with advanced phases. At reset release the filter nulls the offset of
its own OTA with a signed 8-bit current DAC, found by a binary search that a StrongARM latch steers,
and then raises `ready`. During calibration phase 1 and the CMFB's phases run on, and `cal` stops
phase 2 alone. The logic drives every control line in both polarities, so the shifters that raise
them to vdda need no inverter on the core supply. The DAC steers its units with core devices behind
3.3 V cascodes, so its code and cal lines come straight from the logic at vddd levels. Its unit
current is the current difference of a copy of the OTA's input pair whose gates sit 30 mV apart, so
the trim step is a ratio of matched parts and holds when the temperature moves after calibration.

```
 inp ─1k─┐                 lausc_filter
 inn ─1k─┤  ┌────────────────────────────────────────────┐
         └─►│ Cs ×2 ─► lausc_ota ─┬─────────────────────►│──► outp, outn (2 pF each)
            │ Cd ×2 ─►  ▲  ▲   ▲  │ Cf ×2 (feedback)     │        │
            │ lausc_tgate  │   └──┴─ lausc_cmfb          │        ▼
            └──────────────┼─────────────────────────────┘   lausc_latch ─► comp
   iref ──► lausc_bias ────┤ bias, vcm                              │
                   lausc_dac (fold nodes) ◄── code[7:0], cal ──┐    ▼
                                                             lausc_cal (logic, vddd) ──► ready
              lausc_levelup ◄── cal, clear, hold, strobe ───────┘
   clk ──► lausc_levelup ──► lausc_clkgen ──► p1, p1a, p2, p2a, c2 and complements
```

## Pins

| Pin | Direction | Supply | What it is |
|---|---|---|---|
| `inp`, `inn` | in | vdda | differential input, common mode vdda/2, 3.26 Vpp differential for 3 Vpp out at 3.9 kHz |
| `outp`, `outn` | out | vdda | differential output, common mode vdda/2, up to 2 pF a side; valid at the end of p2 |
| `clk` | in | vddd | 1 MHz clock at core levels; the block shifts it to vdda and makes its four phases |
| `rst_n` | in | vddd | reset, low active; its release starts the calibration |
| `ready` | out | vddd | high once the calibration is done, 74 cycles after reset release |
| `iref` | in | vdda | 10 uA reference current into the block; the pin sits at 1.853 V (tt), 2.031 V (slow_cold) and 1.627 V (fast_hot), so a PMOS mirror on vdda feeds it (calibration bench, signoff sim, 2026-12-25) |
| `vdda`, `vss` | supply | | 3.3 V analog supply (3.0 to 3.6 V) and ground; vdda must ramp from zero in 1 us or more, with vddd already up or ramping with it, because a faster edge lifts the DAC's core-device tails above 1.32 V for a moment |
| `vddd` | supply | | 1.2 V core supply of the calibration logic and the DAC's steering switches (1.08 to 1.32 V). vddd must reach its level no later than vdda. While vddd is low, the DAC's steering switches are off and its tails float, and a vddd that comes up after vdda lets them rise far above 1.32 V as vbdac comes up |

## Results

The figures below come from the `.ci/run` of commit effb74e on 2026-12-26, run on a clean clone with an
empty HOME, from its `build/signoff/lausc/spec/table.md` and `build/signoff/lausc_core/spec/table.md`.
That run took 3,376 s (56 minutes). `signoff/lausc.toml` ended SIGNOFF OPEN and
`signoff/lausc_core.toml` SIGNOFF PASS. The `.ci/run` of e0518e4, which shares the hold-phase loop between
`ota_loop` and `core_loop`, gave the same two tables in 3,387 s. The `.ci/run` of 4fff2e6, which
changes the documents and one comment alone, gave the same two tables and iteration counts in 6,058 s,
on a machine that took 2.41 ms an iteration against 1.33 ms (`doc/simulation_cost.rst`). Every bench simulates the OTA and its CMFB from the extracted
layout of `lausc_core`, and every other block from its schematic, with junction areas and estimated
wire loads. signoff calls a figure "met on the schematic" when any block of its bench is a schematic,
so in the first table that wording covers the extracted core too. The second table is on the drawn
core alone. Every whole-circuit run reached its end. The model, the logic's own bench and its flow are
not built yet. A whole-circuit cycle costs some 2,200 to 2,500 Newton iterations, over the 2,000 that
the rows on the calibration deck allow, so those two rows stand in `signoff/pending`
(`doc/simulation_cost.rst`). The trim rows over temperature come from `tools/trim_search.py`, which
finds the code at 27 C and applies it at -40 and 125 C on the same die, without charge injection.

Against the CI run of 937ecbf, on the core's schematic, the output common mode sits lower: the
start-up error is -30.8 mV at fast_hot (5.5 mV at worst before) and the common-mode step error -18.2 mV
(12.1 mV). In the common-mode loop bench most of that shift comes from the clocks' couplings onto
the CMFB's refresh plates (`doc/design_notes.rst`). The supply current rose from 0.420 to 0.441 mA and the noise estimate at
fast_hot from 140.4 to 145.3 uV.

The step response below is the tt run of the step bench in the same CI run.

![Step response at tt](doc/step_response.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 3 Vpp differential, 3.90625 kHz, one 256-cycle period after settling | at most -68 | -99.57 | dBc | slow_cold | -108.73 | -99.57 | met on the schematic |
| THD stretch goal | at most -76 | -99.57 | dBc | slow_cold | -108.73 | -99.57 | met on the schematic (stretch) |
| corner frequency from the step-response time constant, 9.27 kHz within 3 % | at least 8.9919, at most 9.5481 | 9.2739 | kHz | fast_hot | 9.2735 | 9.2739 | met on the schematic |
| whole circuit on transistors: DC gain after calibration, typical corner | at least 0.99, at most 1.01 | 1.0001 |  | tt | 1.0001 | 1.0001 | met on the schematic |
| whole circuit on transistors: DC gain after calibration, every corner | at least 0.99, at most 1.01 | 1.0002 |  | slow_cold | 1 | 1.0002 | met on the schematic |
| input-referred offset after calibration, with charge injection, 250 cycles after reset release | at least -1, at most 1 | 0.1796 | mV | slow_cold | 0.1591 | 0.1796 | met on the schematic |
| the same in 20 fixed-seed mismatch samples at typical | at least -1, at most 1 | 0.2972 | mV | tt sample 12 | -0.2337 | 0.2972 | met on the schematic |
| input-referred offset before trim, reported | no limit | -6.8478 | mV | tt, 3sigma of 20 samples | -6.8478 | 7.7735 | measured on the schematic (stretch) |
| output common-mode error 20 us after a supply ramp from zero | at least -50, at most 50 | -30.837 | mV | fast_hot | -30.837 | -8.1635 | met on the schematic |
| clock cycles from reset release to ready | at most 80 | 74 |  | tt | 74 | 74 | met on the schematic |
| supply current from vdda in operation | at most 0.7 | 0.44095 | mA | tt | 0.44095 | 0.44095 | met on the schematic |
| OTA open-loop DC gain | at least 75 | 116.74 | dB | fast_hot | 116.74 | 122.12 | met on the schematic |
| phase margin of the hold-phase loop | at least 55 | 70.989 | deg | fast_hot | 70.989 | 77.371 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 55 | 92.763 | deg | fast_hot | 92.763 | 93.128 | met on the schematic |
| largest step of the offset DAC between adjacent codes, referred to the OTA input | at most 0.3 | 0.18588 | mV | slow_cold | 0.15853 | 0.18588 | met on the schematic |
| smaller of the two end-point offsets of the DAC, referred to the OTA input | at least 15 | 20.03 | mV | fast_hot | 20.03 | 23.331 | met on the schematic |
| output noise, differential rms, estimated from OTA .noise plus kT/C | at most 150 | 145.34 | uV | fast_hot temp=125 | 139.4 | 145.34 | met on the schematic |
| dynamic range from the model | at least 80 |  | dB |  |  |  | not measured (stretch) |
| corner frequency of the real-number model against the transistors | at least -2, at most 2 |  | % |  |  |  | not measured |
| failures of the calibration logic's benches | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the logic | at most 0 |  |  |  |  |  | not measured |
| unity-gain frequency of the hold-phase loop, which sets calibration growth and p2 settling | at least 5 | 6.2369 | MHz | fast_hot | 6.2369 | 7.2822 | met on the schematic |
| output common-mode error after a common-mode current step in the switched loop, which shows its sign | at least -20, at most 20 | -18.158 | mV | fast_hot | -18.158 | 6.7549 | met on the schematic |
| largest DAC step in 20 fixed-seed mismatch samples (second review, case 3) | at most 0.3 | 0.21572 | mV | slow_cold sample 4 | 0.15891 | 0.21572 | met on the schematic |
| DAC step at the MSB transition (code 127 to 128), mean plus three sigma of 20 fixed-seed mismatch samples (fourth review, case 15) | at most 0.3 | 0.24921 | mV | slow_cold, 3sigma of 20 samples | 0.10205 | 0.24921 | met on the schematic |
| largest offset at the filter input with the code found at 27 C and applied at -40 C and 125 C, DAC and OTA on transistors without charge injection, 20 fixed-seed mismatch samples at typical (second review, case 1) | at least -1, at most 1 | -0.4029 | mV | tt sample 9 | -0.4029 | 0.2685 | met on the schematic |
| the same, mean plus and minus three sigma, which bounds the dies that 20 samples do not show (review of the DAC redesign, case 3) | at least -1, at most 1 | -0.62841 | mV | tt, 3sigma of 20 samples | -0.62841 | 0.59493 | met on the schematic |
| the same in every sample, against the 0.6 mV that the offset budget leaves the trim residual at the filter input (review of the DAC redesign, case 3) | at least -0.6, at most 0.6 | -0.4029 | mV | tt sample 9 | -0.4029 | 0.2685 | met on the schematic |
| highest voltage on the DAC's core-device tails and sink nodes while vdda ramps from zero in 10 us, against their 1.32 V rating (review of the DAC redesign, case 1) | at most 1.32 | 0.57852 | V | fast_hot | 0.45332 | 0.57852 | met on the schematic |
| largest on-resistance of the signal switches over 0.75 to 2.6 V | at most 2000 | 1225.6 | ohm | slow_cold | 852.8 | 1225.6 | met on the schematic |
| largest on-resistance of the top-plate switches | at most 10000 | 7654.7 | ohm | slow_cold | 5405 | 7654.7 | met on the schematic |
| largest on-resistance of the calibration switches | at most 1000 | 666.56 | ohm | slow_cold | 587.45 | 666.56 | met on the schematic |
| slowest edge of the level shifter | at most 10 | 5.6349 | ns | fast_hot | 5.2175 | 5.6349 | met on the schematic |
| level-shifter current once settled | at most 0.1 | 0.017367 | uA | fast_hot | 2.3403e-06 | 0.017367 | met on the schematic |
| smallest gap between any phase-1 and any phase-2 signal | at least 5 | 7.748 | ns | tt | 7.748 | 8.533 | met on the schematic |
| how long before p1 and p2 their advanced phases turn off | at least 3 | 7.249 | ns | slow_cold | 7.249 | 8.133 | met on the schematic |
| 1 if a gated phase moves during calibration or pulses at a cal edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| phase period | at least 999, at most 1001 | 1000.1 | ns | slow_cold | 1000 | 1000.1 | met on the schematic |
| comparator reads +1 mV as 1 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| comparator reads -1 mV as 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| time for the comparator to resolve 1 mV | at most 100 | 47.176 | ns | slow_cold | 34.235 | 47.176 | met on the schematic |
| reference current that the bench's PMOS mirror delivers into iref, within 2 % of 10 uA | at least 9.8, at most 10.2 | 10.029 | uA | fast_hot | 9.9946 | 10.029 | met on the schematic |
| Newton iterations a simulated cycle of the calibration deck, which sets the time of a sign-off | at most 2000 | 2422.1 |  | slow_cold | 2347.1 | 2422.1 | missed on the schematic |
| the same in the 20 mismatch samples at typical | at most 2000 | 2389.7 |  | tt sample 1 | 2336.9 | 2389.7 | missed on the schematic |

The drawn core alone (`tb/core_loop.spice`, with the bias and the DAC as bench parts):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the hold-phase loop around the drawn OTA and its common-mode feedback, extracted | at least 55 | 71.147 | deg | fast_hot | 71.147 | 77.173 | met |

## Drawn core

The OTA and its CMFB are drawn as one cell, `lausc_core` (`spice/lausc_core.spice`), by the gdstk
script `layout/lausc_core.py`. It is 256.4 um by 221.8 um. The nine OTA arrays are stacked on the
centre line, each in its own tap ring with a dummy finger at both ends. The input pair is a common
centroid (ABBA ABBA in two-finger units) in its own n-well on the tail. The sinks and the second stage
are interdigitated in ABBA order, and the cascodes and loads in ABBAAB, since three fingers a side
allow no common centroid. The Miller capacitors and nulling resistors are mirrored about the centre
line. The CMFB's unit capacitors sit in two rows around its switch rows. A p+ ring on vss closes the
cell, and vdda and vss are strapped on TopMetal2.

The CMFB's control outputs (`cmfb1`, `cmfb2`) and the OTA's common-mode gates (`vcmc1`, `vcmc2`) are
separate pins, which the filter joins, so that `cm_loop` can open either common-mode loop there.

![Layout of lausc_core](doc/lausc_core_layout.png)

The plot is written by `python3 tools/plot_layout.py build/gds/lausc_core.gds doc/lausc_core_layout.png`.

    make layout     # build/gds/lausc_core.gds
    make extract    # Magic's extraction (capacitance only), fingers joined: build/pex/lausc_core.spice
    make rules      # the project's own check of LU.b and the wide-line spacing on the GDS

`signoff/lausc_core.toml` runs the kit's KLayout DRC, LVS by Magic and netgen, and `core_phase_margin`
on the drawn core alone, from the bench `tb/core_loop.spice`. In `signoff/lausc.toml` every bench
simulates the extracted core. Magic writes each finger as a MOS, so `tools/merge_fingers.py` joins the
fingers back into the schematic's devices, which keeps the whole circuit's MOS count and with it the
cost of a Newton iteration. The kit's DRC deck does not flag two wide Metal2 lines that break the
wide-line space, which `make rules` does (`doc/design_notes.rst`).

## Use

You need ngspice 45, Verilator, Python 3.11 with NumPy, gdstk and the klayout module (and matplotlib for
the plots), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every figure of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`.

Run the whole filter at the typical corner (calibration, then a 1 V differential step), which also draws
the step response into `doc/step_response.png`. It takes about 8 to 15 CPU minutes for 187 clock
cycles, since the whole circuit needs some 2,500 Newton iterations a cycle (`doc/simulation_cost.rst`):

    make sim

Run the tests of the measurement code, of the trim search's driver, and of the whole-circuit decks'
clock coverage:

    make test

`make signoff` runs the whole sign-off (`signoff run signoff/lausc.toml`), every bench at every corner.
`.ci/run` installs what it needs, builds (the co-simulation library, the core's GDS and its extraction),
runs the tests and the own layout rules, signs off both configurations and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `lausc_filter_caps.spice` is typed out by `tools/filter_netlist.py` |
| `layout/lausc_core.py` | the gdstk script that draws the OTA and its CMFB |
| `rtl/lausc_cal.sv` | calibration logic; `lausc_cal_cosim.sv` wraps it for ngspice's `d_cosim` |
| `tb/` | plain ngspice benches, one a figure group; `harness.spice` holds the whole-circuit sources and loads, `hold_loop.spice` the hold-phase loop that `ota_loop` and `core_loop` share, and `clock.spice` (typed out by `tools/clock_pwl.py`) its clock |
| `lausc/` | measurement code used by the benches (THD, time constant, offset, trim) |
| `tools/` | generators of the typed-out netlists and the bench clock, the co-simulation build, the plots, `merge_fingers.py`, which joins the extracted fingers, `layout_rules.py`, the own check of LU.b and the wide-line spacing, and `trim_search.py`, the command bench that finds the trim code at 27 C and applies it at -40 and 125 C |
| `tests/` | tests of the measurement code on records with known answers, and of each whole-circuit deck against the bench clock |
| `gmid/` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, made by `make gmid` |
| `signoff/` | the sign-off configurations of the filter and of the drawn core, the locked limits and the pending list |
| `doc/` | design review, design notes and the datasheet's plots |
