#!/usr/bin/env python3
"""Figures from the waveforms that the HOHTA benches write.

Each deck writes its waveforms with ngspice's wrdata (one scale column and
named vectors). `python3 bench/measure.py BENCH` reads them from the run
folder ($SIGNOFF_DIR, or the current folder) and prints `name = value`
lines. Every waveform carries its own stimulus (a window marker, the
injected current, the supply), so no time is copied from the deck.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HIGH = 0.7
LOW = 0.3

# supply current of a running bias at the first point of a whole-circuit sweep,
# every corner from -40 to 140 C
BIAS_CURRENT = (2e-6, 20e-6)
PROBE_SETTLED = 10e-6


class MeasureError(Exception):
    """A waveform is missing, garbled, or does not show what the case needs."""


NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small", re.I | re.M)


def ngspice_failure(log):
    """First line of an ngspice log that reports a failure, or None.

    ngspice exits 0 after a failed control line, so the exit code alone
    does not show it."""
    found = NGSPICE_FAILURE.search(log)
    if not found:
        return None
    return log[found.start():].splitlines()[0].strip()


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(name.lower())]
    return columns


def logic_edges(x, y, vdd):
    """Full logic transitions as (x at mid supply, +1 rising or -1 falling).

    A transition counts once the signal has gone from below 30% of the
    supply to above 70%, or back, so ripple around one threshold is no edge.
    """
    state = None
    edges = []
    for index in range(len(y)):
        level = y[index] / vdd
        new = 1 if level > HIGH else (0 if level < LOW else state)
        if state is not None and new != state:
            edges.append((mid_crossing(x, y, vdd / 2, index), 1 if new else -1))
        state = new
    return edges


def mid_crossing(x, y, level, index):
    """The last crossing of level at or before sample index, interpolated."""
    for k in range(index, 0, -1):
        if (y[k] - level) * (y[k - 1] - level) <= 0 and y[k] != y[k - 1]:
            return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
    return x[index]


def state_at(x, y, vdd, at):
    """'high' or 'low' at x = at; a level between the thresholds is undecided."""
    if at < min(x[0], x[-1]) or at > max(x[0], x[-1]):
        raise MeasureError(f"state asked at {at:g}, outside the waveform")
    if x[-1] < x[0]:
        x, y = x[::-1], y[::-1]
    level = np.interp(at, x, y) / vdd
    if level > HIGH:
        return "high"
    if level < LOW:
        return "low"
    raise MeasureError(f"undecided logic level {level * vdd:.3f} V at {at:g}")


def trip_point(temperature, alarm, vdd, rising, current=None):
    """Trip temperature of a sweep that starts outside the band and carries its state.

    The sweep must start in the state it leaves, end in the other, and make
    exactly one edge. A sweep whose points are solved afresh can fall onto the
    other branch inside the band and flip more than once; that is the
    solver's choice and not a trip, so it is refused. Where the supply current
    is given, the first point must also draw a running bias's current, since
    the bias has another solution that draws next to none.
    """
    start, end = ("low", "high") if rising else ("high", "low")
    if (temperature[-1] > temperature[0]) != rising:
        raise MeasureError(f"the sweep runs {'down' if rising else 'up'}, not {'up' if rising else 'down'}")
    if current is not None:
        drawn = -current[0]
        if not BIAS_CURRENT[0] <= drawn <= BIAS_CURRENT[1]:
            raise MeasureError(f"the sweep starts with {drawn * 1e6:.3g} uA from VDD: the bias is not running")
    if state_at(temperature, alarm, vdd, temperature[0]) != start:
        raise MeasureError(f"sweep starts {end}, not {start}")
    if state_at(temperature, alarm, vdd, temperature[-1]) != end:
        raise MeasureError(f"sweep ends {start}, not {end}: no trip in the sweep")
    edges = logic_edges(temperature, alarm, vdd)
    if len(edges) != 1:
        raise MeasureError(f"the sweep flips {len(edges)} times: it did not carry its state")
    return edges[0][0]


def carried_state(temperature, alarm, vdd, current):
    """ALARM's state at the end of a rising sweep that carries its state from
    under the band: it must start low with the bias running and flip at most once."""
    if temperature[-1] <= temperature[0]:
        raise MeasureError("the sweep does not rise")
    drawn = -current[0]
    if not BIAS_CURRENT[0] <= drawn <= BIAS_CURRENT[1]:
        raise MeasureError(f"the sweep starts with {drawn * 1e6:.3g} uA from VDD: the bias is not running")
    if state_at(temperature, alarm, vdd, temperature[0]) != "low":
        raise MeasureError("sweep starts high, not low")
    edges = logic_edges(temperature, alarm, vdd)
    if len(edges) > 1:
        raise MeasureError(f"the sweep flips {len(edges)} times: it did not carry its state")
    return state_at(temperature, alarm, vdd, temperature[-1])


def swept_trip(folder, name, vdd, rising):
    """Trip point from a set-point or clear-point sweep file (temperature, ALARM, supply current)."""
    sweep = read_table(folder / name, ["temp-sweep", "v(alarm)", "i(vdd)"])
    return trip_point(sweep["temp-sweep"], sweep["v(alarm)"], vdd, rising, sweep["i(vdd)"])


def probe(t, alarm, vref, vdd, start):
    """Final ALARM state of a transient probe at a fixed die temperature.

    The probe starts from an operating point that VREF has moved outside the
    band, in the state start, and VREF then returns. ALARM must hold its final
    state over the last 10 us, or the probe did not decide.
    """
    if abs(vref[-1] - vref[0]) < 0.01 * abs(vref[-1]):
        raise MeasureError("VREF does not move in the probe")
    if state_at(t, alarm, vdd, t[0]) != start:
        raise MeasureError(f"the probe starts {state_at(t, alarm, vdd, t[0])}, not {start}")
    final = state_at(t, alarm, vdd, t[-1])
    if t[-1] - t[0] < PROBE_SETTLED or any(where > t[-1] - PROBE_SETTLED for where, _ in logic_edges(t, alarm, vdd)):
        raise MeasureError(f"ALARM still moves in the last {PROBE_SETTLED * 1e6:g} us of the probe")
    return final


def window(x, marker):
    """Start and end of the interval where a 0/1 marker is high."""
    inside = np.flatnonzero(marker > 0.5)
    if len(inside) == 0:
        raise MeasureError("window marker never rises")
    return x[inside[0]], x[inside[-1]]


def peak_to_peak(t, y, marker):
    """Swing of y while a 0/1 marker is high."""
    start, stop = window(t, marker)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the window holds fewer than three points")
    return float(np.max(y[inside]) - np.min(y[inside]))


def edges_in_window(t, alarm, vdd, start, stop, first_state):
    """ALARM edges between start and stop, after checking the state at start."""
    state = state_at(t, alarm, vdd, start)
    if state != first_state:
        raise MeasureError(f"ALARM is {state} when the window opens, not {first_state}")
    return sum(1 for where, _ in logic_edges(t, alarm, vdd) if start < where <= stop)


def step_time(t, stimulus):
    """When a stimulus step crosses half its swing."""
    before, after = stimulus[0], stimulus[-1]
    if abs(after - before) <= 1e-15:
        raise MeasureError("stimulus has no step")
    half = (before + after) / 2
    for k in range(1, len(stimulus)):
        if (stimulus[k] - half) * (stimulus[k - 1] - half) <= 0 and stimulus[k] != stimulus[k - 1]:
            return t[k - 1] + (half - stimulus[k - 1]) * (t[k] - t[k - 1]) / (stimulus[k] - stimulus[k - 1])
    raise MeasureError("stimulus never crosses half its step")


def delay(t, alarm, vdd, t_step, rising):
    """Time from a step to ALARM's edge in the expected direction."""
    before = state_at(t, alarm, vdd, t_step)
    if before != ("low" if rising else "high"):
        raise MeasureError(f"ALARM is {before} at the step")
    want = 1 if rising else -1
    for where, direction in logic_edges(t, alarm, vdd):
        if where <= t_step:
            continue
        if direction != want:
            raise MeasureError("ALARM moved the wrong way after the step")
        return where - t_step
    raise MeasureError("ALARM never switched after the step")


def release(t, alarm, vdd, t_step):
    """Delay from a write to ALARM falling, which must then stay low."""
    delay_after = delay(t, alarm, vdd, t_step, rising=False)
    if state_at(t, alarm, vdd, t[-1]) != "low":
        raise MeasureError("ALARM rose again after the write")
    return delay_after


def supply_ramp_end(t, supply):
    """When the supply first reaches 99% of its final value."""
    final = supply[-1]
    reached = np.flatnonzero(supply >= 0.99 * final)
    if final <= 0 or len(reached) == 0:
        raise MeasureError("supply never ramps")
    return t[reached[0]]


def startup(t, alarm, vdd, ramp_end, expect_high):
    """Settling time after the ramp and pulses of the opposite state.

    ALARM is low while the bias starts. A part that must come up low has no
    rising edge at all; one that must come up high rises once and never
    falls again. A final state other than the expected one is a failure,
    not a long settling time.
    """
    final = state_at(t, alarm, vdd, t[-1])
    expected = "high" if expect_high else "low"
    if final != expected:
        raise MeasureError(f"ALARM ends {final}, expected {expected}")
    edges = logic_edges(t, alarm, vdd)
    if expect_high:
        rises = [where for where, direction in edges if direction > 0]
        pulses = sum(1 for where, direction in edges if direction < 0 and where > rises[0])
    else:
        pulses = sum(1 for _, direction in edges if direction > 0)
    settle = max([ramp_end] + [where for where, _ in edges]) - ramp_end
    return settle, pulses


def dip_window(t, supply, vdd):
    """Start and end of a supply dip after power-up, at 99% of the supply."""
    ramp_end = supply_ramp_end(t, supply)
    low = np.flatnonzero((t > ramp_end) & (supply < 0.99 * vdd))
    if len(low) == 0:
        raise MeasureError("the supply never dips")
    return t[low[0]], t[low[-1]]


def dip_recovery(t, alarm, supply, vdd):
    """Time from the end of a dip to ALARM's last rise, for a die above the threshold."""
    start, end = dip_window(t, supply, vdd)
    if state_at(t, alarm, vdd, start) != "high":
        raise MeasureError("ALARM is not high before the dip")
    if state_at(t, alarm, vdd, t[-1]) != "high":
        raise MeasureError("ALARM does not come back after the dip")
    rises = [where for where, direction in logic_edges(t, alarm, vdd) if direction > 0]
    return max(0.0, rises[-1] - end)


def windows(t, arm, inputs, vdd):
    """Length of the re-arm window that each input edge opens.

    The window of an edge runs from the edge until arm is high again. Arm
    must be low within 1 us of the edge; an edge after which it stays high
    has a window of zero, so a dead detector shows as a short window, not as
    a missing figure. A window that no edge opened is a failure.
    """
    edges = sorted(where for signal in inputs for where, _ in logic_edges(t, signal, vdd))
    if not edges:
        raise MeasureError("no input edge")
    if state_at(t, arm, vdd, t[0]) != "high":
        raise MeasureError("the window is open before the first edge")
    arm_edges = logic_edges(t, arm, vdd)
    opens = [where for where, direction in arm_edges if direction < 0]
    closes = [where for where, direction in arm_edges if direction > 0]
    for opened in opens:
        if not any(edge <= opened <= edge + 1e-6 for edge in edges):
            raise MeasureError(f"the window at {opened:g} follows no input edge")
    lengths = []
    for edge in edges:
        if state_at(t, arm, vdd, min(edge + 1e-6, t[-1])) == "high" and \
                not any(edge <= opened <= edge + 1e-6 for opened in opens):
            lengths.append(0.0)
            continue
        later = [closed for closed in closes if closed > edge]
        if not later:
            raise MeasureError(f"the window after the edge at {edge:g} never closes")
        lengths.append(later[0] - edge)
    return lengths


def self_test(t, alarm, test, vdd):
    """ALARM through one self-test: its rise after TEST rises, its fall after
    TEST falls, how long it is low at the end of the record, and how many edges
    it makes besides that rise and fall (a missing one counts too).

    ALARM must be low when TEST rises. A fall while TEST is still high reads
    as a negative delay, and an edge that never comes reads as the rest of the
    record, so a failed self-test gives figures that fail their rows. The edge
    count covers the whole record, start-up included.
    """
    test_edges = logic_edges(t, test, vdd)
    if [direction for _, direction in test_edges] != [1, -1]:
        raise MeasureError("TEST does not rise once and then fall once")
    (raised, _), (lowered, _) = test_edges
    if state_at(t, alarm, vdd, raised) != "low":
        raise MeasureError("ALARM is high when TEST rises")
    edges = logic_edges(t, alarm, vdd)
    rises = [where for where, direction in edges if direction > 0 and where > raised]
    if not rises:
        return t[-1] - raised, t[-1] - lowered, t[-1] - (edges[-1][0] if edges else t[0]), abs(len(edges) - 2)
    falls = [where for where, direction in edges if direction < 0 and where > rises[0]]
    fall = (falls[0] if falls else t[-1]) - lowered
    low = t[-1] - edges[-1][0] if state_at(t, alarm, vdd, t[-1]) == "low" else 0.0
    return rises[0] - raised, fall, low, abs(len(edges) - 2)


def window_after_test(t, arm, test, vdd):
    """Re-arm window after TEST falls, and ARM's rises while TEST is high.

    An ARM that never rises again reads as the rest of the record, which
    fails the window's row with a figure."""
    test_edges = logic_edges(t, test, vdd)
    if [direction for _, direction in test_edges] != [1, -1]:
        raise MeasureError("TEST does not rise once and then fall once")
    (raised, _), (lowered, _) = test_edges
    rises = [where for where, direction in logic_edges(t, arm, vdd) if direction > 0]
    held = sum(1 for where in rises if raised < where <= lowered)
    later = [where for where in rises if where > lowered]
    return (later[0] if later else t[-1]) - lowered, held


def applied_code(bits, vdd):
    """Trim code from the five bit voltages, TRIM[4] first."""
    code = 0
    for value in bits:
        level = value / vdd
        if LOW <= level <= HIGH:
            raise MeasureError(f"trim bit at {value:.3f} V is no logic level")
        code = 2 * code + (1 if level > HIGH else 0)
    return code


def pick_code(t, alarm, trim_bits, range_bit, vdd):
    """The trim search's result from its transient.

    The sequence is: RANGE high at code 0 (releases any alarm), RANGE low at
    code 0 (ALARM must be low), then one code after another from the first
    code stepped. The trim code is the first code at whose dwell end ALARM is
    high. A part with ALARM high at code 0, or never high by code 31, is out
    of trim range, and codes that do not climb one at a time after the first
    stepped one are refused. Samples taken while an input is between logic
    levels (the supply ramp, an edge) belong to no dwell.
    """
    dwells = []
    for k in range(len(t)):
        levels = [bit[k] / vdd for bit in trim_bits + [range_bit]]
        if any(LOW <= level <= HIGH for level in levels):
            continue
        code = applied_code([bit[k] for bit in trim_bits], vdd)
        high_range = levels[-1] > HIGH
        key = (code, high_range)
        if not dwells or dwells[-1][0] != key:
            dwells.append([key, t[k], t[k]])
        else:
            dwells[-1][2] = t[k]
    searched = False
    stepped = []
    for (code, high_range), _, end in dwells:
        if high_range:
            if code == 0:
                searched = True
            continue
        if not searched:
            continue
        if not stepped and code != 0:
            raise MeasureError(f"code {code} follows the release: code 0 is not checked")
        if len(stepped) > 1 and code != stepped[-1] + 1:
            raise MeasureError(f"code {code} follows code {stepped[-1]}: not one code a dwell")
        stepped.append(code)
        if state_at(t, alarm, vdd, end) == "high":
            if code == 0:
                raise MeasureError("ALARM high at code 0: out of trim range")
            return code
    if not searched:
        raise MeasureError("the sequence never applies RANGE high at code 0")
    raise MeasureError("no flip up to the last code: out of trim range")


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def each_threshold(case):
    """Runs one case for each threshold; a failed case leaves its figures out."""
    def run(folder, vdd, *args):
        figures, errors = {}, []
        for threshold in (85, 125):
            try:
                figures.update(case(folder, vdd, threshold, *args))
            except MeasureError as error:
                errors.append(f"{threshold} C: {error}")
        return figures, errors
    return run


# the state each probe must end in: 0.1 C under and over the set point, over
# and under the clear point
PROBES = (("set_under", "low", "low"), ("set_over", "low", "high"),
          ("clear_over", "high", "high"), ("clear_under", "high", "low"))


def func_sample(folder):
    """True for a mismatch sample's func run, which sweeps its set points alone.

    The deck writes `sample 0` or `sample 1` to func_run, and it must agree
    with signoff's SIGNOFF_SEED, which is empty in a nominal run."""
    path = Path(folder) / "func_run"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "sample" or words[1] not in ("0", "1"):
        raise MeasureError(f"{path}: unreadable: {path.read_text().strip()!r}")
    sample = words[1] == "1"
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    if sample != seeded:
        raise MeasureError(f"the deck ran as {'a sample' if sample else 'nominal'}, "
                           f"signoff as {'a sample' if seeded else 'nominal'}")
    return sample


@each_threshold
def figures_func(folder, vdd, threshold):
    rise = swept_trip(folder, f"func_up_{threshold}", vdd, True)
    if func_sample(folder):
        return {f"set{threshold}_c": rise, f"err{threshold}_c": rise - threshold}
    fall = swept_trip(folder, f"func_down_{threshold}", vdd, False)
    misses = 0
    for case, start, end in PROBES:
        wave = read_table(folder / f"probe_{case}_{threshold}", ["time", "v(alarm)", "v(vref_src)"])
        misses += probe(wave["time"], wave["v(alarm)"], wave["v(vref_src)"], vdd, start) != end
    return {f"set{threshold}_c": rise, f"clear{threshold}_c": fall,
            f"err{threshold}_c": rise - threshold, f"hyst{threshold}_c": rise - fall,
            f"probe_misses{threshold}": misses}


@each_threshold
def figures_chatter(folder, vdd, threshold):
    wave = read_table(folder / f"chatter_{threshold}",
                      ["time", "v(alarm)", "v(window)", "v(quiet)", "v(xdut.vset)"])
    start, stop = window(wave["time"], wave["v(window)"])
    edges = edges_in_window(wave["time"], wave["v(alarm)"], vdd, start, stop, "low")
    ripple = peak_to_peak(wave["time"], wave["v(xdut.vset)"], wave["v(quiet)"])
    return {f"edges{threshold}": edges, f"ripple{threshold}_mv": 1e3 * ripple}


@each_threshold
def figures_supply(folder, vdd, threshold):
    figures = {f"set{threshold}_c": swept_trip(folder, f"supply_up_{threshold}", vdd, True),
               f"clear{threshold}_c": swept_trip(folder, f"supply_down_{threshold}", vdd, False)}
    for margin, suffix in (("supply", ""), ("supply_inner", "_inner")):
        for case, state in (("set", "low"), ("clear", "high")):
            wave = read_table(folder / f"{case}_{margin}_{threshold}", ["time", "v(alarm)", "v(window)"])
            start, stop = window(wave["time"], wave["v(window)"])
            figures[f"{case}{threshold}{suffix}_edges"] = edges_in_window(
                wave["time"], wave["v(alarm)"], vdd, start, stop, state)
    return figures


@each_threshold
def figures_response(folder, vdd, threshold):
    figures = {}
    for case, rising in (("assert", True), ("release", False)):
        wave = read_table(folder / f"response_{case}_{threshold}",
                          ["time", "v(alarm)", "v(step)"])
        t_step = step_time(wave["time"], wave["v(step)"])
        figures[f"{case}{threshold}_us"] = 1e6 * delay(
            wave["time"], wave["v(alarm)"], vdd, t_step, rising)
    return figures


def startup_case(folder, vdd, threshold, prefix):
    sweep = read_table(folder / f"{prefix}_dc_{threshold}", ["temp-sweep", "v(alarm)", "i(vdd)"])
    expect_high = carried_state(sweep["temp-sweep"], sweep["v(alarm)"], vdd, sweep["i(vdd)"]) == "high"
    wave = read_table(folder / f"{prefix}_{threshold}", ["time", "v(alarm)", "v(vdd)"])
    ramp_end = supply_ramp_end(wave["time"], wave["v(vdd)"])
    return startup(wave["time"], wave["v(alarm)"], vdd, ramp_end, expect_high)


@each_threshold
def figures_startup(folder, vdd, threshold):
    settle, pulses = startup_case(folder, vdd, threshold, "startup")
    return {f"settle{threshold}_us": 1e6 * settle, f"pulses{threshold}": pulses}


@each_threshold
def figures_startup_band(folder, vdd, threshold):
    setpoint = swept_trip(folder, f"band_up_{threshold}", vdd, True)
    _, pulses = startup_case(folder, vdd, threshold, "band")
    return {f"set{threshold}_c": setpoint, f"pulses{threshold}": pulses}


def average(t, y, start, stop):
    """Time average of y between start and stop (trapezoids)."""
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds fewer than two points")
    return np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def figures_iq(folder, vdd):
    wave = read_table(folder / "iq", ["time", "i(vdd)", "i(vref)", "v(window)"])
    start, stop = window(wave["time"], wave["v(window)"])
    drawn = -(average(wave["time"], wave["i(vdd)"], start, stop)
              + average(wave["time"], wave["i(vref)"], start, stop))
    return {"total_ua": 1e6 * drawn}, []


def figures_rearm(folder, vdd):
    figures, errors = {}, []
    for case, stimulus in (("range", "v(range_src)"), ("trim", "v(trim3_src)")):
        try:
            figures[f"{case}_set_c"] = swept_trip(folder, f"rearm_up_{case}", vdd, True)
            wave = read_table(folder / f"rearm_{case}", ["time", "v(alarm)", stimulus])
            t_write = step_time(wave["time"], wave[stimulus])
            figures[f"{case}_release_us"] = 1e6 * release(wave["time"], wave["v(alarm)"], vdd, t_write)
        except MeasureError as error:
            errors.append(f"{case} write: {error}")
    return figures, errors


def figures_dip(folder, vdd):
    figures, errors = {}, []
    for die in (70, 80, 100):
        try:
            wave = read_table(folder / f"dip_{die}", ["time", "v(alarm)", "v(vdd)"])
            if die < 85:
                figures[f"pulses{die}"] = sum(1 for _, direction in
                                              logic_edges(wave["time"], wave["v(alarm)"], vdd)
                                              if direction > 0)
            else:
                figures[f"back{die}_us"] = 1e6 * dip_recovery(
                    wave["time"], wave["v(alarm)"], wave["v(vdd)"], vdd)
        except MeasureError as error:
            errors.append(f"{die} C: {error}")
    return figures, errors


def figures_range(folder, vdd):
    figures, errors = {}, []
    for case, rising in (("release", False), ("assert", True)):
        try:
            wave = read_table(folder / f"range_{case}", ["time", "v(alarm)", "v(range_src)"])
            t_write = step_time(wave["time"], wave["v(range_src)"])
            if rising:
                figures["assert100_us"] = 1e6 * delay(wave["time"], wave["v(alarm)"], vdd, t_write, True)
            else:
                figures["release121_us"] = 1e6 * release(wave["time"], wave["v(alarm)"], vdd, t_write)
        except MeasureError as error:
            errors.append(f"{case}: {error}")
    return figures, errors


def selftest_cases(folder, vdd, threshold, cases):
    """Figures of the listed self-test cases of one range: each case's own
    delay, and the extra ALARM edges, ARM's rises while TEST is high and the
    shortest window after TEST falls over all of them."""
    names = ["time", "v(alarm)", "v(test_src)", "v(xdut.arm)", "v(xdut.xcomp.cs)", "v(vdd)"]
    extra, held, windows_us = 0, 0, []
    figures = {}
    for case in cases:
        wave = read_table(folder / f"selftest_{case}_{threshold}", names)
        t, test = wave["time"], wave["v(test_src)"]
        rise, fall, low, others = self_test(t, wave["v(alarm)"], test, vdd)
        length, rises = window_after_test(t, wave["v(xdut.arm)"], test, vdd)
        extra += others
        held += rises
        windows_us.append(1e6 * length)
        if case == "cold":
            figures[f"rise{threshold}_us"] = 1e6 * rise
            start, stop = window(t, test > vdd / 2)
            inside = (t >= start) & (t <= stop)
            figures[f"headroom{threshold}_v"] = float(np.min(
                wave["v(vdd)"][inside] - wave["v(xdut.xcomp.cs)"][inside]))
        elif case == "below":
            figures[f"fall{threshold}_us"] = 1e6 * fall
        else:
            figures[f"low{threshold}_us"] = 1e6 * low
    figures[f"extra{threshold}_edges"] = extra
    figures[f"arm{threshold}_rises"] = held
    figures[f"window{threshold}_us"] = min(windows_us)
    return figures


@each_threshold
def figures_selftest_cold(folder, vdd, threshold):
    return selftest_cases(folder, vdd, threshold, ("cold",))


@each_threshold
def figures_selftest(folder, vdd, threshold):
    setpoint = swept_trip(folder, f"selftest_up_{threshold}", vdd, True)
    return {f"set{threshold}_c": setpoint, **selftest_cases(folder, vdd, threshold, ("below", "near"))}


def figures_window(folder, vdd):
    names = ["v(trim0_src)", "v(trim1_src)", "v(trim2_src)", "v(trim3_src)", "v(trim4_src)",
             "v(range_src)"]
    wave = read_table(folder / "window", ["time", "v(xdut.arm)"] + names)
    lengths = windows(wave["time"], wave["v(xdut.arm)"], [wave[name] for name in names], vdd)
    return {"shortest_us": 1e6 * min(lengths), "longest_us": 1e6 * max(lengths)}, []


BENCHES = {
    "window": figures_window,
    "selftest": figures_selftest,
    "selftest_cold": figures_selftest_cold,
    "dip": figures_dip,
    "range": figures_range,
    "rearm": figures_rearm,
    "iq": figures_iq,
    "func": figures_func,
    "chatter": figures_chatter,
    "supply": figures_supply,
    "response": figures_response,
    "startup": figures_startup,
    "startup_band": figures_startup_band,
}


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures, errors = BENCHES[argv[1]](run_folder(), supply())
        lines = [format_figure(name, value) for name, value in figures.items()]
    except MeasureError as error:
        figures, errors, lines = {}, [str(error)], []
    if lines:
        print("\n".join(lines))
    for error in errors:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
