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
Each figure comes from the named bench of `signoff/hohta.toml` at the named
corner, in the `signoff run` of `.ci/run` on a clean clone (iq, startup and
bias were also run alone with `signoff sim`, with the same figures); slow_cold is ss, 1.62 V, high
resistors and capacitors, and fast_hot is ff, 1.98 V, low ones. Trip, chatter
and response benches set the die temperature themselves.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_tt, function (untrimmed, code 16) | func.err85_c / err125_c | ±2 C at tt, ±12 C | -0.03 / -0.38 C | -0.23 / -0.58 C | +0.28 / -0.08 C |
| hysteresis | func.hyst85_c / hyst125_c | 4 to 8 C | 6.40 / 6.30 C | 6.45 / 6.25 C | 6.40 / 6.30 C |
| trip error after trim (no mismatch) | trim.err85_c / err125_c | ±4 C | -0.03 / -0.38 C | -0.23 / -0.58 C | +0.28 / -0.08 C |
| trim code found at 85 C, 1.8 V | trim.code | | 16 | 16 | 16 |
| chatter | chatter.edges85 / edges125 | exactly 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| response, slowest of four | response.*_us | at most 5 us | 0.95 us | 1.09 us | 0.79 us |
| start-up settling, slowest of six temperatures | startup.settle85_us / settle125_us | at most 50 us | 20.2 / 19.4 us | 23.4 / 22.8 us | 21.5 / 15.5 us |
| start-up pulses | startup.pulses85 / pulses125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply current, VDD and VREF | iq.total_ua | at most 12 uA, tt | 5.29 uA | | |
| bias start-up | bias.start_us | at most 20 us | 0 us | 0 us | 0 us |
| bias loop, peak return ratio | bias.loop_peak | at most 0.8 | 0.40 | 0.42 | 0.39 |
| power-up 2 C below the set point (own row) | startup_band.pulses85 / pulses125 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| release after a RANGE or TRIM write (own rows) | rearm.range_release_us / trim_release_us | at most 10 us | 2.02 / 1.43 us | 2.61 / 1.77 us | 1.53 / 1.09 us |
| re-arm window, every select input and edge (own rows) | window.shortest_us / longest_us | 6 to 25 us | 11.4 / 11.6 us | 16.9 / 17.1 us | 7.5 / 7.7 us |
| trim reach, smaller of both ranges (own rows) | trim.reach*_cool_c / reach*_hot_c | at least 12 C | 13.4 / 14.2 C | 13.4 / 14.3 C | 13.4 / 14.3 C |
| trim step, largest and smallest (own rows) | trim.step_max_c / step_min_c | 0.5 to 1 C | 0.92 / 0.89 C | 0.92 / 0.89 C | 0.92 / 0.89 C |
| clear offset (own rows) | trim.clear_units_min / max | 6.9 to 7.1 units | 7.00 / 7.00 | 7.00 / 7.00 | 7.00 / 7.00 |

With mismatch (10 fixed-seed samples at tt, func and trim in `signoff run`),
the untrimmed trip at code 16 lies between -3.9 and +3.0 C of 85 C and
between -4.0 and +2.8 C of 125 C (2.0 C rms), against the ±8 C stretch row.
After the trim the error is -0.63 to +0.13 C at 85 C and -0.83 to -0.33 C at
125 C, against ±4 C, with codes 12 to 20. A 30-sample func run at tt
(`signoff sim`, same seeds first) gives a standard deviation of 2.1 C at
85 C and 2.0 C at 125 C, from -4.6 to +5.7 C, above the 1.3 C that the
input pair was sized for.

The model, the controller, its flow and the layout are not built yet, so
their rows have no figures.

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
established and the supply has cleared a supply check (1.31 to 1.48 V at tt,
ss and ff from -40 to 140 C; bench/blocks/bias_supply.spice, schematic). RDY
falls again when the bias current halves (0.23 to 0.27 us later at tt;
bench/blocks/bias_rdy_fall.spice, schematic) or the supply drops
below the check, and then waits another 20 us, so after a brown-out the
first decision is made against the set tap with VBE settled.

## Commands

The tools come with the machine: xschem, ngspice, and `signoff`, the
project's sign-off command. Python packages are in `requirements.txt`.

    make          # the whole circuit at typical: trip points, errors and hysteresis of both ranges
    make test     # the tests that CI runs (pytest on the measurement code and the generators)

`make signoff` runs `signoff run signoff/hohta.toml`, which CI runs whole.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. `make review` runs the design
review's runs at typical (`doc/design_review.rst`). `make blocks` runs the
block benches of `bench/blocks` at tt, with a log each in `build/blocks`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics; hohta_taps, hohta_bias and hohta_comp are typed out by the scripts beside them, hohta_sense and hohta_schmitt are drawn by hand |
| netlist/ | hohta.spice, the top that joins the leaves with estimated wire loads |
| bench/ | ngspice decks, the trim and bias command benches, measure.py, and the review runs |
| tests/ | pytest for the measurement code and the generators |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| doc/ | design review and design notes |
