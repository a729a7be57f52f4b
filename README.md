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

The figures below come from `.ci/run` on a clean clone of commit e209a4b,
which took 17.0 minutes on 8 cores (6,923 CPU-seconds) and exited 0; the
run of commit fbf9f9b before it read the same value for every row in 14.7
minutes.
`signoff run signoff/hohta.toml` ended SIGNOFF OPEN: 75 of its 81 spec
items met, and the six that are not are the rows in `signoff/pending`
(the VBE step rows and the supply steps with the die 0.5 C inside a trip
point, design review R50), every planted fault caught (5 of 5) and the
lock matched; `signoff run signoff/hohta_core.toml` ended SIGNOFF PASS.
hohta_comp, hohta_schmitt, hohta_bias and hohta_sense are simulated as
extracted from their layouts (capacitance only), hohta_taps and hohta_rearm
from their schematics with the estimated wire loads of netlist/hohta.spice,
so signoff reads the whole-circuit rows "met on the schematic". slow_cold
is ss, 1.62 V, high resistors and capacitors; fast_hot is ff, 1.98 V, low
ones. Every figure of the run, row by row, is in the datasheet's table.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trip error after trim, 10 samples | trim.err85_c / err125_c | ±4 C | -0.83 to -0.08 / -0.98 to -0.08 C | -0.98 to -0.23 / -0.98 to -0.38 C | -0.73 to -0.08 / -0.83 to -0.13 C |
| hysteresis | func.hyst85_c / hyst125_c | 4 to 8 C | 6.45 / 6.35 C | 6.40 / 6.30 C | 6.45 / 6.35 C |
| untrimmed trip, code 16 | func.err85_c / err125_c | ±2 C at tt, ±12 C | +0.03 / -0.13 C | +0.13 / +0.03 C | -0.03 / -0.13 C |
| untrimmed spread, 10 samples (stretch) | func.err85_c / err125_c | ±8 C | -1.63 to +3.48 / -1.68 to +3.28 C | | |
| probes 0.1 C either side of each trip (own) | func.probe_misses85 / 125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| chatter | chatter.edges85 / edges125 | exactly 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| response, slowest of four | response.*_us | at most 5 us | 1.27 us | 1.42 us | 1.07 us |
| start-up settling, -40 to 140 C | startup.settle*_us | at most 50 us | 21.8 us | 24.1 us | 18.2 us |
| supply current, VDD and VREF | iq.total_ua | at most 12 uA | 5.53 uA | | |
| model against the circuit, code 16 | model.agree85_c / agree125_c | ±0.5 C | -0.01 / -0.01 C | | |
| trim reach, hot / cool side (own) | trim.reach*_c | at least 12 C | 14.4 to 14.6 / 13.5 to 13.8 C | 14.4 to 14.6 / 13.5 to 13.8 C | 14.3 to 14.6 / 13.6 to 13.8 C |
| VBE over 1.62 to 1.98 V, settled (own) | vbe_supply.vbe_shift85_mv / 125 | at most 0.3 mV | 0.237 / 0.249 mV | 0.240 / 0.252 mV | 0.235 / 0.247 mV |
| VBE through a 100 ns supply step (own) | vbe_step.*_mv | at most 0.2 mV | 1.67 / 1.68 mV, open | 1.63 / 1.64 mV, open | 1.69 / 1.71 mV, open |
| supply steps, die 1 C / 0.5 C inside (own) | supply.*_edges | 0 | 0 / one edge under the 125 C set point, open | 0 / one edge over each clear point, open | 0 / one edge under each set point, open |
| self-test rise at -40 C (own) | selftest_cold.rise85_us / 125 | at most 5 us | 0.57 / 0.61 us | 1.62 / 1.61 us | 0.45 / 0.49 us |
| self-test fall, die 2 C under (own) | selftest.fall85_us / 125 | at most 10 us | 2.32 / 2.38 us | 3.42 / 3.15 us | 1.78 / 1.78 us |
| re-arm windows (own) | window.*_us | 6 to 25 us | 10.6 to 10.9 us | 16.8 to 17.0 us | 6.5 to 6.7 us |
| VBE kick of a re-arm window (own) | rearm_kick.rearm_kick_mv | at most 0.05 mV | 0.24 uV | 0.26 uV | 0.31 uV |
| power-up 2 C under the set point (own) | startup_band.pulses85 / 125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| logic bench, Icarus | logic.failures | 0 | 0 | | |
| setup / hold slack, slow and fast libraries, 5% derate | flow.* | at least 0 | +8.45 / +0.63 ns, +10.61 / +0.16 ns | | |

Every trip point is found by a DC temperature sweep that carries each
point's solution to the next and starts outside the hysteresis band (no
figure rests on a DC point inside it), and func confirms its four trips at
each corner with transient probes 0.1 C either side. The trim bench runs
the production search on the transistors at 85 C and 1.8 V, stepping from
code 10 (a part that flips there is searched again from code 1), then
sweeps the trimmed part at the corner's supply. The model takes its
parameters from block simulations of the same run at each corner and is
compared with the whole circuit at code 16; its comparator noise (44 to 53
uV rms) is an estimate from .noise. The logic and flow rows are not
corner-bound and sit at tt.

### CI time

The specification aims `.ci/run` at 30 minutes on 8 cores, about 14,000
CPU-seconds, with the early-warning channel still to come, so every bench
of `signoff/hohta.toml` has a CPU budget (doc/bench_times.py), and the
faults and `signoff/hohta_core.toml` have 800 and 600 between them. The
CPU-seconds below are the sums of each bench's run times in the same CI
run (`python3 doc/bench_times.py build/signoff/hohta/spec`), each run one
single-threaded process on its own core. The spec check took 869 s of wall
time, the five faults 123 s and all of hohta_core's checks 11 s.

| bench | runs | CPU-seconds | budget |
|---|---|---|---|
| trim | 33 | 2882 | 4500 |
| startup | 18 | 837 | 1500 |
| func | 13 | 601 | 1200 |
| supply | 3 | 453 | 1100 |
| model | 3 | 383 | 1000 |
| response | 3 | 255 | 500 |
| selftest | 3 | 296 | 450 |
| chatter | 3 | 174 | 300 |
| flow | 1 | 111 | 300 |
| rearm | 3 | 166 | 300 |
| selftest_cold | 3 | 133 | 300 |
| startup_band | 3 | 192 | 300 |
| window | 3 | 114 | 300 |
| bias | 12 | 43 | 150 |
| iq | 1 | 26 | 100 |
| logic | 1 | 3 | 100 |
| rearm_kick | 3 | 33 | 70 |
| vbe_step | 3 | 26 | 60 |
| taps | 3 | 31 | 50 |
| vbe_supply | 3 | 2 | 20 |
| all | 118 | 6762 | 12600 |

The drawn core is checked on its own by `signoff/hohta_core.toml` (kind
analog): zero DRC errors in the kit's KLayout deck and Magic's full rules,
an LVS match for each of the four cells, and one bench on each cell alone
with its real source impedances and its next stage as load. In the same
CI run the comparator decided in 1.07 to 1.31 us (trip) and 0.74 to 0.88
us (release) at 2 mV of overdrive, and the buffer's hysteresis was 0.40 to
0.47 V over the three corners.

| cell | size | area | picture |
|---|---|---|---|
| hohta_comp | 102.1 x 22.5 um | 2297 um2 | [doc/plots/hohta_comp.png](doc/plots/hohta_comp.png) |
| hohta_schmitt | 9.4 x 5.8 um | 54.5 um2 | [doc/plots/hohta_schmitt.png](doc/plots/hohta_schmitt.png) |
| hohta_bias | 121.0 x 77.0 um | 9313 um2 | [doc/plots/hohta_bias.png](doc/plots/hohta_bias.png) |
| hohta_sense | 67.8 x 60.6 um | 4107 um2 | [doc/plots/hohta_sense.png](doc/plots/hohta_sense.png) |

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
set tap for 6.5 to 17 us at the three corners (window and selftest benches
in the CI run above), so the decision is made again against the new set
point. While TEST is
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
| layout/ | one Magic Tcl script for each drawn cell, procs.tcl with the placement and labelling procedures that three of them share, and the script that draws their pictures |
| bench/ | ngspice decks of the whole circuit and of the bias and sense blocks, the trim, bias and model command benches, measure.py; block benches in blocks/, the drawn cells' benches in core/, the review runs in review/ |
| rtl/ | hohta_ctrl, the controller (SystemVerilog) |
| verilog/ | hohta.v, the pin-level model of the macro |
| tb/ | the Icarus bench of hohta_ctrl around hohta.v, and its command bench |
| flow/ | the OpenROAD flow configuration of hohta_ctrl and the script that runs and times it |
| model/ | the Python model and its record |
| tests/ | pytest for the measurement code, the model, the bench readers, the generators and the crossing runner; planted faults in faults/ |
| signoff/ | the two configurations, the copy of the locked limits, and pending |
| doc/ | datasheet, design review, design notes, crossing runs, model record, plots and the scripts that make the plots and the datasheet's table |
