# HOHTA

HOHTA is an over-temperature trip IP for a SKY130 microcontroller. It raises
ALARM when the die passes 85 C or 125 C, selected by RANGE, and needs no
clock, so it keeps watch while every clock is stopped in sleep. A pnp_05v5
diode is compared with a tap of a res_high_po string fed from the 1.2 V
reference. A two-stage comparator decides continuously, and its own output
moves its reference input from the set tap to a clear tap 7 units higher
through transmission gates, which gives about 6 C of hysteresis without
loading the diode. A 5-bit trim moves both taps by one unit (about 0.9 C) a
code, and a Schmitt buffer drives ALARM. A self-test input, TEST, puts a
fixed test tap on the comparator and forces ALARM high through the whole
analog path. The comparator, the Schmitt buffer, the bias and the sense
block are drawn in Magic, and every bench simulates them as extracted from
their layouts. A small controller, hohta_ctrl, holds the trim code and range
for software and runs the production trim search and the self-test, and a
Python model fitted to block simulations predicts the trip points and the
trimmed spread. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            VDD
             |
      +-------------+  VBP   +-------------+  VBE
      | hohta_bias  |------->| hohta_sense |-------------+
      | beta mult., |        | pnp_05v5    |             |
      | cascoded    |---+    |  (drawn)    |        +----v-------+
      | RDY: current|   | VBP+-------------+        | hohta_comp |
      | and supply  |   +-------------------------->| 2 stages   | OUT  +---------------+
      |  (drawn)    |                               | lvt PMOS   |----->| hohta_schmitt |--> ALARM
      +-------------+                               | set/clear  |      | Schmitt, held |
       | RDY                                        | gates      |      | low by RDY    |
       +------------------------------------------->|  (drawn)   |      |   (drawn)     |
VREF --+--------------+  VSET                       |            |      +---------------+
 1.2 V | hohta_taps   |---------------------------->|            |             ^
TRIM --| 680 units    |  VCLR                       |            |<--+         | RDY
RANGE -| 64:1 trees   |---------------------------->+------------+   | ARM
TEST --| test tap     |      +--------------+                        |
       +--------------+      | hohta_rearm  |------------------------+
TRIM, RANGE, TEST ---------->| edge detect, |
VBR (bias) ----------------->| ~10 us timer |
                             +--------------+
```

## Results

Whole circuit, with hohta_comp and hohta_schmitt extracted from their
layouts (capacitance only) and the other four blocks as schematics with the
estimated wire loads of netlist/hohta.spice. Each figure comes from the
named bench of `signoff/hohta.toml` at the named corner, in the `signoff
run` of `.ci/run` on a clean clone of commit 6a8a688 (SIGNOFF PASS on both
configurations, exit 0, 25.1 minutes on 8 cores); slow_cold is ss,
1.62 V, high resistors and capacitors, and fast_hot is ff, 1.98 V, low
ones. Trip, chatter, response and supply benches set the die temperature
themselves. The trip error rows have 10 fixed-seed mismatch samples at each
corner.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trip error after trim, 10 samples | trim.err85_c / err125_c | ±4 C | -0.58 to +0.03 / -0.83 to -0.33 C | -1.23 to -0.38 / -1.53 to -0.58 C | -0.23 to +0.42 / -0.53 to +0.32 C |
| hysteresis | func.hyst85_c / hyst125_c | 4 to 8 C | 6.40 / 6.30 C | 6.45 / 6.30 C | 6.45 / 6.35 C |
| chatter | chatter.edges85 / edges125 | exactly 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| response, slowest of four | response.*_us | at most 5 us | 1.25 us | 1.45 us | 1.06 us |
| start-up settling, slowest of six temperatures | startup.settle85_us / settle125_us | at most 50 us | 22.4 / 21.3 us | 24.7 / 24.2 us | 20.4 / 17.4 us |
| start-up pulses | startup.pulses85 / pulses125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply current, VDD and VREF | iq.total_ua | at most 12 uA, tt | 5.29 uA | | |
| function_tt, function (untrimmed, code 16) | func.err85_c / err125_c | ±2 C at tt, ±12 C | +0.08 / -0.28 C | -0.13 / -0.48 C | +0.37 / +0.07 C |
| bias start-up | bias.start_us | at most 20 us | 0 us | 0 us | 0 us |
| bias loop, peak return ratio | bias.loop_peak | at most 0.8 | 0.40 | 0.42 | 0.39 |
| untrimmed spread, 10 samples (stretch) | func.err85_c / err125_c | ±8 C | -3.68 to +2.63 / -3.98 to +2.23 C | | |
| supply steps 1.62 to 1.98 V, 100 ns and 1 us edges (own rows) | supply.*_edges | 0 | 0 | 0 | 0 |
| chatter ripple on the active tap (own rows) | chatter.ripple85_mv / ripple125_mv | 0.95 to 1.05 mV | 0.99 / 0.99 mV | 0.98 / 0.98 mV | 1.00 / 1.00 mV |
| power-up 2 C below the set point (own rows) | startup_band.pulses85 / pulses125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| release after a RANGE or TRIM write (own rows) | rearm.range_release_us / trim_release_us | at most 10 us | 2.38 / 1.87 us | 3.05 / 2.32 us | 1.87 / 1.43 us |
| re-arm window, every select input and edge (own rows) | window.shortest_us / longest_us | 6 to 25 us | 11.4 / 11.7 us | 16.9 / 17.1 us | 7.5 / 7.6 us |
| trim reach, smaller of both ranges (own rows) | trim.reach*_cool_c / reach*_hot_c | at least 12 C | 13.4 / 14.2 C | 13.4 / 14.2 C | 13.4 / 14.3 C |
| trim step, largest and smallest (own rows) | trim.step_max_c / step_min_c | 0.5 to 1 C | 0.92 / 0.89 C | 0.92 / 0.89 C | 0.92 / 0.89 C |
| clear offset (own rows) | trim.clear_units_min / max | 6.9 to 7.1 units | 7.00 / 7.00 | 7.00 / 7.00 | 7.00 / 7.00 |

The trim search found codes 12 to 20 over the 30 samples.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| model agreement, code 16, model minus transistors | model.agree85_c / agree125_c | ±0.5 C at tt | +0.02 / +0.01 C | -0.02 / -0.01 C | +0.01 / -0.02 C |
| trimmed error, model over mismatch (stretch) | model.trimmed_low_c / trimmed_high_c | ±2.5 C | -1.34 to +0.06 C | -1.84 to -0.35 C | -1.07 to +0.40 C |
| logic bench, Icarus | logic.failures | 0 | 0 failures | | |
| setup and hold slack, slow library, 5% derate | flow.setup_slow_ns / hold_slow_ns | at least 0 | +7.82 / +0.63 ns | | |
| setup and hold slack, fast library, 5% derate | flow.setup_fast_ns / hold_fast_ns | at least 0 | +10.67 / +0.16 ns | | |
| routing violations | flow.route_violations | 0 | 0 | | |

The model takes its parameters from block simulations of the same run at
each corner (the diode on its bias, the taps of every code, the
comparator's offset and hysteresis) and is compared with one whole-circuit
temperature sweep at code 16. Its trimmed spread is its own Monte Carlo of
400 samples over spreads from four fixed-seed mismatch runs of each block;
its comparator noise (45 to 53 uV rms) is an estimate from .noise. The
logic and flow rows are not corner-bound and sit at tt. `signoff/pending`
lists the rows that miss and the parts not built yet; it is empty.

The drawn core is checked on its own by `signoff/hohta_core.toml` (kind
analog): zero DRC errors in the kit's KLayout deck and Magic's full rules,
an LVS match for both cells, and one bench on each cell alone with its real
source impedances and its next stage as load. In the same run of `.ci/run`
the comparator decided in 1.06 to 1.30 us (trip) and 0.74 to 0.90 us
(release) at 2 mV of overdrive, and the buffer's hysteresis was 0.36 to
0.47 V over the three corners.

| cell | size | area | picture |
|---|---|---|---|
| hohta_comp | 77.6 x 22.0 um | 1707 um2 | [doc/plots/hohta_comp.png](doc/plots/hohta_comp.png) |
| hohta_schmitt | 9.4 x 5.8 um | 54.5 um2 | [doc/plots/hohta_schmitt.png](doc/plots/hohta_schmitt.png) |

The input pair is ten fingers in one row, D A B B A A B B A D, in its own
n-well tied to the common source and inside a substrate ring; the mirror is
D A B B A D below it; the set and clear gates are mirror images about the
reference input, and their drives run away from VBE.

## Use

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VREF | input | 1.2 V reference, loaded by 2.2 uA |
| TRIM[4:0] | input | trim code, mid code 16; code 0 trips hottest |
| RANGE | input | 0 selects 85 C, 1 selects 125 C |
| TEST | input | self-test: while high, ALARM is forced high through the analog path; raise it only while ALARM is low |
| ALARM | output | high while the die is over the selected threshold |

An edge on RANGE, on any TRIM bit or on TEST forces the comparator onto the
set tap for about 10 us (window and selftest benches in the CI run above),
so the decision is made again against the new set point. While TEST is
high the comparator compares VBE with a fixed test tap (0.898 V, above VBE
at any die temperature), so ALARM rises; when TEST falls the comparator
decides again against its own set tap. TEST must be raised only while ALARM
is low, because an alarm held inside its band would be released early, and
hohta_ctrl refuses a self-test otherwise. ALARM is held low until RDY,
about 20 us after the bias current is established and the supply has
cleared a supply check. With the cascoded bias the check trips at 1.32 to
1.42 V at tt, 1.30 to 1.44 V at ss and 1.34 to 1.41 V at ff from -40 to
140 C, and RDY falls 0.15 to 0.27 us after the bias current halves
(bench/blocks/bias_supply.spice and bias_rdy_fall.spice, plain ngspice on
the bias schematic of commit ecc4b41). RDY then waits another 20 us, so
after a brown-out the first decision is made against the set tap with VBE
settled.

## Commands

The tools come with the machine: xschem, ngspice, Magic, Icarus Verilog,
Yosys, OpenROAD with the kit's OpenROAD-flow-scripts, and `signoff`, the
project's sign-off command; KLayout is used only for the layout pictures.
Python packages (numpy, scipy, matplotlib for the plots, pytest) are in
`requirements.txt`.

    make          # the whole circuit at typical: trip points, errors and hysteresis of both ranges
    make test     # the tests that CI runs (pytest on the measurement code, the model, the bench readers and the generators)

`make signoff` runs `signoff run signoff/hohta.toml`, which CI runs whole
together with `signoff/hohta_core.toml`. Only a last line of `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list. `make layout` writes the GDS of the drawn cells under
build/layout, and `make layout-png` redraws their pictures. Runs too long
for CI are make targets whose results are recorded in the documents:
`make review` runs the design review's cases (`doc/design_review.rst`),
`make crossings` runs the block benches at the crossings of the ranges
(`doc/crossings.rst`), `make model-record` prints the model's trip point of
every code in both ranges at each corner and its trimmed error over 1,000
samples (`doc/model_record.rst`), `make plots` draws the datasheet's plots,
and `make blocks` runs the block benches of `bench/blocks` at tt, with a log
each in `build/blocks`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics; hohta_taps is typed out by the script beside it, the others are edited as schematics |
| netlist/ | hohta.spice, the top that joins the six leaves with estimated wire loads |
| layout/ | one Magic Tcl script for each drawn cell, and the script that draws their pictures |
| bench/ | ngspice decks of the whole circuit and of the bias and sense blocks, the trim, bias and model command benches, measure.py; block benches in blocks/, the drawn cells' benches in core/, the review runs in review/ |
| rtl/ | hohta_ctrl, the controller (SystemVerilog) |
| verilog/ | hohta.v, the pin-level model of the macro |
| tb/ | the Icarus bench of hohta_ctrl around hohta.v, and its command bench |
| flow/ | the OpenROAD flow configuration of hohta_ctrl and the script that runs and times it |
| model/ | the Python model and its record |
| tests/ | pytest for the measurement code, the model, the bench readers, the generators and the crossing runner; planted faults in faults/ |
| signoff/ | the two configurations, the copy of the locked limits, and pending |
| doc/ | datasheet, design review, design notes, crossing runs, model record, plots and the scripts that make the plots and the datasheet's table |
