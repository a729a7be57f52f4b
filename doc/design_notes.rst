Design notes
============

Each entry is a failure met while the circuit was built, drawn and checked,
with its cause and the fix that is now in the design or the benches, or the
fix still to be made. Each entry names the run that gave its figures and
says where the comparator and the Schmitt buffer were extracted from their
layouts; every other figure is from the schematic.

Circuit
-------

Unit step too small for the cool-side reach
   The plan's string of about 760 units gives 1.58 mV a unit. The kit's
   pnp_05v5 at 1 uA falls by 1.96 to 2.07 mV/C between 60 and 140 C at every
   process corner, so a unit was 0.77 to 0.80 C and 15 codes reached under
   12 C. The string has 680 units (1.765 mV, 0.85 to 0.90 C at the
   thresholds).

Trip points off by 1 C and 2.5 C at typical
   The taps were first placed from the diode at an ideal 1 uA. The bias
   current rises with temperature, so the whole circuit's VBE was 1.5 mV
   higher at 85 C and the range spacing was 44.4 units rather than 46. Code
   16 now sits on the tap nearest the whole circuit's simulated VBE at 85 C
   and 125 C (taps 322 and 278).

Bias current of 2.4 uA at ff and 140 C
   A pfet_01v8 of L = 0.15 um in the detector inverter leaked 25 to 230 nA
   at 140 C. Logic PMOS in the bias block are L = 0.35 um, and no short lvt
   PMOS is used in its timer.

RDY rose during the supply ramp at ff and 140 C
   The detector's copy device leaked enough to hold SENSE high, so the RDY
   latch powered up set. A leakage sink (MLEAK) was added on SENSE, and the
   latch is enabled only once the timer ramp is high.

RDY rose 0.5 us after start at -40 C
   A normal-threshold PMOS as the timer threshold never pulled WAIT high at a
   supply near 1 V. It is a pfet_01v8_lvt W = 1 um, L = 4 um.

Bias glitch of 14% at the RDY edge
   WAIT falling coupled 20 mV into VBN through the sink's gate-drain
   capacitance (W = 5 um, L = 4 um). The sink is W = 1 um, L = 1 um, and the
   glitch is 0.1%.

ALARM latched high after a deep supply dip
   A 2 us dip to 0.6 V at 80 C, inside the 85 C band at tt, left ALARM high
   for good (dip review deck at dip = 0.6, plain ngspice on a copy, and
   ``signoff sim`` on commit a7cbe6a). The beta multiplier of lvt devices, with VBP held to VDD by its
   capacitor, keeps most of its current down to about 0.6 V, so the current
   detector saw no fault and RDY stayed high. The sense mirror starves the
   diode below about VBE + 0.3 V, so VBE sagged 38 mV, the comparator
   decided against the set tap on the way back up and then held the clear
   tap. RDY now also falls below a supply check, and a fault of either kind
   empties the RDY timer, so RDY rises 20 us after the supply is back. The
   start-up kick stays on the current detector alone, because the check's
   sink grows with the kicked current and held the kick on. The same check
   moves RDY on a 1 ms supply ramp from 0.60 to 0.76 V of supply, where the
   sense diode had no headroom, to 1.36 to 1.44 V (bias_slow block bench,
   tt, -40 to 140 C, before and after).

Supply check too low when hot
   The first check compared VDD with a second pnp_05v5 plus the vsg of a
   pfet_01v8_lvt. Its trip fell with temperature faster than the
   comparator's working supply, from 1.46 V at ss and -40 C to 0.64 V at ff
   and 140 C (bias_supply block bench on a copy), so at the fast corner and
   122 C dips to 0.85 and 0.95 V latched ALARM on a die inside the 125 C band
   (hot_dip review rows). The check is now a
   pfet_01v8 of W = 0.42 um, L = 16 um with its gate at VSS against half a
   unit. It runs near its zero-temperature-coefficient point and trips at
   1.31 to 1.48 V at tt, ss and ff from -40 to 140 C, and at 1.29 to 1.54 V
   with the resistor corners crossed (bench/blocks/bias_supply.spice, by hand
   at ss and ff), so 0.08 V under the lowest supply at worst. Slow supply
   ramps at 84, 86, 124 and 126 C (R33) show the comparator still deciding
   down to the trip.

pfet_01v8_lvt has no model at L = 0.15 um
   ngspice reports that it cannot find a valid model name. Every lvt PMOS is
   at least 0.35 um long.

Comparator output glitched at the trip
   The second stage crossed a plain inverter slowly, so OUT sat near mid
   supply and the hysteresis gates toggled three times within 10 ns. A
   Schmitt stage follows the second stage.

Input pair out of saturation at ff and 140 C
   With a nfet_01v8 mirror (VGS 0.50 V) the lvt pair had about 0.1 V of VSD
   at a 0.45 V input. The mirror is nfet_01v8_lvt.

Comparator offset of 5.8 mV rms
   The pair was 24 um2 and the mirror 8 um2. They are 48 um2 and 32 um2, and
   a 40-sample run of the block gives 2.6 mV rms.

Decision time close to 2 us
   The second-stage device copied the 32 um2 mirror device, so its Miller
   load slowed the first stage. It is W = 4 um, L = 4 um, which also keeps
   the systematic offset under 0.22 mV because its length equals the
   mirror's.

Re-arm window of 6.7 us
   A four-unit current stack into 0.55 pF was too short against the 6 us
   minimum. Six units in series into a 17 um MIM give 11.4 us at typical.

ALARM latched by a supply step inside the supply range
   At the fast corner a 1.98 to 1.62 to 1.98 V step with 1 us edges latched
   ALARM 0.9 C under the 125 C set point, and a dip to 1.45 V did so 2.9 C
   under it. The taps block alone, with VDD stepped by 100 ns edges at ff
   and 110 C, moved VSET by 18 mV (7.6 mV with 1 us edges), which then
   recovered with a time constant of 0.35 us (plain ngspice on copies of
   the taps netlist). About half came through the tree PMOS n-wells at VDD
   and the rest through the select drives, which swing to VDD on the tree
   gates. Capacitors on the string near the taps helped only partly,
   because much of the charge lands on the selected path itself. The tree
   wells now sit on VREF, and the select inverters run from a quiet rail VQ
   that VDD reaches through nine pfet_01v8 of L = 8 um in series onto 6.8 pF
   of gate oxide, a time constant of 11 to 26 us. VSET now moves -0.33 and
   +0.15 mV at ff and 140 C (bench/blocks/taps_supply.spice, plain
   ngspice). VBE itself kicked by 4 mV, because the bias's VBP lags VDD
   through a step, so the sense block holds VBP to VDD with 3 pF of MIM. The
   supply-step rows are met at all three corners with the core extracted
   (``signoff sim`` of supply at each corner). What is left is mostly the
   diode's own supply shift of 1.41 to 1.53 mV (0.73 to 0.78 C) between
   1.62 and 1.98 V (sense_vbe at the crossings), which leaves 0.14 mV of
   margin in the tightest case (ss, die 1 C over the 125 C clear point,
   bench/blocks/supply_step.spice, plain ngspice).

Quiet rail late at start-up
   With the resistor chain and the capacitor alone, VQ reached 99% of VDD
   only 55 us after a 10 us ramp at ss and -40 C. A pfet_01v8 of L = 1 um
   from VDD to VQ, whose gate lags VDD through six L = 8 um devices onto
   3.4 pF, charges VQ during the ramp and then sits at zero gate drive. VQ
   now reaches 99% at 10.4 to 12.8 us, and the taps settle within 2.3 us of
   a code change from code 0 to 31 (bench/blocks/taps_settle.spice, ss and
   ff, plain ngspice). An L = 4 um kick device was too weak at ss and -40 C.

pfet_01v8 of L = 20 um stops the slow model
   The ss corner's parameter check (Pclm) fails for the long resistor
   device and ends the run, so the rail and kick resistors are chains of
   L = 8 um devices.

VBE moved 0.75 C over the supply range
   VDD - VBP moved 5.3 to 5.9 mV between 1.62 and 1.98 V, because the beta
   multiplier's mirror and its resistor leg see the whole supply, and VBE
   followed by 1.42 to 1.53 mV (plain ngspice on the schematic of commit
   e738ddb, 85 C and 125 C, tt, ss and ff). MLOOP now has a self-cascode
   (MPC, 20/0.35) on VBP, and M2 a cascode (MNC) biased from a leg of its
   own on VBP, with the resistor shortened from eight to seven units to
   keep 245 nA a unit. VDD - VBP now moves about 0.2 mV and VBE 0.23 to
   0.25 mV (vbe_supply rows, ``signoff sim`` at the three corners on commit
   ecc4b41, bias and sense extracted). hohta_sense's own self-cascode moves
   VBE by 0.18 to 0.20 mV with VDD - VBP held still (sense row of
   hohta_core), so it now takes most of the 0.3 mV allowed.

Re-arm timer kicked the bias
   The timer's starved current sources hung on VBP, so the end of every
   re-arm window lifted VBP by 1.7 mV and dipped VBE by 0.4 mV for about
   20 us (design review R43). The timer and its edge detectors now take
   their current from VBR, the diode of a leg of its own that copies M1, and
   a window moves VBE by 0.2 to 0.3 uV (rearm_kick row, ``signoff sim`` at
   the three corners on commit ecc4b41); with the timer moved back onto VBP
   the same bench reads 0.41 mV (plain ngspice, tt).

Hysteresis gates coupled the supply into the reference input
   The set and clear gates' pfets had their n-well on VDD, and their drives
   swung to VDD, so a 100 ns supply step put 0.43 to 0.49 mV on the
   comparator's reference input (design review R42, bench/core/comp_supply.spice
   in plain ngspice on the schematic before the change). VCLR could not take
   the well, because during a self-test VSET carries the test tap, about
   0.9 V, above VCLR. The gates now sit in a well of their own on a quiet
   rail VQ inside hohta_comp, and the clear-enable logic that drives them
   runs from VQ too: 0.11 mV on the schematic. The drawn cell shows 0.29 to
   0.38 mV (comp_supply row of hohta_core, ``signoff run`` on commit
   ecc4b41), because the wiring round the first stage (VBP, which follows
   VDD, and 2.7 fF from VDD to the pair's common source) still couples; with
   all wiring capacitance removed the extracted cell gives 0.09 mV. This is
   not mended.

Every DC point of the whole circuit needed gmin stepping
   The comparator's quiet rail was first six L = 8 um pfets in series
   (about 2.3 MOhm) onto 1.7 pF. Because the clear-enable logic on VQ sits
   inside the comparator's own feedback loop, a DC point solved afresh
   needed dynamic and then true gmin stepping, and the func bench took
   three to five times as long. A 27-point sweep of the whole circuit took
   64 s with the six devices, 16 s with two and 12 s with VQ tied to VDD
   (plain ngspice in signoff's compatibility mode, tt). Two devices (about
   1 us) give 0.110 mV against 0.096 mV with six, so the rail has two.
   Running the logic from VDD instead converged as well but put 0.27 mV on
   the reference input on the schematic.

The cascoded bias solved to a second operating point
   In signoff's compatibility mode a temperature sweep solves every point
   afresh. With the cascoded bias and no guess for its inner nodes, the
   func bench at tt read a hysteresis of 4.55 C with 42 solver edges at 85
   C. The harness now gives nodesets for VBP, VBN, VNC, N2D and PLD, and
   the same run reads 6.3 to 6.45 C with at most 4 solver edges.

Benches
-------

Loop break lost on the extracted bias
   The bias bench broke the loop at the gate of the device named XMLOOP.
   Extraction renames every device, so with hohta_bias drawn the bench
   could not find it, and with the cascode two more gates on VBP lie inside
   the loop. The bench now breaks the gate of every MOS on VBP whose drain
   or source is PLD, VBN or VNC, whatever its name and terminal order.
   Breaking every gate on VBP instead also cut the current detector's path
   through the start-up device and read a return ratio of 50 to 117, so
   the detector and timer stay on VBP.

A failed self-test gave no figure
   The self-test measurement needed ALARM high when TEST fell and a fall
   afterwards, so a part whose test never raised ALARM, or released it
   early, made the measurement stop and left its rows without a figure,
   which a planted fault does not count as a catch. An edge that never
   comes now reads as the rest of the record, a release while TEST is high
   as a negative delay, and a missing edge as a wrong edge, so such a part
   fails its rows with figures. The planted low test tap reads a rise of
   100 us at tt (``signoff sim`` of selftest_cold on a patched copy).

Trimmed sweeps that started on the alarm branch
   In the CI run of commit ecc4b41 the rising sweep after the trim of two
   mismatch samples at slow_cold (samples 1 and 8) started high: its first
   fine point, 81.0 C, which the coarse sweep had solved low, solved on the
   alarm branch when solved afresh, and the trim bench stopped with "sweep
   starts high". The clear-enable logic that now runs from the comparator's
   quiet rail had no starting guess, so a fresh solution began with the
   rail at 0 V and the clear drives undecided. The harness now gives VQ,
   clr and clrb with the comparator's state, and the same point of sample
   1 solves low (plain ngspice in signoff's compatibility mode on the CI
   run's own deck).

ALARM raised by a supply step 0.5 C under the set point
   With the die 0.5 C under its own set point, VDD stepped between 1.62 and
   1.98 V raised ALARM once at 125 C at tt and at both thresholds at
   fast_hot, and with the die 0.5 C over the 125 C clear point released it
   once at slow_cold (supply bench in the CI run of commit ecc4b41,
   comparator, buffer, bias and sense extracted); the 1 C rows held. 0.5 C is 0.85 to 1 mV of VBE. The drawn comparator still puts
   0.29 to 0.38 mV on its reference input, the trees put up to 0.33 mV on
   VSET, and the bias moves VBE while VBP settles after the edge, so their
   sum can reach it. Not mended: the rows are in signoff/pending. The
   comparator's wiring round the first stage (VBP and the common source
   beside VDD) is the largest part left.

Hysteresis lost in the falling sweep at slow_cold
   The func bench's falling sweep at slow_cold solves every point inside
   the 85 C band on the released branch, so it reads a clear point of
   85.125 C and a hysteresis of 0.05 C (the CI run of commit ecc4b41, and
   ``signoff sim`` of func at slow_cold with the harness that gives the
   quiet rail and clear drives). The band holds in transient at the same
   corner (response release 0.95 us from inside the band, rearm, self-test),
   so each point solved afresh picks the released state although the
   nodesets give the alarm state. Before the clear logic ran from the quiet
   rail the same sweep read 6.45 C. Mended with the change of simulator
   mode below: the same corner now reads 6.40 C (85 C) and 6.30 C (125 C),
   and transient probes 0.1 C either side confirm every trip point.

Start-up expected state taken from a point inside the band
   The start-up bench takes the state that ALARM must settle to from a
   rising DC sweep that ends on the die temperature. At slow_cold and
   122 C, inside the 125 C band, that last point solved on the alarm branch
   in the CI run of commit ecc4b41, so the bench expected ALARM high where
   it rightly ended low, and the start-up rows lost that run's figures. The
   expected state should come from the corner's own set point, found by a
   sweep from outside the band, as the supply and self-test benches do.
   Mended with the change of simulator mode below: the expected state now
   comes from a sweep that carries its state up from under the band.

Model bench stopped on the new blocks
   In the same CI run the model bench stopped at every corner before it
   gave a figure. Its fourth-order diode fit from 30 to 150 C missed the
   150 C point by 31 to 38 uV against the 30 uV it allows, because the
   cascoded bias bends VBE at the top of that range; the fit now stops at
   145 C, above every code's trip point (about 140 C at most), where it
   holds to 21 to 27 uV. Its comparator decks, like the harness, gave the
   comparator's state but not its quiet rail and clear drives, so a
   decision sweep started on the wrong branch at fast_hot and the noise
   point was not balanced at tt and slow_cold (first-stage gain 3.5 against
   at least 10); they now give VQ, clr and clrb too.

Self-test bench of 13 minutes a corner
   One deck ran the cold case and the two cases under the set point, each
   from power-up over 270 us, after two temperature sweeps, and took about
   13 minutes at tt on a loaded machine. The cold case, which needs no
   sweep, is a bench of its own of 150 us (selftest_cold, about 2 minutes
   for all three corners), and the planted self-test fault aims at it.

Temperature sweeps slow under signoff
   signoff starts ngspice in HSPICE compatibility (ngbehavior=hsa), where a
   DC sweep runs a whole operating-point solution at every point from the
   initial junction guesses instead of continuing from the last point. A
   40-point sweep of the whole circuit at tt took 1428 iterations and 5.2 s
   against 178 and 0.3 s in plain ngspice (plain ngspice on one deck, with
   and without the setting). Nodesets on twenty more nodes cut the
   iterations by 16% and raised the time to 7.6 s, so they were not kept.
   The sweeps now bracket each edge with 2 C steps from outside the band
   and step 0.05 C over 3 C around the bracket only. ``signoff sim`` of func
   at tt took 67 s instead of 2.5 minutes, with the same trip points
   (84.975, 78.575, 124.625 and 118.325 C). The trim bench's sweeps do the
   same on the rising side alone, and the taps of every code are solved on
   the taps block alone, which needs no bias loop.

Temperature sweeps lost the hysteresis under signoff
   In that mode a point of a temperature sweep inside the band can land on
   either branch, so a falling sweep first released 4 C early and the set
   and clear points nearly met. The harness carries a nodeset on the
   comparator and Schmitt nodes, low for rising sweeps and high for falling
   ones, switched by the parameter state, and every sweep that measures a
   trip starts outside the band. Single points inside the band can still
   drop to the other branch, so the trip is the last edge towards the
   sweep's final state, and func reports the extra edges as solver_edges85
   and solver_edges125. Plain ngspice follows one branch, shows one edge and
   gives the same trip points (84.975 C and 78.575 C at tt).

Fine sweep ended inside the band at one mismatch sample
   In a 30-sample func run at tt, sample 28's falling sweep ended high at
   79.05 C, so no clear point was found. A coarse point at 80 C had landed
   on the low branch although the die was still inside the band, which put
   the clear bracket 1 C too high. The fine window was then widened to span
   at least 10 C. With the cheaper sweeps, a fine sweep that ends on its
   starting state is run again 2.5 C longer instead (func and trim decks).

False re-arm windows
   Trapezoidal integration rang on the re-arm timer node after a window
   closed, which reopened the window without an input edge. The harness sets
   gear integration, and each input edge then opens exactly one window.

Temperature lost after reset
   ngspice's reset restores the deck's own temperature, so the chatter and
   response runs first ran at 27 C. Every deck sets the temperature again
   after each reset.

Values lost between analyses
   A vector made with let belongs to the plot of the analysis that made it
   and is gone in the next. Values that cross analyses are kept as ngspice
   variables.

meas on a falling sweep
   meas gave 84.5 C for an edge near 73 C on a sweep with a negative step.
   The decks count the states of a coarse sweep instead, and the fine edges
   are found by bench/measure.py.

Tap lines cut by solver notes
   The span run printed each tap voltage to the log, and a gmin-stepping
   note landed inside one line at fast_hot. The taps are appended to a file
   of their own.

Trim search one code early with a longer time step
   With the search transient's largest step raised from 0.5 us to 2 us to
   save time, the part at tt flipped at code 14 instead of 16 (``signoff
   sim`` of trim at tt), a false alarm 1.8 C under the set point. 0.5 us
   was not small enough either. The model's trimmed errors sat 0.4 C under
   the trim bench's, and mismatch sample 1 at tt had a trimmed error of
   +0.625 C, which a decision at the DC trip point cannot give (CI run of
   commit df80c5c). That search flipped at code 18 in a single 0.2 us step
   across the rising edge of ARM, with VBE still 1.2 mV above the
   comparator's DC decision point. Rerun with 0.1 us and 0.05 us as the
   largest step (plain ngspice on the same sample, extracted core), the part flipped 3.2 us
   into the dwell of code 19 in both. The search now allows 0.1 us, at
   about 1.6 minutes a run at tt.

Trim search flips within 0.2 C of the set point
   At tt with no mismatch the DC trip of code 16 is 85.075 C, yet the
   search at 85 C stops at code 16, with 0.1 us and 0.05 us steps alike.
   When ARM rises at the end of the re-arm window, hohta_rearm lifts VBP by
   1.7 mV for about 20 us, the sense current falls, and VBE dips by 0.4 mV,
   which is more than the 0.15 mV of margin (plain ngspice of the search at
   tt, commit 3ae4485, extracted core). A part whose DC trip lies up to about 0.2 C over
   85 C is therefore trimmed one code high, and its trimmed error can be up
   to +0.2 C instead of at most 0 C. This is within the trip error budget
   and is open (design review R43).

Mismatch seed ignored after the header
   ngspice keeps the first ``.option seed`` it reads, so a seed written
   after the included header left every block mismatch run of the model
   bench on the header's draw. The model bench puts its seed above the
   header and turns mismatch on below it, and rejects a spread of zero.

Failed control lines passed as clean runs
   ngspice exits 0 after a control line fails (a missing vector, a bad
   let), so a command bench that checked only the exit code could read
   the files of an earlier analysis. The trim, bias and model benches now
   also fail on an error line in the ngspice log.

Noise analysis with no data
   The comparator's noise deck first reported "no data saved for Noise
   analysis", because a save list kept the noise vectors out, and its
   spectra are not always in plots named noise1 and noise3. The noise deck
   saves nothing and reads the spectra with ``setplot previous``.

Unknown outputs reported on a known bus
   Icarus 13 returns 1 from ``$isunknown`` on some all-zero concatenations,
   which made the logic bench's reset test report unknown outputs that were
   0. The bench and verilog/hohta.v test for unknown bits with an XOR
   reduction instead.

CI near 34 minutes with 30 trim runs
   The first whole run with mismatch at every corner took 33.5 minutes on 8
   cores (``.ci/run`` on a clean clone of commit ceb129a), of which the 33
   trim runs took 7,535 CPU-seconds and the 18 start-up runs 2,176. The
   start-up transients ran with ngspice's default largest step, which is
   the 20 ns print step, so 110 us took 5,500 points; they now allow 0.1 us
   (settling at tt and 100 C moves from 21.8 us to 22.4 us, ``signoff sim``
   of startup). The trim bench's coarse sweeps start 16 C under each
   threshold instead of 30 C, and its fine sweeps span 2.2 C instead of
   3 C, with the same figures at tt (``signoff sim`` of trim).

Fine sweeps that start inside the band
   The cheaper sweeps step 0.05 C over 3 C around each bracket, so they
   start inside the band. Under signoff every point is solved afresh with
   the nodeset of the sweep's direction, which holds the starting branch
   wherever it exists, and the set and clear points came out as before. In
   plain ngspice the sweep continues from its first point, and a falling
   sweep that started inside the band dropped to the low branch at once
   (79.475 C against 78.575 C, func at tt on a copy with plain ngspice).
   Benches run in plain ngspice (the crossing and spread runs) sweep from
   outside the band.
   Single points inside the band can still fall onto the other branch: in
   the CI run of commit 699865c the falling fine sweep of func at fast_hot
   began 0.1 C above the last high coarse point, at 79.1 C, and that point
   came out low, so the sweep started on the wrong state and the figure was
   left out. Each fine sweep now begins on the coarse point that held its
   starting state, which solves the same way again (func at fast_hot,
   ``signoff sim``: 85.375 and 78.925 C, as in the run before).

Chatter ripple short of 1 mV at the tap
   The ripple on VREF was sized from the tap's DC ratio, and the string and
   the tap capacitors attenuate it, so the tap saw 0.94 to 0.97 mV pp. The
   bench now runs an AC analysis of the tap at 100 kHz in the released
   state and sizes the source from it, and prints the ripple that the tap
   shows before the ramp (0.99 mV pp at tt, ``signoff sim`` of chatter; the
   0.5 us time step reads the peaks about 1% low).

A planted fault that removed a figure was not caught
   The first planted circuit fault (a copied gate label in hohta_rearm) made
   the window bench stop with "12 input edges opened 10 windows", so the row
   had no value at all, and signoff counts a run that gives no value as an
   error, not as a catch (CI run of commit ceb129a). An edge that opens no
   window now has a window of zero, and the window lasts from the edge until
   ARM is high again, so the same fault reads shortest_us = 0 and longest_us
   = 61.6 at tt (``signoff sim`` of window on a patched copy) and fails both
   window rows.

Review deck refused for its own temperature
   The band dip deck set 82 C with ``option temp``, and ``signoff sim``
   stops a run whose deck moves away from the corner's temperature. The
   deck leaves the temperature to the run, and ``make review-band`` passes
   ``--at temp=82``.

Trim search stopped at power-up
   At 85 C the part is in alarm with code 16 before the sequence starts, so
   the stop on ALARM high ended the run at once. The stop condition also
   needs the time to be past the first dwell.

Trip points chosen by the solver
   In signoff's HSPICE compatibility mode every point of a DC sweep is
   solved afresh, and inside a hysteresis band the circuit has two
   solutions, so the state at such a point was the solver's choice and no
   nodeset held it. That gave the 0.05 C hysteresis at slow_cold, the
   stopped trim samples, the wrong start-up expectation at 122 C and a
   bias in every trimmed trip: a point inside the band that solves on the
   alarm branch reads as an early trip, so the tt trimmed errors moved from
   -0.58..+0.03 C to -1.48..-0.13 C (CI run of commit 81e466f). Every
   configuration now runs ngspice in its standard mode, where a sweep
   carries each solution to the next, and every sweep that a figure rests
   on starts outside the band. A rising set-point sweep steps 1 C up from
   30 C under the threshold to bracket the flip, then 0.05 C from 10 C
   under the bracket, so its first point lies under the clear point and
   has one solution; the clear point is found the same way from above.
   The post refuses a sweep that does not start in the state it leaves,
   whose first point draws no bias current, or that flips more than once.
   func confirms each of its four trips with two transient probes 0.1 C
   either side, each from an operating point that VREF, 5% off, puts
   outside the band. At tt the sweeps give 85.025, 78.575, 124.875 and
   118.525 C with every probe agreeing, and at slow_cold 85.125, 78.725,
   125.025 and 118.725 C (``signoff sim`` of func, bias, sense, comparator
   and buffer extracted).

A sweep after a transient flips late
   With the range changed by alter in place of a reset, func's 125 C sweeps
   ran after the 85 C probes and read 125.125 C and 118.775 C, 0.25 C above
   the 124.85 C that transient probes bisect, and two of the four probes
   disagreed (``signoff sim`` of func at tt). The same sweep run straight
   after the parse reads 124.875 C, and 125.025 C after one short
   transient (plain ngspice on that run's deck). The cause inside ngspice
   was not traced further. Every deck now runs all its sweeps before its
   first transient.

Standard mode parses the circuit seven times slower
   Under ngbehavior=std ngspice took 20 s to parse the whole circuit and
   11.6 s for each reset, against 2.8 s and 1.1 s under hsa (plain ngspice
   on one deck), while a transient of 35 us takes about 6 s in either
   mode. Decks therefore make no reset: the range, the trim bits and the
   VREF steps move by alter, and the trim bench takes its diode sweep from
   the same deck as its trimmed sweeps instead of a deck of its own.

Probe operating points at the wrong VREF
   The first func probes all started released, the alarm-state ones
   included: ngspice takes a source's dc value, where one is given, for the
   operating point of a transient, not the first point of its pwl. The
   probes' VREF source has a pwl only, whose first point each probe sets by
   alter. ``option temp`` in a script read by ``source`` is ignored, so the
   probes are written out in the deck.

Model bench fit missed by the solver's tolerance
   In standard mode the model bench's diode fit failed at tt ("fit misses a
   point by 45 uV"): a sweep that carries its solution from point to point
   stops within ngspice's default reltol of 1e-3 of it, which let VBE
   wander by about 60 uV. The model bench's decks set reltol to 1e-5, which
   leaves under 0.1 uV of scatter and a fit residual of 24 uV, and the taps
   bench sets 1e-6, since at the default one code's step of VSET read 0.73
   to 1.28 units (``signoff sim`` of model and taps at tt).

Model bench noise point not balanced
   The noise point of the comparator at its set decision gave a first-stage
   gain of 3.8 to 4.5 against at least 10 at tt and slow_cold, because the
   point, solved afresh inside the band, could land with the clear gate
   selected. The noise deck now holds ARM low, which keeps the set gate on,
   so the point has one solution, and the gain reads 52 to 56. The decision
   sweeps start 40 mV outside the band, stop at their flip, and each fine
   sweep starts one coarse step past the other decision (``signoff sim`` of
   model at the three corners: agreement within 0.02 C, about 4.5 CPU
   minutes a corner against about 30 before).

CI over 30 minutes after the move to standard mode
   With every sweep carried from outside the band, the spec check of
   ``.ci/run`` on a clean clone of commit 35c7060 still took 2,028 s on 8
   cores, so CI would have run near 40 minutes against the specification's
   aim of 30, before the early-warning channel adds a second search to
   every trim sample. The trim search spent most of its time stepping
   codes 1 to 9, which no part flips at, with 0.1 us steps; every run
   parsed the kit's model files for 14 s; the coarse sweeps ran 16 to 25 C
   past their flip; the ten func samples swept their clear points and ran
   eight probes that no row reads; and the iq transient took its 20 ns
   print step as its largest step. Now every configuration sets
   ``skywaterpdk`` (7 s of parse) and KLU (a fifth off a transient), the
   trim search steps from code 10 and runs the whole sequence again only
   if the part flips there, a func sample sweeps its set points alone, and
   iq allows 0.1 us steps. ``signoff sim`` at each corner with two samples
   (comparator, buffer, bias and sense extracted, as in CI): the trim
   search took 51 to 77 s against 95 to 140 s with the same codes and
   trimmed errors at all three corners, a func sample 34 s against 109 s,
   the nominal func run read the same four trip points, and iq read the
   same 5.527 uA in 29 s against 101 s. ``.ci/run`` on a clean clone of
   commit fbf9f9b then took 14.7 minutes, its spec check 768 s and 5,935
   CPU-seconds, the trim bench 2,866 of them.

Coarse sweep stopped on a false flip
   For CI time the coarse 1 C sweeps were made to stop at their first point
   past the flip. In the next CI run (``.ci/run`` on a clean clone of
   commit f9b1804) trim sample 7 at slow_cold gave no trimmed trip in the
   125 C range: its coarse sweep was high at 118 C, so the fine sweep ran
   from 108 C to 118.45 C and never flipped. The same deck with the whole
   coarse sweep (plain ngspice) reads high at 118 to 120 C, low again from
   121 to 124 C and high from 125 C: a 1 C step inside the band can carry
   the solution onto the alarm branch for a few points. The coarse sweeps
   run to their end again and their last point on the near side places
   the bracket, as before; the same sample's fine sweeps then read -0.825
   / -0.975 C, each with one edge. The fine sweeps step 0.05 C, and one
   that flips more than once is refused. For the same reason the start-up
   bench reaches a die from 12 C under to 3 C over a threshold in 0.05 C
   steps from 12 C under it, and the band start-up bench reaches its die
   in 0.05 C steps from 12 C under it, where both had used 1 C and 2 C
   steps through the band.
