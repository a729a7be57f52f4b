HOHTA over-temperature trip
===========================

HOHTA raises ALARM while the die is hotter than 85 C or 125 C, selected by
RANGE. It needs no clock, so it keeps watch while every clock of the
microcontroller is stopped, and ALARM can go straight to the power manager
as an asynchronous wake-up. It is built on SKY130 from six blocks: a
beta-multiplier bias, a pnp_05v5 sense diode, a res_high_po tap string
with a 5-bit trim and a range bit, a two-stage comparator whose own output
switches its reference between a set tap and a clear tap, a re-arm timer
and a Schmitt output buffer. A self-test input, TEST, forces ALARM through
the whole analog path. A small controller, hohta_ctrl, holds the trim code
and range for software and runs the production trim search and the
self-test.

::

               VDD
                |
         +-------------+  VBP   +-------------+  VBE
         | hohta_bias  |------->| hohta_sense |-------------+
         | beta mult.  |        | pnp_05v5    |             |
         | start-up    |---+    +-------------+        +----v-------+
         | RDY         |   | VBP                       | hohta_comp |  OUT  +---------------+
         +-------------+   +-------------------------->| set/clear  |------>| hohta_schmitt |--> ALARM
            | RDY                                      | gates      |       +---------------+
            +----------------------------------------->|            |               ^ RDY
   VREF --+--------------+  VSET, VCLR                 |            |<--+
          | hohta_taps   |---------------------------->+------------+   | ARM
   TRIM --| 680 units    |                                              |
   RANGE -| test tap     |     TRIM, RANGE, TEST --> hohta_rearm -------+
   TEST --+--------------+                           (VBR from hohta_bias)

The diode voltage VBE falls by about 1.95 mV/C. The comparator asserts OUT
when VBE drops below the set tap VSET, and its output then connects the
clear tap VCLR, 7 string units (12.4 mV) higher, in place of VSET. ALARM
therefore rises at the set point and falls only when the die has cooled by
the hysteresis, about 6.4 C. Both taps are fractions of VREF, so the
supply does not enter the threshold.

Unless a sentence names another run, every figure in this manual comes from
the run named under Electrical characteristics, in which the comparator,
the Schmitt buffer, the bias and the sense block are simulated from their
extracted layouts and the taps and re-arm blocks from their schematics. The slope and unit above are the model
bench's fit in that run at tt (1.93 to 1.97 mV/C between 85 and 125 C,
1.7615 mV a unit).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 1.2 V reference, loaded by the string of 680 units (about 537 kOhm, 2.2 uA)
   * - TRIM[4:0]
     - input
     - trim code, VDD logic levels; code 16 is mid code and code 0 trips hottest
   * - RANGE
     - input
     - 0 selects 85 C, 1 selects 125 C
   * - TEST
     - input
     - self-test: while high, ALARM is forced high through the analog path; raise it only while ALARM is low
   * - ALARM
     - output
     - push-pull, high while the die is over the selected threshold

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.62 to 1.98 V
   * - reference VREF
     - 1.2 V, source impedance up to 1 kOhm
   * - die temperature
     - -40 to 140 C
   * - TRIM, RANGE and TEST drive
     - VDD logic levels, through up to 1 kOhm
   * - ALARM load
     - one sky130 inv_1 input and 20 fF of wire

Electrical characteristics
--------------------------

Every row below is a row of the specification's locked limits or of the
project's own, with its figure at each corner of ``signoff/hohta.toml``:
tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and
capacitors) and fast_hot (ff, 1.98 V, 140 C, low resistors and
capacitors). The trip, function, chatter, response and supply benches set
the die temperature themselves and take process, supply and passives from
the corner. Rows with samples are fixed-seed mismatch runs, and a range
gives the smallest and largest figure at that corner. In every whole-circuit
bench the comparator, the Schmitt buffer, the bias and the sense block are
simulated from their extracted layouts (capacitance only), and the taps and
re-arm blocks from their schematics, with the estimated wire loads of
``netlist/hohta.spice`` between the blocks. signoff's status reads "met on
the schematic" for a row while any block that its bench simulates has no
layout, and plain "met" once every such block is drawn: the whole-circuit
rows read "on the schematic" until hohta_taps and hohta_rearm are drawn,
while the rows of benches on drawn blocks alone (vbe_supply, bias) read
"met". The model rows come from the Python model fitted to
block simulations at the same corner. The status column is signoff's own.

Inside the hysteresis band the circuit has two stable states, so no figure
rests on a DC point there. Every trip point comes from a DC temperature
sweep in ngspice's standard mode, which carries each point's solution to
the next: a 1 C sweep from outside the band brackets the edge at its
last point before the far side, then a 0.05 C sweep that starts 10 C
beyond the bracket, again outside the band, finds it. A sweep that starts
in the wrong state, on a stopped bias, or flips more than once is refused.
A mismatch sample of the func bench serves the untrimmed spread alone and
sweeps its set points only. The func bench confirms each of its four trip
points with two transient probes 0.1 C either side, each from an
operating point that VREF, moved 5%, puts outside the band.

.. include:: datasheet_table.rst

Trip points and trim
--------------------

The set point at code c and range r is

.. math::

   T_{set}(c, r) = T_r - (c - 16)\,\frac{s}{|dV_{BE}/dT|}

with T_0 = 85 C, T_1 = 125 C and s = 1.765 mV, one unit of the string.
One code moves the trip by 0.89 to 0.92 C, and the trim reaches at least
13.4 C cool and 14.2 C hot of code 16 in both ranges at every corner (trim
bench). The clear point lies 7 units above the set tap at every code.

The three plots below were drawn by ``make plots`` from the runs of commit
bcf308c, before the bias was cascoded and the bias and sense blocks were
drawn, and have not been drawn again since. The trip points and hysteresis
of the present circuit are in the table above.

.. figure:: plots/trip_codes.png

   Set point against trim code, both ranges, at every corner, from the
   model fitted to block simulations (``make plots``).

.. figure:: plots/hysteresis.png

   ALARM against die temperature at code 16, rising and falling sweeps
   around each edge (func bench, tt, extracted core, ``make plots``).

.. figure:: plots/response.png

   ALARM after a 2 C step of the sense voltage across the 85 C set point
   and back across the clear point (response bench, tt, extracted core,
   ``make plots``).

Trim procedure
--------------

The part is trimmed once, at 85 C and 1.8 V, and both ranges keep the
code. The search starts from the powered state with code 16:

1. RANGE = 1 and code 0 for one dwell. The 125 C clear point is far above
   85 C, so any alarm is released.
2. RANGE = 0 at code 0 for one dwell. ALARM must be low, or the part is
   out of range on the hot side.
3. The code steps up by one each dwell. The trim code is the first code
   at the end of whose dwell ALARM is high. Code 31 without a flip means
   the part is out of range on the cool side.

A dwell must be at least 40 us, so that a flip with less than one step of
overdrive is still seen at its own code. hohta_ctrl runs this sequence in
hardware (below). The trip_error rows above give the error after this
trim, found by the same sequence on the transistors, at every corner,
except that the trim bench steps from code 10 after step 2: each code's
edge re-arms the comparator against its own set tap and the set tap rises
with the code, so a part low at code 10 is low at every code under it. A
part that flips at code 10 is searched again from code 1.

Register map
------------

hohta_ctrl (``rtl/hohta_ctrl.sv``) runs from the 50 MHz bus clock and sits
on a simple register bus (bus_sel, bus_write, bus_addr, bus_wdata,
bus_rdata). Registers are 32 bits wide, unused bits read 0 and ignore
writes, and a write takes effect on the clock edge where bus_sel and
bus_write are both high. bus_rdata is registered: a read loads it on the
clock edge and it holds until the next read. A power-on reset (por_n)
clears every field to its reset value, and a system reset (rst_n) clears
every field except TRIM and CTRL.RANGE. Both resets may assert at any
time but must be released in step with the clock, as from the system's
reset synchroniser, because hohta_ctrl has none of its own.

.. list-table::
   :header-rows: 1

   * - offset
     - register
     - bits
     - field
     - access
     - reset
     - system reset
     - function
   * - 0x0
     - CTRL
     - 0
     - RANGE
     - rw
     - 0
     - kept
     - 0 selects 85 C, 1 selects 125 C. Drives RANGE outside a search and returns to RANGE when a search ends.
   * -
     -
     - 1
     - IE
     - rw
     - 0
     - cleared
     - interrupt enable
   * -
     -
     - 2
     - START
     - w, reads 0
     -
     -
     - 1 starts a trim search, ignored while BUSY
   * -
     -
     - 3
     - TEST
     - w, reads 0
     -
     -
     - 1 starts a self-test, ignored while BUSY or together with START
   * - 0x4
     - TRIM
     - 4:0
     - CODE
     - rw
     - 16
     - kept
     - the code on TRIM[4:0]; writes are ignored while BUSY, and during a search it reads the code applied
   * - 0x8
     - STATUS
     - 0
     - ALARM
     - r
     - 0
     - cleared
     - ALARM after the two-flop synchroniser
   * -
     -
     - 1
     - FLAG
     - r, write 1 to clear
     - 0
     - cleared
     - set while the synchronised ALARM is high outside a self-test, and setting wins over clearing; the interrupt is FLAG and IE
   * -
     -
     - 2
     - BUSY
     - r
     - 0
     - cleared
     - search or self-test running; clk_req is this bit
   * -
     -
     - 3
     - DONE
     - r
     - 0
     - cleared
     - the last search found a code; cleared when a search starts
   * -
     -
     - 4
     - FAIL
     - r
     - 0
     - cleared
     - the last search was out of range; cleared when a search starts
   * -
     -
     - 5
     - TEST_DONE
     - r
     - 0
     - cleared
     - the last self-test ran to its end; cleared when a self-test is requested
   * -
     -
     - 6
     - TEST_FAIL
     - r
     - 0
     - cleared
     - the last self-test failed: ALARM was low at the end of TEST, or still high two dwells after it
   * -
     -
     - 7
     - TEST_NOT_RUN
     - r
     - 0
     - cleared
     - the last self-test was refused because the synchronised ALARM was high
   * - 0xC
     - SETTLE
     - 7:0
     - DWELL
     - rw
     - 32
     - cleared
     - dwell of one search step in units of 64 clocks (32 gives 40.96 us at 50 MHz, 0 gives 256 units); a write during a search applies from the next step

ALARM itself goes straight to the power manager as an asynchronous
wake-up and never depends on this logic or on a clock. A search started
with START runs the trim procedure above with one dwell of SETTLE a step.
It ends with DONE and the trim code in TRIM, or with FAIL and TRIM at 0
(ALARM high at code 0, a part that trips too cool) or 31 (no flip, a part
that trips too hot). ALARM rises during every successful search, so
FLAG must be cleared after it. A system reset during a search ends the
search and leaves TRIM and RANGE where the search had them.

A self-test started with TEST runs only while the synchronised ALARM is
low; otherwise it ends at once with TEST_NOT_RUN. It raises the TEST pin
for one dwell and fails unless ALARM is high at the end of it, lowers TEST,
waits two dwells while the comparator decides again against its own set
tap, and fails if ALARM is still high. It then sets TEST_DONE, with
TEST_FAIL for a failure. FLAG ignores ALARM from the start of the test to
its end, so the self-test raises no interrupt on a die 0.5 C or more below
its set point. A write of CTRL during a search or self-test changes only
the RANGE that returns when it ends.

hohta_ctrl has three outputs besides its bus and the macro's TRIM, RANGE
and TEST:

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - irq
     - FLAG and IE, registered
   * - alarm_wake
     - ALARM through one gate, masked while BUSY: the asynchronous wake-up for the power manager
   * - clk_req
     - high from the clock edge that starts a search or self-test to the edge that ends it; the power manager must keep the bus clock running while it is high

alarm_wake needs no clock, and the alarms that a search or a self-test
raises on purpose never reach it. Its mask is clocked state, so a stopped
clock would hold it for the whole sleep and could leave TEST high: the
power manager must therefore honour clk_req, and firmware must not stop
the clock while BUSY is set.

Firmware
--------

Restore TRIM, then RANGE, before anything else after any reset, before the
interrupt is enabled. hohta_ctrl keeps TRIM and RANGE through every reset
but power-on, so that a system reset does not return TRIM to 16. Any edge
on TRIM or RANGE re-arms the comparator: it forces the set tap for the
re-arm window (6.5 to 17.0 us at the three corners of the table, shorter
with fast transistors at low supply and longer with slow transistors at
high supply) and a valid alarm drops for that time if the new code does
not trip. Write TRIM once, with its final value, and ignore ALARM and the
sticky flag for 25 us after any write of TRIM or RANGE.

Self-test
---------

While TEST is high, hohta_taps puts a fixed test tap on the comparator's
set input in place of the set tree, and hohta_rearm holds ARM low, so the
comparator compares VBE with the test tap through its set gate. The test
tap lies above VBE at any die temperature from -40 to 140 C, so ALARM
rises. When TEST falls, its edge opens a re-arm window like a TRIM edge,
and the comparator decides again against its own set tap, so ALARM falls
within the window on a die 0.5 C or more below its set point (selftest
rows). Closer to the set point the decision can outlast the window. ALARM
then stays high until the die cools past the clear point, the self-test
reads TEST_FAIL, and FLAG is set when it ends.

The test proves that the diode is not open, that the bias runs, that the
comparator decides through its set gate, and that the Schmitt buffer and
ALARM can go high and come back low. It does not exercise the clear gate,
the clear tree or the hysteresis, which the hysteresis rows prove at
design and the trim search does not. The re-decision after the test is
made against the set tap, which is right only for an alarm that was low
before it: an alarm held high inside its band would be released early, so
TEST is raised only while ALARM is low, and an alarm already high has
shown its path by tripping.

Power-up, supply dips and mode changes
--------------------------------------

ALARM is held low until RDY. RDY rises about 20 us after the bias current
has been established and VDD has cleared a supply check (1.32 to 1.41 V at
tt from -40 to 140 C, bench/blocks/bias_supply.spice in plain ngspice on the
schematic of commit 7c8f298; 1.31 to 1.48 V over tt, ss and ff in design
review R24), and the first decision after RDY is made against the
set tap, so a die inside the hysteresis band at power-up starts with ALARM
low. After a 10 us ramp of VDD and VREF, ALARM settles to its final state
within 25 us at every corner from -40 to 140 C, with no pulse of the
opposite state.

RDY falls 0.23 to 0.27 us after the bias current halves (tt, -40 to
140 C, bench/blocks/bias_rdy_fall.spice in the same way), or when VDD falls
below the supply check. ALARM is then low, which is harmless because the
microcontroller is in brown-out reset, and the part starts again as at
power-up, so a die inside the hysteresis band comes back with ALARM low.
VDD steps between 1.62 and 1.98 V with 100 ns and 1 us edges move no ALARM
edge with the die 1 C inside its set or clear point. With the die 0.5 C
inside a trip point a step can still move ALARM: one edge under the 125 C
set point at tt and fast_hot, under the 85 C set point at fast_hot, and
over both clear points at slow_cold, in the CI run of commit fbf9f9b. The
cause is the diode voltage itself: while the bias settles after a 100 ns
step, VBE moves 1.63 to 1.71 mV (about 0.85 C) outside its settled value
(vbe_step rows, design review R50), against the 0.2 mV budgeted for it.
These rows are open until the bias follows a fast step. Over the same
supply range the settled diode voltage moves by less than 0.3 mV
(0.15 C).

A change of RANGE re-arms the comparator, so the new range decides against
its own set point. A die at 121 C with RANGE 0 and ALARM high releases when
RANGE goes to 1, and a die at 100 C asserts when RANGE goes from 1 to 0.

The re-arm timer draws its current from a bias leg of its own (VBR), so a
re-arm window moves the diode voltage by less than 1 uV (rearm_kick row),
and a TRIM or RANGE write does not disturb the threshold it re-arms.

Layout
------

The comparator, the Schmitt buffer, the bias and the sense block are drawn
by Magic Tcl scripts on the kit's device generators (``layout/``). In
hohta_comp the input pair is ten fingers in one row, D A B B A A B B A D,
in its own n-well tied to the common source and inside a substrate ring.
The mirror load is D A B B A D below it, and the set and clear gates are
mirror images about the reference input, in a well of their own on the
quiet rail, with their drives run away from VBE. In hohta_bias the loop's
mirrors are interdigitated with dummies and the resistor is a row of
identical res_high_po units. In hohta_sense the kit's pnp_05v5 sits beside
its four-unit mirror and cascodes, with the VBE decoupling beside the
diode. Every drawn cell is DRC clean and matches its schematic
(``signoff/hohta_core.toml``). The taps and re-arm blocks are not drawn
yet, nor is the top level, whose inter-block wires are estimated loads in
``netlist/hohta.spice``.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
   * - hohta_comp
     - 102.1 x 22.5 um
     - 2297 um2
   * - hohta_schmitt
     - 9.4 x 5.8 um
     - 54.5 um2
   * - hohta_bias
     - 121.0 x 77.0 um
     - 9313 um2
   * - hohta_sense
     - 67.8 x 60.6 um
     - 4107 um2

Ports are labelled in the top cell of each layout, on metal 2 in hohta_comp
and hohta_sense, on metal 1 in hohta_schmitt, and on metal 2 (VDD, VBP) and
metal 3 (VSS, VBR, RDY) in hohta_bias, in um from the cell origin:

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - x
     - y
   * - hohta_comp
     - VBE
     - 7.5
     - 9.7
   * - hohta_comp
     - VSET
     - 34.7
     - 19.6
   * - hohta_comp
     - VCLR
     - 37.3
     - 19.6
   * - hohta_comp
     - VBP
     - 45
     - 9.7
   * - hohta_comp
     - OUT
     - 68.67
     - 19.6
   * - hohta_comp
     - RDY
     - 70.9
     - 9.7
   * - hohta_comp
     - ARM
     - 72.1
     - 10.2
   * - hohta_comp
     - VDD
     - 75
     - 22.6
   * - hohta_comp
     - VSS
     - 76.3
     - 0.5
   * - hohta_schmitt
     - IN
     - 1.6
     - 2.68
   * - hohta_schmitt
     - RDY
     - 7.9
     - 2.68
   * - hohta_schmitt
     - ALARM
     - 8.82
     - 2.23
   * - hohta_schmitt
     - VDD
     - 0.2
     - 5.44
   * - hohta_schmitt
     - VSS
     - 0.2
     - 0.24
   * - hohta_bias
     - VDD
     - 1.85
     - 74.1
   * - hohta_bias
     - VBP
     - 17.73
     - 75.6
   * - hohta_bias
     - VBR
     - 28.3
     - 77.1
   * - hohta_bias
     - VSS
     - 54.3
     - 65.7
   * - hohta_bias
     - RDY
     - 67.09
     - 74.6
   * - hohta_sense
     - VDD
     - 10
     - 60
   * - hohta_sense
     - VBP
     - 10
     - 52.8
   * - hohta_sense
     - VBE
     - 45
     - 61
   * - hohta_sense
     - VSS
     - 60
     - 50.05

.. figure:: plots/hohta_comp.png

   hohta_comp (``make layout-png``).

.. figure:: plots/hohta_schmitt.png

   hohta_schmitt (``make layout-png``).

.. figure:: plots/hohta_bias.png

   hohta_bias (``make layout-png``).

.. figure:: plots/hohta_sense.png

   hohta_sense (``make layout-png``).
