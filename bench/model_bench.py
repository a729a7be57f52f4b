#!/usr/bin/env python3
"""The Python model fitted from block simulations at one corner, against the whole circuit."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import trim_bench  # noqa: E402
from trim_bench import environment, read_taps, run_ngspice, taps_deck  # noqa: E402
from model import diode as diode_fit  # noqa: E402
from model import fit, spread, taps as taps_model, trip  # noqa: E402
from model.drift import Drift  # noqa: E402

TRIM_VDD = 1.8
THRESHOLDS = (85, 125)
MID_CODE = 16
# the diode over every code's trip point in both ranges (up to about 140 C); the
# cascoded bias bends VBE above 145 C, past what a fourth-order fit holds to 30 uV
DIODE_SWEEP = (30, 145, 1)

# the self-test tap must lie this far above VBE where VBE is highest
COLD = -40.0
COLD_SWEEP = (-40, 20, 1)

# comparator sweeps: VBE starts this far outside the band, 2 mV coarse then 20 uV fine
OUTSIDE = 40e-3
COARSE = 2e-3
FINE = 20e-6
# a sweep stops on its first point past this share of the supply, OUT's here and ALARM's
# in the whole circuit
HIGH_OUT = 0.8

# whole circuit at code 16: from this far under the model's clear point, in 0.05 C steps,
# to its trip or this far over the threshold
CIRCUIT_UNDER = 2.0
CIRCUIT_OVER = 22.0
CIRCUIT_STEP = 0.05
# the circuit's VBE at the first point, against the block fit of hohta_sense on hohta_bias
CIRCUIT_VBE_TOLERANCE = 0.2e-3

# the diode node and a tap as the comparator sees them in the whole circuit
VBE_SOURCE = 26e3
VBE_CAP = "2p"
TAP_SOURCE = "150k"
TAP_CAP = "1p"

NOISE_LOW = 1.0
BOLTZMANN = 1.380649e-23

# a dc sweep starts each point from the last one and stops within reltol of it: at the
# default 1e-3 the diode sweep wanders by 60 uV, twice what its fit allows
RELTOL = 1e-5

MISMATCH_SEEDS = (101, 102, 103, 104)
SPREAD_CODES = (12, 16, 20)
LOWEST_GAIN = 10.0

def models(header, netlist, seed=None):
    """Header and cells; a seed turns mismatch on with its own draw.

    ngspice keeps the first `.option seed` it reads and the last `.param`, so
    the seed goes above the header and the switch below it.
    """
    if seed is None:
        return f".include {header}\n.include {netlist}"
    return f".option seed={seed}\n.include {header}\n.param MC_MM_SWITCH=1\n.include {netlist}"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                      f"option reltol={RELTOL:g}", *lines, ".endc", ".end", ""])


def bias_lines():
    return f"""vss vss 0 0
xbias vdd vss vbp vbr rdy_bias hohta_bias
crdy rdy_bias vss 10f
.include {ROOT / 'bench' / 'blocks' / 'bias_load.inc'}"""


def diode_deck(header, netlist, supplies, temperatures, seed=None):
    """VBE of hohta_sense on hohta_bias over temperature, one wrdata file a supply."""
    first, last, step = temperatures
    lines = ["save v(vbe)"]
    for name, supply in supplies:
        lines += [f"alter vdd dc={supply}", f"dc temp {first} {last} {step}", f"wrdata {name} v(vbe)"]
    return f"""hohta_sense on its bias over temperature
{models(header, netlist, seed)}

vdd vdd 0 {TRIM_VDD}
{bias_lines()}
xsense vdd vss vbp vbe hohta_sense

{control(lines)}"""


def decision_sweep(name, temperature, supply, start, stop, step, rising):
    """Control lines of one sweep of the VBE source that stops at OUT's flip.

    rising is ALARM's direction: VBE falls through the set tap, or rises
    through the clear tap. start may be a control variable ($name).
    reset restores the header's temperature and the breakpoints go with
    each sweep, so both are set again for every sweep.
    """
    sign = -1 if rising else 1
    flipped = f"v(out) > {HIGH_OUT * supply:.6g}" if rising else f"v(out) < {(1 - HIGH_OUT) * supply:.6g}"
    return [
        f"alterparam state={0 if rising else 1}",
        "reset",
        f"option temp={temperature}",
        f"stop when {flipped}",
        f"dc vbe {start} {stop:.6g} {sign * step:.6g}",
        "delete all",
        f"wrdata {name} v(out) v(vdd)",
    ]


def decision_lines(case):
    """Coarse sweeps to both decisions from outside the band, then a fine sweep to each of
    the case's own.

    A fine sweep must start outside the band too, so the set sweep starts a coarse step
    above the clear decision and the clear sweep a coarse step under the set decision.
    """
    low, high = case.vtap - OUTSIDE, case.vtap + case.vhys + OUTSIDE
    sweep = partial(decision_sweep, temperature=case.threshold, supply=case.supply)
    lines = [*sweep(coarse_name(case.name("set")), start=f"{high:.6g}", stop=low, step=COARSE, rising=True),
             f"let set_under = {high:.6g} - {COARSE:.6g} * length(v(out))",
             'set set_under = "$&set_under"',
             *sweep(coarse_name(case.name("clear")), start=f"{low:.6g}", stop=high, step=COARSE, rising=False),
             f"let clear_over = {low:.6g} + {COARSE:.6g} * length(v(out))",
             'set clear_over = "$&clear_over"']
    if "set" in case.kinds:
        lines += sweep(case.name("set"), start="$clear_over", stop=low, step=FINE, rising=True)
    if "clear" in case.kinds:
        lines += sweep(case.name("clear"), start="$set_under", stop=high, step=FINE, rising=False)
    return lines


def coarse_name(name):
    return f"{name}_coarse"


def comp_circuit(taps_block):
    """hohta_comp on a real bias with the Schmitt buffer as its load; VSET and VCLR from sources
    through the tap impedance, or from hohta_taps itself."""
    if taps_block:
        taps = """vref vref_src 0 dc 1.2 ac 1
rref vref_src vref 1k
vrange range_src 0 {range_bit*supply}
rrange range_src range 1k
vtrim4 trim4 0 {supply}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtest test 0 0
xtaps vdd vss vref trim4 trim3 trim2 trim1 trim0 range test vset vclr hohta_taps"""
    else:
        taps = f"""vset vset_src 0 {{vtap}}
rset vset_src vset {TAP_SOURCE}
cset vset vss {TAP_CAP}
vclr vclr_src 0 {{vtap+vhys}}
rclr vclr_src vclr {TAP_SOURCE}
cclr vclr vss {TAP_CAP}"""
    return f"""vdd vdd 0 {{supply}}
{bias_lines()}

vbe vbe_src 0 dc {{vin}} ac 1
rbe vbe_src vbe {VBE_SOURCE:g}
cbe vbe vss {VBE_CAP}
{taps}
vrdy rdy_src 0 {{supply}}
rrdy rdy_src rdy 1k
varm arm_src 0 {{arm*supply}}
rarm arm_src arm 1k

xcomp vdd vss vbp vbe vset vclr rdy arm out hohta_comp
xbuffer vdd vss out rdy alarm hohta_schmitt
cwire alarm vss 20f

* the first point of a sweep is solved afresh; state 0 starts it on the set tap, 1 on the clear tap
.nodeset v(out)={{state*supply}} v(xcomp.st2)={{state*supply}} v(xcomp.outb)={{(1-state)*supply}}
.nodeset v(xcomp.vq)={{supply}} v(xcomp.clr)={{state*supply}} v(xcomp.clrb)={{(1-state)*supply}}"""


def comp_deck(header, netlist, cases, seed=None):
    """Decisions of hohta_comp; a case is a DecisionCase."""
    lines = ["save v(out) v(vdd)"]
    for case in cases:
        lines += [f"alterparam supply={case.supply}", f"alterparam vtap={case.vtap:.6g}",
                  f"alterparam vhys={case.vhys:.6g}",
                  *decision_lines(case)]
    return f"""hohta_comp decisions
{models(header, netlist, seed)}
.param supply={TRIM_VDD} vin=0.5 vtap=0.5 vhys=12m state=0 arm=1

{comp_circuit(False)}

{control(lines)}"""


def noise_deck(header, netlist, vdd, threshold, range_bit, level):
    """Input-referred noise of hohta_comp with VBE at its set decision, the taps from hohta_taps at code 16.

    The noise is read at the first stage's output, which stays linear within
    a fine step of the decision while the second stage and OUT are railed.
    """
    lines = ["option sparse", f"option temp={threshold}",
             "op",
             f'echo "op $&v(vref) $&i(vref) $&v(vset) $&v(vbe)" > noise_op_{threshold}',
             "noise v(xcomp.db) vbe dec 20 1 100meg",
             "setplot previous",
             f"wrdata noise_{threshold} inoise_spectrum onoise_spectrum",
             "noise v(vset) vref dec 10 1k 100k",
             "setplot previous",
             f"wrdata tap_noise_{threshold} onoise_spectrum"]
    return f"""hohta_comp noise at its {threshold} C set decision
{models(header, netlist)}
* ARM low holds ref on the set tap, as OUT low does at a set decision, so this point has one solution
.param supply={vdd} vin={level:.6g} state=0 range_bit={range_bit} arm=0

{comp_circuit(True)}

{control(lines)}"""


def circuit_windows(part):
    """First and last temperature of the whole-circuit sweep of each range.

    The sweep starts under the model's clear point, where only the released state
    exists while the model holds; if it does not hold, the sweep may start inside
    the band, where it either follows the released branch as well or starts on the
    alarm branch and is refused.
    """
    windows = {}
    for range_bit, threshold in enumerate(THRESHOLDS):
        try:
            clear = trip.clear_point(part, MID_CODE, range_bit)
        except ValueError as error:
            raise measure.MeasureError(f"model clear point at code {MID_CODE}, {threshold} C: {error}") from None
        first = CIRCUIT_STEP * math.floor((clear - CIRCUIT_UNDER) / CIRCUIT_STEP)
        windows[threshold] = (first, threshold + CIRCUIT_OVER)
    return windows


def circuit_deck(header, netlist, vdd, windows):
    """Rising trip of the whole circuit at code 16 in both ranges, one sweep each that stops at ALARM's rise."""
    bits = "\n".join(f"vtrim{bit} trim{bit}_src 0 {vdd if (MID_CODE >> bit) & 1 else 0}"
                     for bit in range(4, -1, -1))
    lines = ["save v(alarm) v(vdd) v(xdut.vbe)"]
    for range_bit, threshold in enumerate(THRESHOLDS):
        first, last = windows[threshold]
        lines += [f"alter vrange = {range_bit * vdd:g}",
                  f"stop when v(alarm) > {HIGH_OUT * vdd:.6g}",
                  f"dc temp {first:.6g} {last:.6g} {CIRCUIT_STEP:g}",
                  "delete all",
                  f"wrdata circuit_{threshold} v(alarm) v(xdut.vbe)"]
    return f"""hohta trip at code {MID_CODE}, {vdd} V
{trim_bench.includes(header, netlist)}

vdd vdd 0 {vdd}
vref vref_src 0 1.2
vrange range_src 0 0
vtest test_src 0 0
{bits}

{control(lines)}"""


def read_circuit_trip(path, vdd, diode):
    """Rising trip of a whole-circuit sweep that must start released, with its bias on the wanted point."""
    sweep = read_sweep(path, ["temp-sweep", "v(alarm)", "v(xdut.vbe)"])
    first = sweep["temp-sweep"][0]
    moved = sweep["v(xdut.vbe)"][0] - float(diode.voltage(first))
    if abs(moved) > CIRCUIT_VBE_TOLERANCE:
        raise measure.MeasureError(f"{path}: VBE at {first:g} C is {moved * 1e3:+.2f} mV off the block fit, "
                                   "so the bias did not start on its wanted point")
    return measure.trip_point(sweep["temp-sweep"], sweep["v(alarm)"], vdd, rising=True)


def fresh(path):
    if path.exists():
        path.unlink()
    return path


def taps_from(found):
    return taps_model.Taps(
        tuple(tuple(found[(range_bit, code)][0] for code in range(taps_model.CODES)) for range_bit in (0, 1)),
        tuple(tuple(found[(range_bit, code)][1] for code in range(taps_model.CODES)) for range_bit in (0, 1)),
        float(np.mean([values[2] for values in found.values()])))


def decision_level(vin, out, vdd, rising):
    """VBE at which OUT switches in a sweep of the VBE source that starts outside the band.

    OUT rises as VBE falls through the set tap and falls as VBE rises through
    the clear tap. Both sweeps run towards higher overdrive, which is -VBE for a
    set decision, so the trip point reader of the temperature sweeps applies
    with the axis turned round.
    """
    return -measure.trip_point(-np.asarray(vin), np.asarray(out), vdd, rising)


def read_sweep(path, names):
    """Columns of a sweep that stops at its flip; one that stopped at its first point began past it."""
    path = Path(path)
    if path.is_file() and sum(1 for line in path.read_text().splitlines() if line.strip()) == 2:
        raise measure.MeasureError(f"{path}: the sweep stopped at its first point, so it began on the other branch")
    return measure.read_table(path, names)


def read_decision(folder, name):
    table = read_sweep(folder / name, ["v-sweep", "v(out)", "v(vdd)"])
    rising = table["v-sweep"][-1] < table["v-sweep"][0]
    return decision_level(table["v-sweep"], table["v(out)"], table["v(vdd)"][0], rising)


def band_edge(frequency, gain):
    """First frequency where the gain falls 3 dB under its low-frequency value."""
    below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
    if len(below) == 0:
        raise measure.MeasureError("the gain never rolls off inside the noise sweep")
    return float(frequency[below[0]])


def noise_rms(frequency, input_density, output_density, low=NOISE_LOW):
    """Input-referred rms noise: the output density integrated from low through the
    stage's own roll-off, divided by the low-frequency gain."""
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or np.any(input_density <= 0) or np.any(output_density < 0):
        raise measure.MeasureError("noise spectrum is not a rising frequency sweep of positive densities")
    gain = output_density / input_density
    if gain[0] < LOWEST_GAIN:
        raise measure.MeasureError(f"gain {gain[0]:.3g} at the noise point: the first stage is not balanced")
    inside = frequency >= low
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("noise sweep holds no band above its low edge")
    # integrate on a log axis, where a 1/f density is flat
    power = np.trapezoid(output_density[inside] ** 2 * frequency[inside], np.log(frequency[inside]))
    return math.sqrt(power) / gain[0], band_edge(frequency, gain)


def read_noise_op(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    words = path.read_text().split()
    try:
        if len(words) != 5 or words[0] != "op":
            raise ValueError
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: unreadable") from None
    return dict(zip(("vref", "current", "vset", "vbe"), values))


def string_noise_floor(top, current, place, temperature):
    """Thermal noise density (V/rtHz) of the string alone, seen at a tap place units from VSS."""
    unit = top / abs(current) / taps_model.UNITS
    resistance = place * (taps_model.UNITS - place) / taps_model.UNITS * unit
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def transistor_share(white, tap_density, temperature):
    """Share of the input noise power at one frequency that neither the VBE source
    resistance nor the tap explains."""
    sources = 4 * BOLTZMANN * (temperature + 273.15) * VBE_SOURCE + tap_density ** 2
    return 1 - sources / white ** 2


def comparator_noise(folder, header, netlist, vdd, taps, offset):
    """rms input noise of hohta_comp at each set decision, the roll-off frequency, the tap
    noise over the string's thermal floor and the transistors' share at 10 kHz."""
    sigmas, details = [], []
    for range_bit, threshold in enumerate(THRESHOLDS):
        vtap = taps.set[range_bit][MID_CODE]
        level = vtap + offset.at(threshold) + FINE
        run_ngspice(folder, f"noise_{threshold}", noise_deck(header, netlist, vdd, threshold, range_bit, level))
        spectrum = measure.read_table(folder / f"noise_{threshold}",
                                      ["frequency", "inoise_spectrum", "onoise_spectrum"])
        sigma, edge = noise_rms(spectrum["frequency"], spectrum["inoise_spectrum"], spectrum["onoise_spectrum"])
        point = read_noise_op(folder / f"noise_op_{threshold}")
        tap = measure.read_table(folder / f"tap_noise_{threshold}", ["frequency", "onoise_spectrum"])
        floor = string_noise_floor(point["vref"], point["current"], taps.index(vtap), threshold)
        string = tap["onoise_spectrum"][0] / floor
        if string < 0.8:
            raise measure.MeasureError(f"tap noise is {string:.2f} of the string's thermal floor at {threshold} C: "
                                       "res_high_po makes no noise")
        white = np.interp(1e4, spectrum["frequency"], spectrum["inoise_spectrum"])
        share = transistor_share(white, np.interp(1e4, tap["frequency"], tap["onoise_spectrum"]), threshold)
        if share < 0.25:
            raise measure.MeasureError(f"the transistors give {share:.0%} of the input noise at 10 kHz "
                                       f"and {threshold} C: they make no noise")
        sigmas.append(sigma)
        details.append((edge, string, share))
    return Drift(*sigmas), details


def fit_diode(table, name, bounded_slope=True):
    try:
        fitted = diode_fit.fit(table["temp-sweep"], table["v(vbe)"])
    except ValueError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    if fitted.residual > 30e-6:
        raise measure.MeasureError(f"{name}: fit misses a point by {fitted.residual * 1e6:.0f} uV")
    slope = float(fitted.slope(85.0))
    if bounded_slope and not -2.5e-3 < slope < -1.5e-3:
        raise measure.MeasureError(f"{name}: slope {slope * 1e3:.3f} mV/C at 85 C is out of bounds")
    return fitted


def diodes(folder, header, netlist, vdd):
    supplies = [("diode_trim", TRIM_VDD), ("diode_corner", vdd)]
    run_ngspice(folder, "diode", diode_deck(header, netlist, supplies, DIODE_SWEEP))
    return {name.split("_")[1]: fit_diode(measure.read_table(folder / name, ["temp-sweep", "v(vbe)"]), name)
            for name, _ in supplies}


def cold_diode(folder, header, netlist, vdd):
    """VBE at -40 C from a fit of hohta_sense on hohta_bias from -40 to 20 C at the corner's supply."""
    run_ngspice(folder, "diode_cold", diode_deck(header, netlist, [("diode_cold", vdd)], COLD_SWEEP))
    # the fit is centred at 85 C, so its slope there says nothing of a cold sweep
    table = measure.read_table(folder / "diode_cold", ["temp-sweep", "v(vbe)"])
    return float(fit_diode(table, "diode_cold", bounded_slope=False).voltage(COLD))


def self_test_tap(folder, header, netlist, vdd):
    """VSET of hohta_taps with TEST high, the same in both ranges and at any code."""
    fresh(folder / "test_tap")
    deck = taps_deck(models(header, netlist), vdd, [MID_CODE], name="test_tap")
    if deck.count("vtest test_src 0 0\n") != 1:
        raise measure.MeasureError("the taps deck has no TEST source to raise")
    deck = deck.replace("vtest test_src 0 0\n", f"vtest test_src 0 {vdd}\n")
    run_ngspice(folder, "test_tap", deck)
    return read_test_tap(folder / "test_tap")


def read_test_tap(path):
    found = read_taps(path, [MID_CODE])
    levels = [found[(range_bit, MID_CODE)][0] / found[(range_bit, MID_CODE)][2] for range_bit in (0, 1)]
    if abs(levels[0] - levels[1]) > 1e-4:
        raise measure.MeasureError(f"{path}: the test tap differs between the ranges "
                                   f"({levels[0]:.5f} and {levels[1]:.5f} of VREF)")
    return found[(0, MID_CODE)][0]


def taps_nominal(folder, header, netlist, vdd):
    fresh(folder / "taps")
    run_ngspice(folder, "taps", taps_deck(models(header, netlist), vdd, range(taps_model.CODES)))
    taps = taps_from(read_taps(folder / "taps", range(taps_model.CODES)))
    try:
        taps_model.check(taps)
    except ValueError as error:
        raise measure.MeasureError(f"taps: {error}") from None
    return taps


@dataclass(frozen=True)
class DecisionCase:
    """One tap pair of hohta_comp at one supply, and the decisions read on it."""

    prefix: str
    supply_name: str
    supply: float
    threshold: int
    vtap: float
    vhys: float
    kinds: tuple

    def name(self, kind):
        return f"{self.prefix}{kind}_{self.supply_name}_{self.threshold}"

    def tap(self, kind):
        return self.vtap if kind == "set" else self.vtap + self.vhys


def decision_cases(taps, supplies, kinds, prefix=""):
    cases = []
    for supply_name, supply in supplies:
        for range_bit, threshold in enumerate(THRESHOLDS):
            vtap = taps.set[range_bit][MID_CODE]
            vhys = taps.clear[range_bit][MID_CODE] - vtap
            cases.append(DecisionCase(prefix, supply_name, supply, threshold, vtap, vhys, tuple(kinds)))
    return cases


def checked_decision(folder, name):
    """VBE at a fine decision, which must lie within a coarse step of its coarse sweep's."""
    fine = read_decision(folder, name)
    coarse = read_decision(folder, coarse_name(name))
    if abs(fine - coarse) > COARSE:
        raise measure.MeasureError(f"{name}: the fine decision at {fine * 1e3:.3f} mV is "
                                   f"{(fine - coarse) * 1e3:+.3f} mV off the coarse one")
    return fine


def offsets(folder, cases):
    """{(kind, supply name): Drift} of VBE at the decision minus its tap."""
    levels = {}
    for case in cases:
        for kind in case.kinds:
            level = checked_decision(folder, case.name(kind)) - case.tap(kind)
            levels.setdefault((kind, case.supply_name), {})[case.threshold] = level
    found = {key: Drift(value[85], value[125]) for key, value in levels.items()}
    for key, drift in found.items():
        if max(abs(drift.at_85), abs(drift.at_125)) > 20e-3:
            raise measure.MeasureError(f"comparator {key[0]} offset at {key[1]} supply is over 20 mV")
    return found


def comparator(folder, header, netlist, vdd, taps):
    cases = decision_cases(taps, [("corner", vdd)], ("set", "clear"))
    if vdd != TRIM_VDD:
        cases += decision_cases(taps, [("trim", TRIM_VDD)], ("set",))
    run_ngspice(folder, "comp", comp_deck(header, netlist, cases))
    found = offsets(folder, cases)
    if vdd == TRIM_VDD:
        found[("set", "trim")] = found[("set", "corner")]
    return ({"trim": found[("set", "trim")], "corner": found[("set", "corner")]},
            {"corner": found[("clear", "corner")]})


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def mismatch(folder, header, netlist, vdd, part):
    """Spreads of the block quantities over the mismatch seeds, and where each comes from."""
    vbe, vbe_change, tap_moves, tap_places, offset, offset_change = [], [], [], [], [], []
    cases = decision_cases(part.taps, [("trim", TRIM_VDD)], ("set",))
    for seed in MISMATCH_SEEDS:
        name = f"diode_seed{seed}"
        run_ngspice(folder, name, diode_deck(header, netlist, [(name, TRIM_VDD)], (85, 125, 40), seed))
        table = measure.read_table(folder / name, ["temp-sweep", "v(vbe)"])
        if list(table["temp-sweep"]) != [85.0, 125.0]:
            raise measure.MeasureError(f"{name}: not the 85 and 125 C points")
        nominal = measure.read_table(folder / "diode_trim", ["temp-sweep", "v(vbe)"])
        moved = table["v(vbe)"] - np.interp(table["temp-sweep"], nominal["temp-sweep"], nominal["v(vbe)"])
        vbe.append(moved[0])
        vbe_change.append(moved[1] - moved[0])

        name = f"taps_seed{seed}"
        fresh(folder / name)
        run_ngspice(folder, name, taps_deck(models(header, netlist, seed), vdd, SPREAD_CODES, name))
        for (range_bit, code), values in read_taps(folder / name, SPREAD_CODES).items():
            for level, nominal in zip(values[:2], (part.taps.set[range_bit][code], part.taps.clear[range_bit][code])):
                tap_moves.append(level - nominal)
                tap_places.append(part.taps.index(nominal))

        name = f"comp_seed{seed}"
        seed_cases = [replace(case, prefix=f"seed{seed}_") for case in cases]
        run_ngspice(folder, name, comp_deck(header, netlist, seed_cases, seed))
        moved = offsets(folder, seed_cases)[("set", "trim")].plus(
            Drift(-part.offset_set["trim"].at_85, -part.offset_set["trim"].at_125))
        offset.append(moved.at_85)
        offset_change.append(moved.at_125 - moved.at_85)

    try:
        unit = taps_model.unit_sigma(tap_moves, tap_places, part.taps.top)
    except ValueError as error:
        raise measure.MeasureError(f"taps: {error}") from None
    found = spread.Spread(rms(vbe), rms(vbe_change), unit, rms(offset), rms(offset_change))
    # a seed without mismatch repeats the nominal deck to the last digit
    if not (min(vars(found).values()) > 0 and found.vbe_85 > 10e-6 and found.offset_85 > 10e-6
            and found.unit > 1e-4):
        raise measure.MeasureError(f"mismatch seeds hardly move the blocks ({vars(found)}): MC_MM_SWITCH did not act")
    if found.vbe_85 > 10e-3 or found.unit > 0.1 or found.offset_85 > 10e-3:
        raise measure.MeasureError(f"a mismatch spread is out of bounds: {vars(found)}")
    count = len(MISMATCH_SEEDS)
    sources = (f"spreads from {count} mismatch seeds ({', '.join(map(str, MISMATCH_SEEDS))}) a block: "
               f"VBE at 85 C {found.vbe_85 * 1e3:.3f} mV and its change to 125 C {found.vbe_drift * 1e3:.3f} mV "
               f"rms from hohta_sense on hohta_bias at {TRIM_VDD} V, "
               f"string unit {found.unit * 100:.3f} % rms from {len(tap_moves)} tap moves of hohta_taps "
               f"at codes {', '.join(map(str, SPREAD_CODES))}, "
               f"set offset at 85 C {found.offset_85 * 1e3:.3f} mV and its change to 125 C "
               f"{found.offset_drift * 1e3:.3f} mV rms from hohta_comp sweeps at {TRIM_VDD} V")
    return found, sources


def circuit_trips(folder, header, netlist, vdd, part):
    run_ngspice(folder, "circuit", circuit_deck(header, netlist, vdd, circuit_windows(part)))
    return {threshold: read_circuit_trip(folder / f"circuit_{threshold}", vdd, part.diode["corner"])
            for threshold in THRESHOLDS}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def model_figures(part, spread_found, trips):
    figures = {}
    for range_bit, threshold in enumerate(THRESHOLDS):
        try:
            predicted = trip.set_point(part, MID_CODE, range_bit)
            figures[f"agree{threshold}_c"] = predicted - trips[threshold]
            figures[f"model_set{threshold}_c"] = predicted
            figures[f"circuit_set{threshold}_c"] = trips[threshold]
            figures[f"model_hyst{threshold}_c"] = trip.hysteresis(part, MID_CODE, range_bit)
        except ValueError as error:
            raise measure.MeasureError(f"model at code {MID_CODE}, {threshold} C: {error}") from None
    try:
        code, errors = trip.trimmed_errors(part)
    except (trip.OutOfRange, ValueError) as error:
        raise measure.MeasureError(f"model trim of the fitted part: {error}") from None
    figures["model_code"] = code
    for threshold in THRESHOLDS:
        figures[f"model_err{threshold}_c"] = errors[threshold]
    try:
        errors, codes, out_of_range = spread.trimmed_spread(part, spread_found)
    except ValueError as error:
        raise measure.MeasureError(f"model samples: {error}") from None
    if out_of_range:
        raise measure.MeasureError(f"{out_of_range} of {spread.SAMPLES} model samples are out of trim range")
    figures["trimmed_low_c"] = float(errors.min())
    figures["trimmed_high_c"] = float(errors.max())
    figures["code_low"] = min(codes)
    figures["code_high"] = max(codes)
    return figures


def main():
    try:
        header, netlist, folder, vdd = environment()
        diode = diodes(folder, header, netlist, vdd)
        taps = taps_nominal(folder, header, netlist, vdd)
        offset_set, offset_clear = comparator(folder, header, netlist, vdd, taps)
        noise, details = comparator_noise(folder, header, netlist, vdd, taps, offset_set["corner"])
        part = trip.Part(diode, taps, offset_set, offset_clear, noise)
        spread_found, sources = mismatch(folder, header, netlist, vdd, part)
        trips = circuit_trips(folder, header, netlist, vdd, part)
        figures = model_figures(part, spread_found, trips)
        figures["test_margin_mv"] = 1e3 * (self_test_tap(folder, header, netlist, vdd)
                                           - cold_diode(folder, header, netlist, vdd))
        figures.update({
            "slope85_mv_per_c": 1e3 * float(part.diode["corner"].slope(85.0)),
            "slope125_mv_per_c": 1e3 * float(part.diode["corner"].slope(125.0)),
            "unit_mv": 1e3 * taps.unit(),
            "offset85_mv": 1e3 * offset_set["corner"].at_85,
            "offset125_mv": 1e3 * offset_set["corner"].at_125,
            "noise85_estimate_uv": 1e6 * noise.at_85,
            "noise125_estimate_uv": 1e6 * noise.at_125,
            "spread_vbe85_mv": 1e3 * spread_found.vbe_85,
            "spread_unit_pct": 100 * spread_found.unit,
            "spread_offset85_mv": 1e3 * spread_found.offset_85,
        })
        lines = [measure.format_figure(name, value) for name, value in figures.items()]

        # set points of every code at the trim supply, for the datasheet plot
        trip_points = {str(range_bit): [trip.set_point(part, code, range_bit, "trim")
                                        for code in range(taps_model.CODES)] for range_bit in (0, 1)}
    except (measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    fit.save(folder / fit.NAME, part, spread_found, {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "folder": str(folder),
        "commit": commit(), "circuit": {str(threshold): trips[threshold] for threshold in THRESHOLDS},
        "trip_c": trip_points, "sources": sources, "samples": spread.SAMPLES, "seed": spread.SEED})
    print("\n".join(lines))
    print(f"model from block fits; the circuit figures are the whole circuit at code {MID_CODE}, {vdd} V")
    print(sources)
    print(f"comparator noise is an estimate from .noise: hohta_comp at its set decision with hohta_taps "
          f"and a real bias, integrated from {NOISE_LOW:g} Hz through the first stage roll-off, "
          f"a Gaussian term on every decision of the {spread.SAMPLES} model samples (numpy seed {spread.SEED})")
    for threshold, (edge, string, share) in zip(THRESHOLDS, details):
        print(f"noise at {threshold} C: roll-off at {edge / 1e3:.0f} kHz, tap noise {string:.2f} times the "
              f"string's thermal floor, transistors {share:.0%} of the input noise at 10 kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
