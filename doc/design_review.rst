Design review
=============

The plan was reviewed four times before and during the first circuit. The
first review found R1 to R9, a second reading of the plan found R10 to R13,
and the change of the plan made while the first circuit was built (680 units,
a 10 us re-arm window opened by RANGE and TRIM edges, the self-cascode sense
mirror, new benches) was reviewed by a reviewer given only the specification
and the changed plan, who found R14 to R23. R24 was found in a run. The
supply check that fixes it was reviewed the same way, on the plan as
changed for it, and that review found R25 to R31. R32 came from the R25
runs. The check as built was reviewed once more by a reviewer new to it,
who found R33 to R37. The plan was then brought up to the first circuit
and changed (the re-arm timer in a leaf of its own, a supply-step
requirement, mismatch at every corner), and a reviewer given only the
specification and the changed plan found R38 to R40. R41 and R42 came from
the runs that closed R40, and R43 from the comparison of the model with the
trim search. The fix of R40 stays inside hohta_taps and
hohta_sense and changes no block, port or budget of the plan, and it was not
reviewed by a separate reviewer. Once the specification was built, the plan
was changed to add the self-test and early-warning modes and to close R41
to R43, and one reviewer given only the specification, the changed plan
and the circuit as built found R44 to R47. The fixes of R41 to R43 and the
self-test follow that plan: the cascode stays inside hohta_bias, VBR is
the port the plan gives, and the quiet rail of R42 stays inside
hohta_comp. The margins and the self-test as built were then reviewed
against the circuit and its runs (R48 to R52), and the plan's change that
followed (trip points of a bistable loop, a CI budget, the supply-step
paragraph) was reviewed by one reviewer given the specification, the
changed plan, this table and the tool notes, who found R53 to R57. Each
entry names the test or run that covers it, and says plainly what is not
run yet. Figures name the run that
made them: a row of ``signoff/hohta.toml`` run with ``signoff sim`` at the
corner given, where hohta_comp and hohta_schmitt are extracted from their
layouts; a make target of the review runs in ``bench/review/review.toml``,
which are schematic; or a block bench run by ``make crossings``
(``doc/crossings.rst``), plain ngspice on the schematic of commit 4718f98.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - During the supply ramp VBE is near 0 V, so the comparator asserts and
       selects the clear tap. A die inside the band (82 C, 122 C) then stays
       in alarm after start-up, and a cold start pulses if RDY rises before
       VBE has settled.
     - The set gate is forced and ALARM held low while RDY is low. RDY rises
       12 to 33 us after the bias current is established (bias block runs).
     - startup rows at -40, 27, 82, 100, 122 and 140 C, both ranges, every
       corner; startup_band rows (R12)
   * - R2
     - high
     - A part 10 C cold is in alarm at 85 C with code 16; searching from code
       0 against the latched clear tap never releases.
     - The search applies RANGE 1 at code 0 for one dwell, then RANGE 0, and
       steps up with 41 us dwells. A RANGE or TRIM edge also re-arms the
       comparator (R10, R11).
     - trim bench (the search from power-up at code 16, every corner);
       ``make review-trim`` at die 97 C and 73 C, tt; logic bench
       (hohta_ctrl's search on parts that trip 10, 13 and 14 C cool and
       start latched at code 16)
   * - R3
     - high
     - The chatter and response benches started inside the band, where
       either state is stable, so they could read 0 edges or a false delay.
     - Each case is brought to its state from outside the band and checked
       there. Edges count only inside the stimulus window, and a wrong start
       or a missing edge leaves the figure out, so the row fails.
     - chatter and response rows; tests/test_measure.py (edge counter, delay,
       wrong start, missing edge)
   * - R4
     - high
     - res_high_po heads carry no temperature coefficient, so long coarse
       segments do not track the fine units.
     - Every segment is one identical unit (w 1.41 um, l 2.2 um), 680 in
       all. Taps are placed from the whole circuit's simulated VBE.
     - trim rows at slow_cold (res high) and fast_hot (res low);
       ``make crossings``: the string alone (taps_dc) at high and low
       resistors, 85 C and 125 C, puts the code-16 set taps of both ranges
       within 0.3 mV of each other, which is VREF's 1 kOhm source carrying
       1.9 to 2.6 uA
   * - R5
     - high
     - A pfet_01v8 pair has no tail headroom at ss, -40 C and 1.62 V.
     - pfet_01v8_lvt pair in its own n-well, lvt mirror. The tail Vdsat is
       0.157 V at ss and -40 C, over the 0.12 V aimed at, because the four
       tail devices copy the bias unit; with the taps at 0.6 V or less the
       tail keeps 0.24 V, and the comparator block's decision takes 0.80 us
       there.
     - response and startup rows at slow_cold; ``make crossings`` at ff,
       1.62 V and 140 C: the pair keeps 0.165 V of saturation margin at a
       0.45 V input and decides in 0.96 us (trip) and 0.70 us (release) at
       2 mV of overdrive (comp_headroom, comp_decide)
   * - R6
     - medium
     - A dip 1.8 V to 1.1 V for 2 us stops the bias while RDY stays high,
       and the comparator latches on the clear tap.
     - RDY falls when the mirrored bias current drops below half or when
       VDD falls below the supply check (1.31 to 1.48 V), so it falls in
       this dip. ALARM is then held low and the set gate forced, and RDY
       rises 20 us after the supply is back.
     - ``make review-dip`` at 70, 80 and 100 C, tt (results below)
   * - R7
     - medium
     - The 125 C budget did not close.
     - Untrimmed error held small by design, range spacing a whole number of
       units, 45 us dwell, self-cascode sense mirror.
     - func and trim rows at every corner; mismatch samples at tt, where the
       trimmed error is -0.63 to +0.13 C at 85 C and -0.83 to -0.33 C at
       125 C (trim, signoff run in CI, 10 samples)
   * - R8
     - medium
     - The trim table read as if code 0 tripped coolest, and the kit's slope
       shrinks the cool-side reach.
     - Code 0 trips hottest. The step is chosen from the simulated slope.
     - trim reach and step rows; tests/test_model.py (code 0 trips
       hottest, ALARM low at 85 C with code 0); logic bench (searches on
       hohta_ctrl around verilog/hohta.v)
   * - R9
     - high
     - At 121 C on the 85 C range, RANGE to 1 leaves the comparator on the
       125 C clear point, so ALARM stays high below the threshold.
     - A RANGE edge forces the set gate for the re-arm window (11.4 us at
       tt).
     - ``make review-range`` (121 C and 100 C, tt); rearm_range row at every
       corner
   * - R10
     - high
     - Second review, case 1: after a RANGE edge on a die 1 C below the
       125 C set point, a 2 us window ends before the decision, so the clear
       tap is selected again and ALARM stays high.
     - The window is about 10 us, at least 6 us at every corner.
     - rearm_range row (1 C below this corner's own 125 C set point) and
       window rows, every corner
   * - R11
     - high
     - Second review, case 2: a part powered up at code 16 inside the band
       of its stored code stays in alarm after firmware loads that code,
       because only a RANGE edge re-armed the comparator.
     - An edge on any TRIM bit opens the same window. hohta_comp has TRIM
       inputs. The Verilog model is not built yet and must follow the rule.
     - rearm_trim row (code 16 to 8, 1 C below the set point of code 8),
       every corner
   * - R12
     - medium
     - Second review, case 3: 82 C and 122 C lie inside the bands only at
       typical, so no corner tests an in-band start.
     - A start-up run 2 C below each corner's own simulated set point, both
       ranges, where ALARM must stay low.
     - startup_in_band rows, every corner
   * - R13
     - medium
     - Second review, case 4: 760 units give 0.79 C steps and 11.8 C of
       cool-side reach, and no figure measures the reach.
     - 680 units. The trim bench measures both reaches and the largest and
       smallest step from the tap voltages and the diode's simulated voltage.
     - trim_reach, trim_step and trim_step_order rows, every corner
   * - R14
     - high (reported)
     - Changed-plan review: at a -40 C corner the response and chatter
       benches cannot place VBE at the trip point.
     - Not a fault of the benches: they set the die to 85 C or 125 C and take
       only process, supply and resistor corners from the corner, as the
       limits file states. The plan now says so.
     - chatter and response decks
   * - R15
     - medium (reported)
     - func and trim both report err85_c, and startup and startup_band both
       report pulses85, so one could hide the other.
     - Not a fault: signoff names figures by bench (func.err85_c,
       trim.err85_c), and each row names its bench.
     - signoff/hohta.toml
   * - R16
     - medium (reported)
     - startup_band could pass while the part is stuck in alarm, since a
       stuck waveform has no complete pulse.
     - Already handled: every rising edge counts as a pulse, and a final
       state other than the expected one fails the figure. Runs last 110 us.
     - tests/test_measure.py (startup cases)
   * - R17
     - medium
     - The rearm bench toggles only TRIM bits 4 and 3 and never measures the
       window, so a detector on the wrong input or a window shorter than a
       decision can pass.
     - The window bench toggles each of the six select inputs alone, both
       edges, and measures every window; each edge must open exactly one.
       The trim case now runs at 1 C of overdrive.
     - rearm_window rows, every corner
   * - R18
     - medium
     - Reach and step from the tap voltages cannot see a swapped select bit
       in one tree, and the clear offset is measured nowhere.
     - Already partly handled: a swapped bit shows as a negative step in the
       set tree (trim_step_order). The span run now also reads VCLR for all
       64 leaves and holds VCLR minus VSET to 7 units.
     - trim_clear_offset and trim_step_order rows; tests/test_trim_bench.py
   * - R19
     - low
     - A supply dip that stops the bias releases an alarm for a die inside
       the band, and it does not return until the die passes the set point.
     - Accepted and to be stated in the datasheet: the part is in brown-out
       reset during such a dip. Run at tt and 82 C (``make review-band``):
       ALARM was high with VBE 5.9 mV over VSET, a 2 us dip to 0.6 V
       released it, and it stayed low to the end of the run, 150 us later.
     - deep_dip rows (R24) for the dip itself; dipband review run
   * - R20
     - low
     - The bias current rises with temperature, so the range spacing is
       44.4 units, not a whole number, leaving up to 0.45 C at 125 C.
     - Taps placed from the whole circuit's VBE. The budget term is 0.45 C.
     - trip_error_125 rows
   * - R21
     - low, open
     - The untrimmed spread claim needs a larger pair.
     - The pair is 48 um2 per device; the block's 40-sample run gives 2.6 mV
       rms offset. The whole circuit's untrimmed trip at code 16 spreads from
       -3.9 to +3.0 C (2.0 C rms) over 10 samples at tt (func, signoff run
       in CI), and 30 samples (signoff sim) give a standard deviation of
       2.1 C, from -4.6 to +5.7 C. The revision before the supply check
       drew other samples, which gave -1.5 to +2.4 C over ten. The spread
       is inside the ±8 C stretch row but above the 1.3 C the pair was
       sized for. Mismatch in one block at a time, 10 seeds each, plain
       ngspice at tt on the schematic of commit 4718f98 (``make review-spread``): comparator 1.36 C, bias
       0.79 C, sense 0.25 C, taps 0.17 C standard deviation, and 1.49 C
       with every block. The comparator's offset (about 2.7 mV rms in the
       whole circuit) and the bias current, which the sense mirror copies,
       make up the spread; a larger pair and a larger bias unit would shrink
       it, and the trim removes both at 85 C.
     - spread rows (stretch), 10 samples at tt; review-spread
   * - R22
     - low
     - The plan's slope (1.7 to 2.0 mV/C), 85 C tap (0.64 V), tail headroom
       (0.25 V) and hysteresis (11 mV) disagree with the kit.
     - The project documents give 2.0 to 2.07 mV/C, 0.567 V, 0.19 to 0.24 V
       and 12.35 mV.
     - this document and the README
   * - R23
     - low
     - No run crosses the resistor corners with the MOS corners, which moves
       the diode's saturation current and the bias resistor.
     - The locked corners pair ss with high resistors and ff with low ones.
       The block benches also run at ss with low resistors and capacitors
       and at ff with high ones, both at 1.62 V, and every block works
       there (``doc/crossings.rst``). The shortest re-arm window is 9.2 us
       (ss, low resistors), the Schmitt buffer draws 0.46 uA of leakage at
       ff and 140 C, and the bias starts and raises RDY 15 to 24 us after
       the ramp.
     - ``make crossings``
   * - R24
     - high
     - Found while the first circuit was run: a 2 us dip to 0.6 V at 80 C
       (tt) left ALARM high for good. The lvt beta multiplier keeps its
       current down to about 0.6 V, so RDY stayed high while the sense
       diode starved and VBE sagged 38 mV (design notes).
     - RDY also falls below a supply check, and the fault empties the RDY
       timer. The check is a pfet_01v8 of W = 0.42 um, L = 16 um against
       half a unit, near its zero-temperature-coefficient point, and trips
       at 1.31 to 1.48 V at tt, ss and ff from -40 to 140 C, and at 1.29 to
       1.54 V with the resistor corners crossed (R33).
     - deep_dip rows of ``bench/review/review.toml`` at tt;
       bench/blocks/bias_supply.spice at tt, and by hand at ss and ff
   * - R25
     - high
     - Supply-check review of a first check (a second pnp_05v5 plus the vsg
       of a pfet_01v8_lvt): its trip fell to 0.64 to 0.70 V at the fast
       corner when hot, below the comparator's working supply. At 122 C on
       the 125 C range, with the die inside the band, 20 us dips from
       1.98 V to 0.85 and 0.95 V left ALARM high.
     - Fixed by the check of R24, which replaced it and trips at 1.31 to
       1.35 V at ff. Dips to 0.72, 0.85, 0.95 and 1.2 V now pass. A
       comparator-side check, tried on a netlist copy before that, cleared
       0.72 and 0.78 V dips but not 0.85 and 0.95 V, and was not kept.
     - hot_dip rows of ``bench/review/review.toml`` (``make
       review-hotdip``), fast corner
   * - R26
     - medium
     - Supply-check review: a controller reset returns TRIM to 16,
       and the re-arm on that edge drops a valid alarm on a part whose
       stored code is above 16 until firmware writes TRIM again.
     - hohta_ctrl resets TRIM and CTRL.RANGE on power-on reset only, and
       the datasheet tells firmware to restore TRIM first after any reset.
     - logic bench: a system reset at code 9 with ALARM high leaves TRIM,
       RANGE and ALARM unchanged, a second one leaves RANGE at 1, and a
       power-on reset returns TRIM and RANGE to 16 and 0
   * - R27
     - medium (reported)
     - Supply-check review: at a slope of 1.7 mV/C a 1.765 mV unit
       is 1.04 C, over the 1 C step.
     - Wrong for this kit: the pnp_05v5 at 1 uA falls by 1.96 to 2.07 mV/C
       at every corner, and the trim rows measure steps of 0.89 to 0.92 C.
     - trim_step rows, every corner
   * - R28
     - medium (reported)
     - Supply-check review: the response and chatter benches cannot
       place VBE at -40 C.
     - Not a fault, as R14.
     - chatter and response decks
   * - R29
     - medium (reported)
     - Supply-check review: func and trim share err85_c and
       err125_c, and no figure gives the untrimmed spread.
     - Not a fault, as R15; the spread rows take func's figures over 10
       mismatch samples.
     - spread rows (stretch)
   * - R30
     - low, open
     - Supply-check review: a TRIM edge that leaves 0.6 mV of
       overdrive at ss and 1.62 V may decide after the 6 us window, so the
       clear tap returns and a stale alarm holds down to the clear point.
     - Run on the comparator and re-arm blocks with VBE 0.6 mV over the new
       set tap (bench/blocks/rearm_small.spice, ``make crossings``): OUT
       falls 1.72 us after the edge at ss, 1.62 V and -40 C, and 1.68 us
       with low resistors, well inside the window of 9.2 to 11.9 us that the
       crossings give, and stays low.
     - ``make crossings`` (rearm_small)
   * - R31
     - low, open
     - Supply-check review: a start-up 0.2 C below the trip at ss
       approaches from the alarm side and may pulse if the release is slow.
     - Run at slow_cold with the die 0.2 C under that corner's own set point
       (``make review-band``): no pulse in either range.
     - band review run at below = 0.2
   * - R32
     - medium
     - Found in the R25 runs: at the fast corner and 122 C, a dip from
       1.98 V to 1.4 to 1.5 V, above the supply check, with 1 us edges
       leaves ALARM high on a die 2.9 C below the 125 C set point. The
       rising edge lifts VSET by 11 mV through the capacitance of the tree
       gates and wells, and the comparator takes the kick as an alarm and
       selects the clear tap. The same dip with 10 us edges passes, and so
       do 1 us steps to 1.55, 1.62 and 1.75 V at 122 C. Inside the supply
       range the kick still acts: a 1.98 to 1.62 to 1.98 V dip with 1 us
       edges latches ALARM at 124 C, 0.9 C under the set point (7.5 mV on
       VSET, plain ngspice on a copy of the deck).
     - Fixed with R40.
     - hot_dip rows at 0.72 to 1.45 V, met since R40 was fixed; before
       that, 1.4, 1.5 and 1.55 V were run with ``signoff sim --at``, and the
       10 us edges with plain ngspice on a copy of the deck
   * - R33
     - high (reported), met
     - Check-as-built review: the check's sink follows the bias current,
       which rises at hot and with low resistors, so at ss, low resistors
       and 140 C the trip could pass 1.62 V and hold RDY low. Also, near
       the bands nothing showed that the comparator still decides correctly
       down to the trip.
     - Measured by hand with bench/blocks/bias_supply.spice on the crossed
       corners: 1.37 to 1.54 V at ss with low resistors (1.54 V at 140 C,
       0.08 V under 1.62 V) and 1.29 to 1.31 V at ff with high ones. Slow
       supply ramps from 1.62 V (ss, high resistors) and 1.98 V (ff, low
       ones) down past the trip, whole circuit, at 84, 86, 124 and 126 C:
       ALARM keeps its state until RDY falls at 1.38 to 1.43 V, except at
       124 C, where it rises on the way down before RDY falls. There the
       die is 0.4 to 0.9 C under the set point, and VBE moves by 4 to 5 mV
       per volt of supply (2 to 2.5 C/V, bias_supply bench), the
       sensitivity that the trim budget takes inside 1.62 to 1.98 V.
     - bias_supply block bench and the ramps, by hand with plain ngspice on
       copies with the crossed corner models; no row yet
   * - R34
     - medium (reported)
     - Check-as-built review: a dip to 0 V for 3 us with 100 ns edges may
       be too short to empty the RDY timer, so RDY comes back before VBE.
     - Not a fault here: the timer capacitor falls with VDD through the
       charging PMOS's drain junction, so the timer runs again. Plain
       ngspice on a copy of the dip deck at tt: ALARM stays low at 82 C
       (peak 20 mV) and is high at the end at 88 C.
     - by hand; not a row
   * - R35
     - medium (reported)
     - Check-as-built review: at 1.7 mV/C a unit is 1.04 C, and the range
       spacing can round by half a unit.
     - As R27 and R20.
     - trim_step and trip_error_125 rows
   * - R36
     - low
     - Check-as-built review: after a brown-out reset TRIM is 16, so the
       part runs untrimmed until firmware writes the stored code.
     - The controller is not built. Its description in signoff/pending
       asks for TRIM and RANGE to keep their values through resets other
       than power-on, and the datasheet must tell firmware to restore TRIM
       first.
     - not covered yet
   * - R37
     - low
     - Check-as-built review: the pin-level model would re-arm only on
       RANGE, and knows nothing of the supply check.
     - The model is not built. Its description in signoff/pending asks for
       the re-arm on TRIM edges and for ALARM held low while the supply is
       below the check.
     - not covered yet
   * - R38
     - reported, not a fault
     - Changed-plan review: the response bench was read as stepping VBE
       with the die at the corner's temperature, where the diode carries
       almost no current.
     - The trip, function, chatter and response benches set the die to the
       threshold and take only process, supply and passives from the
       corner.
     - response and chatter benches
   * - R39
     - reported, not a fault
     - Changed-plan review: the chatter bench was read as reaching the trip
       at -40 C by raising VREF far enough to starve the tail.
     - As R38: VREF moves by about 20 mV around 1.2 V.
     - chatter bench
   * - R40
     - medium
     - Changed-plan review, from the measured R32: a supply step inside the
       supply range moves VSET through the trees' VDD-referenced junctions
       and gates. Measured on the taps alone at ff and 110 C: 18 mV with
       100 ns edges, 7.6 mV with 1 us edges.
     - The tree wells sit on VREF, the select inverters run from a quiet
       rail that follows VDD with a time constant of 11 to 26 us, and the
       sense block holds VBP to VDD with 3 pF (design notes). VSET now moves
       0.33 mV at most at ff and 140 C with 100 ns edges.
     - supply_step rows at every corner, both ranges, 100 ns and 1 us edges,
       die 1 C under the set point and 1 C over the clear point: 0 edges at
       tt, slow_cold and fast_hot (``signoff sim`` of supply on commit 4718f98,
       core extracted, and the CI run of commit df80c5c);
       bench/blocks/taps_supply.spice
   * - R41
     - medium
     - Found in the R40 runs: VBE shifts by 1.41 to 1.53 mV (0.73 to 0.78 C)
       between 1.62 and 1.98 V at every crossing, because VDD - VBP moves by
       5.5 mV across the range in the bias block. With the die 1 C inside a
       trip point, that leaves 0.14 mV of margin against a supply step at
       ss with the die over the 125 C clear point (plain ngspice, whole
       circuit).
     - The bias loop is cascoded (a self-cascode on MLOOP, a cascode on M2
       with a bias leg of its own), so VDD - VBP moves about 0.2 mV and VBE
       0.23 to 0.25 mV (design notes).
     - supply_vbe_85 and supply_vbe_125 (vbe_supply bench, both blocks
       extracted, every corner, at most 0.3 mV); bias_vbp_supply and
       sense_supply in hohta_core; the supply-step rows with the die 0.5 C
       inside its set and clear points, of which the set-point cases are
       not met yet (signoff/pending)
   * - R42
     - low
     - Found in the R40 runs: the comparator's hysteresis switches, with
       their PMOS wells at VDD and their drives clr and clrb, add 0.3 to
       0.4 mV on ref through a 100 ns supply step, on top of what VSET
       shows.
     - The gates' well and the clear-enable logic run from a quiet rail
       inside hohta_comp: 0.11 mV on the schematic. The drawn cell still
       shows 0.29 to 0.38 mV through the wiring round the first stage, which
       is not mended (design notes).
     - comp_supply_kick (at most 0.4 mV) and comp_supply_flips in
       hohta_core, on the extracted cell; the supply-step rows with the die
       0.5 C inside its set and clear points, of which the set-point cases
       are not met yet
   * - R43
     - low, open
     - Found when the model was compared with the trim search: when ARM
       rises at the end of a re-arm window, hohta_rearm lifts VBP by 1.7 mV
       for about 20 us and VBE dips by 0.4 mV, so the search trims a part
       whose DC trip lies up to about 0.2 C over 85 C one code high (code
       16 at tt against 17 from its DC trip; plain ngspice of the search,
       0.1 us and 0.05 us steps). The same dip follows any TRIM or RANGE
       write in use.
     - The timer runs from VBR, a bias leg of its own, and a re-arm window
       now moves VBE by 0.2 to 0.3 uV. The search on the transistors then
       finds the code of the DC trip (review runs below).
     - rearm_kick row (at most 0.05 mV, every corner); review runs
       trim_r43 at tt; trip_error rows
   * - R44
     - high
     - Modes review: with the alarm's trim code, the warning comparator
       keeps the difference of the two comparators' offsets, about 1.9 C
       rms, plus the slope over 11 units; the largest of 10 samples reaches
       about 5 C against a 4 C row.
     - The warning output gets a trim code of its own, TRIMW, found by the
       same search run a second time with WCAL high, which puts the
       alarm's taps on the warning comparator.
     - warning trip-error rows with 10 mismatch samples at every corner,
       from the trim bench's own runs of both searches. Not built yet: the
       warning output is listed in signoff/pending.
   * - R45
     - medium
     - Modes review: a self-test started while ALARM is high inside its
       band ends with a re-decision against the set tap and releases ALARM
       early. A part just under its trip leaves the test from hard
       saturation with little overdrive and could still be high when the
       window ends.
     - hohta_ctrl runs the self-test only while the synchronised ALARM is
       low, and otherwise reports it as not run. The window after TEST
       falls must outlast the comparator's release from the test.
     - selftest rows at every corner, among them the die 0.5 C under the
       set point, which must end low and stay low for 100 us; logic bench
       cases of a self-test requested with ALARM high at 90 C and inside
       its band at 82 C, which must not run and must leave ALARM high
   * - R46
     - medium
     - Modes review: alarm_wake = ALARM and not busy is clocked state, so
       firmware that starts a search or self-test and stops the clock
       leaves the wake-up masked for the whole sleep, and can leave TEST
       high.
     - hohta_ctrl raises clk_req while a search or self-test runs, and the
       power manager keeps the bus clock while it is high (datasheet).
     - logic bench: clk_req lasts exactly the length of every search and
       self-test, alarm_wake equals ALARM and not clk_req throughout, and
       alarm_wake follows ALARM with the bus clock stopped
   * - R47
     - low
     - Modes review: the self-test passes a part with an open clear path, a
       stuck clear drive or an output that cannot fall during the test,
       because ARM is low throughout and the clear gate is never selected.
     - Accepted. The datasheet states what the test proves and what it
       does not.
     - datasheet, self-test section
   * - R48
     - high
     - Review of the margins as built: in signoff's HSPICE compatibility
       mode every point of a DC temperature sweep is solved afresh, so
       inside a hysteresis band the state is the solver's. On the extracted
       core at slow_cold a falling sweep with the alarm-state nodesets
       landed released at six of seven points from 85 C down to 79 C; the
       slow_cold hysteresis read 0.05 C, two trim samples stopped, start-up
       expected the wrong state at 122 C, the model bench stopped, and the
       tt trimmed errors moved cool to -1.48..-0.13 C.
     - Every configuration runs ngspice in its standard mode, where a sweep
       carries each solution to the next. Every sweep that a figure rests
       on starts outside the band (1 C to bracket, then 0.05 C from 10 C
       beyond the bracket), and every sweep comes before the first
       transient of its run (design notes). The trip finder refuses a sweep
       that starts in the wrong state, on a stopped bias, or flips more than
       once.
     - func, trim, supply, selftest, startup, startup_band and rearm
       benches; func's probe_misses figures; tests of trip_point,
       carried_state and probe in tests/test_measure.py (a sweep that flips
       branch inside the band is refused, a clean one gives its one edge)
   * - R49
     - high
     - Review of the margins as built: .ci/run took 107 minutes in its
       landing run and 47 on a clean clone beside other work, 10,200 of
       about 18,700 CPU-seconds in the trim bench.
     - Continuation sweeps in place of fresh solutions, no reset in any
       whole-circuit deck (a reset costs 11.6 s in standard mode), the
       trim bench's diode sweep in its sweep deck, probes only as
       confirming pairs, and the taps fault on a short bench. Then, by
       measurement (design notes): the kit's fast parse and the KLU solver
       in every configuration, a trim search that steps from code 10,
       mismatch samples of func
       swept for their set points alone, and 0.1 us steps in the iq
       transient. Each bench has a CPU budget (README).
     - the README's table of bench times from the CI run it names
   * - R50
     - medium
     - Review of the margins as built: the 0.5 C supply-step rows miss
       because VBE itself kicks: at tt, 0.5 C under the 125 C set point,
       the 100 ns step from 1.98 to 1.62 V pulls VBE down 2.1 mV in 0.24 us
       while the reference input moves 0.35 mV, and ALARM rises.
     - Not fixed yet. The later attempt, made with hohta_taps drawn after
       the early-warning output, makes VBP follow VDD through a fast step,
       keeps VDD wiring away from VBE and shields the comparator's common
       source, until VBE moves under 0.2 mV (R56).
     - vbe_step_85 and vbe_step_125 (vbe_step bench, bias and sense
       extracted, every corner, at most 0.2 mV): 1.63 to 1.71 mV, pending;
       supply-step rows with the die 0.5 C inside, pending
   * - R51
     - medium
     - Review of the margins as built: the trim-reversed fault was judged by
       the model bench, the costliest bench, and went uncaught while that
       bench stopped.
     - The fault reverses the trim bits inside hohta_taps and is aimed at
       the taps bench, which steps every code of the taps block in one DC
       run.
     - the fault's row in signoff/hohta.toml
   * - R52
     - low
     - Review of the margins as built: the layout scripts carried their own
       copies of the same placement and labelling procedures.
     - layout/procs.tcl holds the shared procedures (rect, tap, mcon, pin,
       stub, sd, gate, track, dev, tie), sourced by the bias, comparator and
       sense scripts; the Schmitt script shares none of its variants. Every
       layer of the four cells XORs empty against the layout before, and
       the extracted netlists are unchanged (KLayout XOR and ``signoff
       extract``).
     - DRC and LVS of every drawn cell in hohta_core
   * - R53
     - high
     - Changed-plan review: a continuation sweep still solves its first
       point afresh, and the fine sweeps began on a coarse point inside the
       band, so one could start on the wrong branch and carry it throughout.
     - Every sweep starts outside the band, and its post checks the first
       point's state and the supply current of a running bias (2 to 20 uA).
     - func, trim, supply, selftest, startup, startup_band and rearm
       posts; tests of trip_point and carried_state
   * - R54
     - medium
     - Changed-plan review: the two simulator modes were compared only on
       the bias and sense at one corner; one seed draws other parts in the
       other mode.
     - Compared before the change by transient probes alone (review runs
       below): the code-16 trips at the three corners agree to 0.05 C in
       the two modes, and the untrimmed spreads of ten samples are alike
       within what ten samples show.
     - ``make review-modes``; recorded below
   * - R55
     - high
     - Changed-plan review: bisecting every trip with 10 to 20 s probes
       would fill the CI time.
     - Sweeps find the trips, and func confirms each of its four trips at
       every corner with a pair of probes 0.1 C either side.
     - func.probe_misses85 and probe_misses125 (rows func_confirm_85 and
       func_confirm_125, every corner, 0); the README's table of bench
       times
   * - R56
     - high
     - Changed-plan review: the supply-step budget left out the static shift
       between the supply ends and the taps' own kick; at fast_hot under the
       125 C set point the terms sum to about 1.1 mV against 0.85 mV.
     - The 0.5 C rows are budgeted against 0.85 mV with every term: static
       shift, placement (0.1 mV), VBE's excursion at most 0.2 mV, the
       reference input's at most 0.2 mV. Not met yet (R50).
     - vbe_step rows; the reference-input rows and the supply-step rows
       with the die 0.5 C inside are taken again with hohta_taps drawn
   * - R57
     - medium
     - Changed-plan review: the sense mirror's cascode drains sit on VBE in
       a well at VDD (about 3.5 fF), and a grounded shield along VBP would
       slow VBP further.
     - Part of the later attempt of R50: 6 to 8 pF on VBE, VBP shielded with
       VDD and the common source with VSS, the VBE step row at fast_hot too.
     - vbe_step rows at every corner; start-up rows
   * - R58
     - medium
     - Run from the bias block, the window falls under 6 us at ff, 1.62 V,
       140 C. Within 0.5 C of the set point a self-test's release can
       outlast it.
     - None. Documented in the datasheet.
     - signoff/pending, selftest rows

Review runs
-----------

These runs are make targets (``make review``) on the whole circuit at tt,
1.8 V, from the rows of ``bench/review/review.toml``, except the hot dip
rows, which run at the fast corner (ff, 1.98 V, low resistors and
capacitors) and 122 C, and the band start-up, which runs at slow_cold. The
figures below are from the schematic of every block, run with ``signoff
sim`` on commit 4718f98, the revision that added the quiet tap rail. The two
R2 trim runs were run again with the search's 0.1 us step on commit 800bf4f
(``make review-trim``) and gave the same codes. With the search stepping
from code 10 (``make review-trim`` on the working tree after commit
f9b1804, schematic of every block), the 97 C part flipped at code 10, was
searched again from code 1 and found code 3; the 73 C part found code 29.

.. list-table::
   :header-rows: 1
   :widths: 12 40 18 30

   * - entry
     - run
     - figure
     - result
   * - R2
     - trim search from power-up at code 16 with the die at 97 C (a part
       12 C cold)
     - trim97.code
     - code 3, met (1 to 6)
   * - R2
     - the same with the die at 73 C (a part 12 C hot)
     - trim73.code
     - code 30, met (26 to 31)
   * - R6
     - supply 1.8 V to 1.1 V (1 us edges, 2 us at 1.1 V) at 70 C
     - dip.pulses70
     - 0 pulses, met
   * - R6
     - the same at 80 C, inside the band
     - dip.pulses80
     - 0 pulses, met
   * - R6
     - the same at 100 C, in alarm
     - dip.back100_us
     - 21.9 us: RDY fell in the dip and ALARM came back 21.9 us after
       it, met (at most 50 us)
   * - R24
     - supply 1.8 V to 0.6 V (1 us edges, 2 us at 0.6 V) at 70 C
     - dip.pulses70 at dip = 0.6
     - 0 pulses, met
   * - R24
     - the same at 80 C, inside the band
     - dip.pulses80 at dip = 0.6
     - 0 pulses, met
   * - R24
     - the same at 100 C, in alarm
     - dip.back100_us at dip = 0.6
     - 22.3 us, met (at most 50 us)
   * - R19
     - RANGE 0, die at 82 C inside the band, ALARM high from outside the
       band, supply 1.8 V to 0.6 V for 2 us
     - dipband.alarm_in_band and alarm_end
     - 1.8 V before the dip and 9 uV at the end: the dip releases the
       alarm, as accepted
   * - R25
     - RANGE 1, die at 122 C inside the band, supply 1.98 V to 0.72,
       0.85, 0.95 or 1.2 V for 20 us (1 us edges), fast corner
     - hotdip.alarm_before, alarm_peak and alarm_end
     - at most 0.41 mV in all four, met
   * - R32
     - the same to 1.45 V, above the supply check
     - the same at dip = 1.45
     - at most 0.35 mV, met (ALARM rose and stayed high before the quiet
       tap rail)
   * - R9
     - RANGE 0 to 1 at 121 C
     - range.release121_us
     - ALARM fell after 1.35 us and stayed low, met
   * - R9
     - RANGE 1 to 0 at 100 C
     - range.assert100_us
     - ALARM rose after 0.71 us, met
   * - R31
     - power-up at slow_cold with the die 0.2 C under that corner's own set
       point, both ranges
     - band.pulses85 and pulses125 at below = 0.2
     - 0 and 0, met
   * - R43
     - whole circuit at code 16, rising temperature sweep (``make
       review-r43`` on the circuit of commit ecc4b41)
     - func.set85_c
     - 84.825 C: the DC trip of code 16 lies between 84.80 and 84.85 C
   * - R43
     - the 85 C search from power-up at code 16 with the die at 84.78 C,
       just under that trip, so that the DC trip gives code 17
     - trim_r43_under.code
     - code 17, met; before the timer had a bias leg of its own, a part
       whose trip lay up to 0.2 C over the die found the code below
   * - R43
     - the same with the die at 85.05 C, 0.2 C over that trip
     - trim_r43_over.code
     - code 16, met

RDY now falls in every dip below the supply check, so ALARM is held low
through it and the comparator decides against the set tap until RDY
rises, 20 us after the supply is back. The revision before the supply check
(commit a7cbe6a), where RDY stayed high through both dips, gave
dip.pulses80 = 1 at 0.6 V: ALARM rose after the dip and stayed high.

Simulator modes compared (R54)
------------------------------

Before every configuration was moved to ngspice's standard mode, the same
runs were made in both modes with ``make review-modes``: the rising trip of
the whole circuit at code 16 in both ranges, bisected to 0.1 C by transient
probes alone (bench/review/trip_probe.spice), at the three corners and for
the ten mismatch samples at tt. Each probe starts from an operating point
with the taps 5% low, where only the released state exists, so no DC point
inside a band enters. The cells are those of CI (comparator, buffer, bias
and sense extracted), run with ``signoff sim`` on the working tree of
commit a6db0e1.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - run
     - standard mode
     - HSPICE compatibility
   * - tt, 85 / 125 C range
     - 85.05 / 124.85 C
     - 85.05 / 124.85 C
   * - slow_cold
     - 85.15 / 125.05 C
     - 85.15 / 125.05 C
   * - fast_hot
     - 84.95 / 124.85 C
     - 84.95 / 124.85 C
   * - ten samples at tt, 85 C range: mean, standard deviation, range of
       the error
     - +0.42, 1.48, -1.65 to +3.45 C
     - -0.08, 2.14, -3.05 to +2.95 C
   * - the same, 125 C range
     - +0.27, 1.42, -1.65 to +3.25 C
     - -0.19, 2.06, -2.95 to +2.75 C

The nominal trips agree to the bisection's resolution. The samples are
other parts in the two modes (one seed draws differently), so only their
spreads compare: the ratio of the two variances, 2.1, lies well inside
what two sets of ten samples give by chance (an F test at 9 and 9 degrees
of freedom puts 5% at 3.2), and the means differ by less than one standard
error. The earlier measurement on the bias and sense alone at ss and -40 C
gave 1.6 mV of VBP and 22 uV of VBE between the modes, which is 0.01 C of
trip.

Every configuration then added two solver settings to standard mode, for
CI time: ``set skywaterpdk``, which reads the kit's model files in 7 s
instead of 14 s a run, and ``option klu``, the KLU linear solver, which took
85 s against 108 s over the same search transient of the trim bench (plain
ngspice on one tt sample's deck). The same 13 probe runs with both settings
(``signoff sim`` of bench/review/modes.toml, working tree of commit c438d8f
with the settings added) read the same trips as the standard-mode column
above at all three corners, and the same ten samples: -1.65 to +3.45 C,
mean +0.42 C, standard deviation 1.48 C at 85 C, and -1.65 to +3.25 C,
+0.27 C, 1.42 C at 125 C. Unlike the change of mode, these settings draw
the same parts from one seed. ``signoff sim`` of trim at tt with two
samples gave the same codes and trimmed errors with and without them, its
largest trim step 0.9236 C against 0.9231 C; the nominal code and trimmed
errors at slow_cold (code 17, -0.725 / -0.875 C), the nominal code at
fast_hot (16) and func's four trip points at tt are those recorded before
the change. The model bench's noise deck keeps the sparse solver,
since KLU breaks .noise.

Trimmed errors before and after the trip-point change (R48)
-----------------------------------------------------------

Before: the CI run of commit ecc4b41, in signoff's HSPICE compatibility,
with the fine sweeps starting on the last coarse point that held its state;
only the range of each corner was recorded, and at slow_cold two samples
stopped on the alarm branch, so eight samples gave a figure. After: the CI
run of commit fbf9f9b, in standard mode, every sweep from outside the band,
ten samples a corner, every sweep with one edge. Both runs simulate the
comparator, buffer, bias and sense extracted from their layouts and the
taps and re-arm blocks from their schematics. The after column gives
mean, standard deviation and range, then the ten errors in order. The
samples are not the same parts in the two runs (the modes draw differently
from one seed).

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - corner, range
     - before (ecc4b41)
     - after (fbf9f9b)
   * - tt, 85 C
     - -1.43 to -0.13 C
     - -0.415, 0.255, -0.825 to -0.075 C: -0.825 -0.725 -0.625 -0.425
       -0.425 -0.425 -0.325 -0.225 -0.075 -0.075
   * - tt, 125 C
     - -1.03 to +0.02 C
     - -0.525, 0.277, -0.975 to -0.075 C: -0.975 -0.775 -0.675 -0.625
       -0.575 -0.575 -0.525 -0.275 -0.175 -0.075
   * - slow_cold, 85 C
     - -0.68 to -0.18 C (8 samples)
     - -0.590, 0.292, -0.975 to -0.225 C: -0.975 -0.875 -0.825 -0.825
       -0.775 -0.475 -0.375 -0.275 -0.275 -0.225
   * - slow_cold, 125 C
     - -2.58 to -0.08 C (8 samples)
     - -0.680, 0.239, -0.975 to -0.375 C: -0.975 -0.975 -0.925 -0.825
       -0.775 -0.525 -0.525 -0.475 -0.425 -0.375
   * - fast_hot, 85 C
     - -0.83 to -0.03 C
     - -0.415, 0.211, -0.725 to -0.075 C: -0.725 -0.725 -0.525 -0.475
       -0.425 -0.375 -0.325 -0.325 -0.175 -0.075
   * - fast_hot, 125 C
     - -0.98 to -0.08 C
     - -0.475, 0.232, -0.825 to -0.125 C: -0.825 -0.775 -0.625 -0.525
       -0.525 -0.475 -0.375 -0.325 -0.175 -0.125

After the change all 60 trimmed errors lie from -0.975 to -0.075 C. A
first flipping code leaves the trip up to one step (about 0.9 C) under the
threshold, and the corner's supply away from the 1.8 V of the trim, the
125 C range's share of the untrimmed error and the sweep's 0.05 C step add
a little to that, as the trip-error budget expects. Before it, the tt
errors of the 85 C range reached -1.43 C and one slow_cold error of the
125 C range -2.58 C, well over a step under the threshold.

Not taken as faults
-------------------

The current budget, the reference source impedance, the charge of the
hysteresis gates, tree leakage at 140 C and the CI time held when they were
recomputed. The changed-plan review also confirmed the unit voltage (1.7647
mV, 2.245 uA from VREF), the step (0.86 to 0.91 C), the hysteresis (5.7 to
6.4 C), the tap settling inside the window, the pair's saturation at ff and
140 C, and the current (7.15 of 12 uA budgeted).
