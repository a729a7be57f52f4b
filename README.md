# HOHTA

HOHTA is an over-temperature trip IP for a SKY130 microcontroller. It raises
ALARM when the die passes 85 C or 125 C, selected by RANGE, and needs no
clock, so it keeps watch while every clock is stopped in sleep. A pnp_05v5
diode is compared with a tap of a res_high_po string fed from the 1.2 V
reference. A two-stage comparator decides continuously, and its own output
moves its reference input from the set tap to a clear tap 7 units higher
through transmission gates, which gives about 6 C of hysteresis without
loading the diode. A 5-bit trim moves both taps by one unit (about 0.9 C) a
code, and a Schmitt buffer drives ALARM.

```
            VDD
             |
      +-------------+  VBP   +-------------+  VBE
      | hohta_bias  |------->| hohta_sense |-------------+
      | beta mult.  |        | pnp_05v5    |             |
      | start-up    |---+    +-------------+        +----v-------+
      | RDY timer   |   | VBP                       | hohta_comp |
      +-------------+   +-------------------------->| 2 stages   | OUT  +---------------+
         | RDY                                      | lvt PMOS   |----->| hohta_schmitt |--> ALARM
         +----------------------------------------->| set/clear  |      | Schmitt, held |
VREF --+--------------+  VSET                       | gates,     |      | low by RDY    |
 1.2 V | hohta_taps   |---------------------------->| re-arm on  |      +---------------+
       | 680 units    |  VCLR                       | RANGE/TRIM |              ^
TRIM --| 64:1 trees   |---------------------------->| edges      |              | RDY
RANGE -+--------------+          TRIM, RANGE ------>+------------+              |
```

## Results

Whole circuit, schematic with estimated wire loads (no layout is drawn yet).
Each figure comes from the `signoff sim` run of the named bench of
`signoff/hohta.toml` at the named corner; slow_cold is ss, 1.62 V, high
resistors and capacitors, and fast_hot is ff, 1.98 V, low ones. Trip, chatter
and response benches set the die temperature themselves.

RESULTS_TABLE

Rows that miss, and parts not built yet, are listed with their reasons in
`signoff/pending`.

## Use

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VREF | input | 1.2 V reference, loaded by 2.2 uA |
| TRIM[4:0] | input | trim code, mid code 16; code 0 trips hottest |
| RANGE | input | 0 selects 85 C, 1 selects 125 C |
| ALARM | output | high while the die is over the selected threshold |

An edge on RANGE or on any TRIM bit forces the comparator onto the set tap
for about 11 us, so the decision is made again against the new set point.
ALARM is held low until RDY, about 20 us after the bias current is
established.

## Commands

The tools come with the machine: xschem, ngspice, and `signoff`, the
project's sign-off command. Python packages are in `requirements.txt`.

    make          # the whole circuit at typical: trip points, errors and hysteresis of both ranges
    make test     # the tests that CI runs (pytest on the measurement code and the generators)

`make signoff` runs `signoff run signoff/hohta.toml`, which CI runs whole.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. `make review` runs the design
review's runs at typical (`doc/design_review.rst`).

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics; hohta_taps, hohta_bias and hohta_comp are typed out by the scripts beside them, hohta_sense and hohta_schmitt are drawn by hand |
| netlist/ | hohta.spice, the top that joins the leaves with estimated wire loads |
| bench/ | ngspice decks, the trim and bias command benches, measure.py, and the review runs |
| tests/ | pytest for the measurement code and the generators |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| doc/ | design review and design notes |
