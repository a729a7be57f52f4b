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

The tables below come from two runs, named in each. The full table of the
specification's rows, from the last complete sign-off run (commit 6a8a688,
before the margins were closed), is in the datasheet. The figures of the
present circuit come from the `signoff run` of `.ci/run` on a clean clone
of commit ecc4b41 (hohta_comp, hohta_schmitt, hohta_bias and hohta_sense
extracted from their layouts, capacitance only; hohta_taps and hohta_rearm
schematic, with the estimated wire loads of netlist/hohta.spice). That run
ended SIGNOFF FAIL for hohta after 121 minutes on 8 cores shared with other
runs (hohta_core passed): two trim samples, the falling func sweep and one
start-up point at slow_cold solved on the wrong branch of the comparator,
the model bench stopped at every corner, and the 0.5 C supply-step rows
missed. Every one of those rows is in `signoff/pending` with its reason,
and the design notes say what was mended after the run. slow_cold is ss,
1.62 V, high resistors and capacitors, and fast_hot is ff, 1.98 V, low
ones.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trip error after trim, 10 samples | trim.err85_c / err125_c | ±4 C | -1.43 to -0.13 / -1.03 to +0.02 C | -0.68 to -0.18 / -2.58 to -0.08 C (8 samples) | -0.83 to -0.03 / -0.98 to -0.08 C |
| hysteresis | func.hyst85_c / hyst125_c | 4 to 8 C | 6.35 / 6.35 C | 0.05 C, not met (below) / 5.95 C | 6.50 / 5.80 C |
| untrimmed trip, code 16 | func.err85_c / err125_c | ±2 C at tt | -0.08 / -0.13 C | | -0.03 / -0.18 C |
| untrimmed spread, 10 samples (stretch) | func.err85_c / err125_c | ±8 C | -3.03 to +2.43 / -2.98 to +2.73 C | | |
| chatter | chatter.edges85 / edges125 | exactly 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| response, slowest of four | response.*_us | at most 5 us | 1.26 us | 1.43 us | 1.07 us |
| supply current, VDD and VREF | iq.total_ua | at most 12 uA | 5.53 uA | | |
| bias start-up / loop return ratio | bias.start_us / loop_peak | 20 us / 0.8 | 0 to 1.05 us / 0.43 to 0.47 | 0 to 3.10 us / 0.43 to 0.47 | 0 us / 0.43 to 0.47 |
| VBE over 1.62 to 1.98 V, 85 / 125 C (own) | vbe_supply.vbe_shift85_mv / 125 | at most 0.3 mV | 0.237 / 0.249 mV | 0.242 / 0.254 mV | 0.233 / 0.244 mV |
| VBE kick of a re-arm window (own) | rearm_kick.rearm_kick_mv | at most 0.05 mV | 0.24 uV | 0.22 uV | 0.32 uV |
| self-test rise at -40 C (own) | selftest_cold.rise85_us / 125 | at most 5 us | 0.56 / 0.60 us | 1.59 / 1.66 us | 0.45 / 0.49 us |
| self-test, die 2 C under: fall; 0.5 C under: low after (own) | selftest.fall*_us / low*_us | ≤ 10 us / ≥ 100 us | 2.33 to 2.38 / 126.5 us | | |
| re-arm windows, select inputs and TEST (own) | window.*_us, selftest*.window*_us | 6 to 25 us | 8.8 to 13.6 us | 16.8 to 17.0 us | 6.6 to 10.2 us |
| release after a RANGE or TRIM write (own) | rearm.range_release_us / trim_release_us | at most 10 us | 2.56 / 2.02 us | 2.94 / 2.48 us | 1.86 / 1.58 us |
| power-up 2 C under the set point (own) | startup_band.pulses85 / 125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| logic bench, Icarus | logic.failures | 0 | 0 | | |
| setup / hold slack, slow and fast libraries, 5% derate | flow.* | at least 0 | +8.45 / +0.63 ns, +10.61 / +0.16 ns | | |

At slow_cold the falling func sweep of the 85 C range solves every point
inside the band on the released branch, in the CI run and again with the
mended harness (``signoff sim`` of func at slow_cold), so that hysteresis
row is open in `signoff/pending`; the band holds in the transient benches
at slow_cold (response, rearm, self-test). The supply-step rows with the
die 0.5 C inside its trip points are open too (one edge under the set point at tt
and fast_hot, and over the 125 C clear point at slow_cold).

The slow_cold trip errors are those of the eight samples whose sweeps ran;
samples 1 and 8 stopped on the alarm branch in that run, and their own
sweep decks, run again with the mended harness in plain ngspice in
signoff's compatibility mode, read -0.13 / -2.03 C and -0.18 / -0.83 C.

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
