#!/usr/bin/env python3
"""Trim search on the whole circuit, then the trimmed trip points.

The search is the test program's: power-up at the trim temperature with
code 16 and 1.8 V, RANGE high at code 0 for one dwell, RANGE low at code 0
for one dwell, then one code a dwell until ALARM rises. The bench leaves out
codes 1 to FIRST_CODE - 1: every code's edge opens a re-arm window, so each
dwell decides afresh against its own set tap, and the set tap rises with the
code (the taps bench's step rows), so a dwell that ends low at FIRST_CODE
ends low at every code under it. A part that flips at FIRST_CODE itself is
searched again over the whole sequence. The trimmed part is then swept in
temperature at the corner's supply, in both ranges.

Both decks include the same header and netlists, so a mismatch sample draws
the same devices in both.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TRIM_VDD = 1.8
RAMP = 10e-6
SETTLE = 100e-6
# the controller's reset SETTLE: 32 x 64 clocks at 50 MHz
DWELL = 40.96e-6
START_CODE = 16
# the first code stepped: a flip there needs an untrimmed trip 5.5 C under the
# threshold at code 16, beyond three standard deviations of the spread
FIRST_CODE = 10
THRESHOLDS = (85, 125)
SWEEPS = {85: (65, 101), 125: (105, 141)}
SPAN_SWEEP = (60, 150)

ROOT = Path(__file__).resolve().parent.parent


def sequence(first=FIRST_CODE):
    """(start time, code, range) of every step after power-up, stepping from code first."""
    steps = [(0.0, START_CODE, 0), (SETTLE, 0, 1), (SETTLE + DWELL, 0, 0)]
    for index, code in enumerate(range(first, 32)):
        steps.append((SETTLE + (index + 2) * DWELL, code, 0))
    return steps


def stop_time(first=FIRST_CODE):
    return SETTLE + (34 - first) * DWELL


def bit_pwl(steps, value_of, high, edge=1e-9):
    """PWL points for one logic input; the supply ramp lifts the first level."""
    level = high * value_of(steps[0])
    points = [(0.0, 0.0), (RAMP, level)]
    for step in steps[1:]:
        new = high * value_of(step)
        if new != level:
            points += [(step[0], level), (step[0] + edge, new)]
            level = new
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def bit_sources(steps, vdd):
    lines = []
    for bit in range(4, -1, -1):
        pwl = bit_pwl(steps, lambda step, b=bit: (step[1] >> b) & 1, vdd)
        lines.append(f"vtrim{bit} trim{bit}_src 0 pwl({pwl})")
    lines.append(f"vrange range_src 0 pwl({bit_pwl(steps, lambda step: step[2], vdd)})")
    lines.append("vtest test_src 0 0")
    return "\n".join(lines)


def includes(header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'hohta.spice'}",
        f".include {ROOT / 'bench' / 'harness.spice'}",
    ])


def search_deck(header, netlist, die, first=FIRST_CODE):
    steps = sequence(first)
    return f"""hohta trim search at {die} C and {TRIM_VDD} V
{includes(header, netlist)}

vdd vdd 0 pwl(0 0 {RAMP} {TRIM_VDD})
vref vref_src 0 pwl(0 0 {RAMP} 1.2)
{bit_sources(steps, TRIM_VDD)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(trim4_src) v(trim3_src) v(trim2_src) v(trim1_src) v(trim0_src) v(range_src)
option temp={die}
stop when time > {SETTLE + DWELL:.9g} when v(alarm) > {0.8 * TRIM_VDD}
* with 0.5 us steps one step can cross the end of a re-arm window and land the
* comparator on its alarm branch a code early
tran 50n {stop_time(first):.9g} 0 0.1u uic
wrdata search v(alarm) v(trim4_src) v(trim3_src) v(trim2_src) v(trim1_src) v(trim0_src) v(range_src)
.endc
.end
"""


def sweep_deck(header, netlist, code, vdd, windows=SWEEPS, prefix="trimmed", diode=False):
    """Rising trip of each range at one code: the set-point search of the plain
    benches, whose sweeps carry their state and start outside the band. With
    diode, a last sweep writes the diode voltage over SPAN_SWEEP.

    RANGE moves by alter, because a reset parses the circuit again."""
    bits = "\n".join(f"vtrim{bit} trim{bit}_src 0 {vdd if (code >> bit) & 1 else 0}"
                     for bit in range(4, -1, -1))
    sweeps = []
    for index, threshold in enumerate(THRESHOLDS):
        first, last = windows[threshold]
        sweeps.append(f"""alter vrange = {index * vdd:g}
set first = {first}
set last = {last}
set sweep_name = {prefix}_{threshold}
source {ROOT / 'bench' / 'set_point.ngs'}""")
    if diode:
        first, last = SPAN_SWEEP
        sweeps.append(f"""alter vrange = 0
save v(xdut.vbe)
dc temp {first} {last} 2
wrdata diode v(xdut.vbe)""")
    return f"""hohta trimmed trip points at code {code}, {vdd} V
{includes(header, netlist)}

vdd vdd 0 {vdd}
vref vref_src 0 1.2
vrange range_src 0 0
vtest test_src 0 0
{bits}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd)
{chr(10).join(sweeps)}
.endc
.end
"""


def taps_deck(models, vdd, codes=range(32), name="taps"):
    """Set and clear taps, and the string's top, of the listed codes in both ranges,
    from the taps block alone.

    The trees carry no dc current, so the comparator that loads them in the
    whole circuit moves no tap; the block alone solves in a fraction of the time.
    models holds the deck's model and cell lines.
    """
    lines = ["set num_threads=1"]
    for range_bit, threshold in enumerate(THRESHOLDS):
        lines.append(f"option temp={threshold}")
        lines.append(f"alter vrange dc={range_bit * vdd}")
        for code in codes:
            for bit in range(5):
                lines.append(f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}")
            lines.append("op")
            lines.append(f'echo "tap {range_bit} {code} $&v(vset) $&v(vclr) $&v(vref)" >> {name}')
    bits = "\n".join(f"vtrim{bit} trim{bit}_src 0 0\nrtrim{bit} trim{bit}_src trim{bit} 1k"
                     for bit in range(4, -1, -1))
    return f"""hohta_taps at {vdd} V
{models}

vdd vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
vrange range_src 0 0
rrange range_src range 1k
vtest test_src 0 0
rtest test_src test 1k
{bits}
xtaps vdd 0 vref trim4 trim3 trim2 trim1 trim0 range test vset vclr hohta_taps

.control
{chr(10).join(lines)}
.endc
.end
"""


def read_taps(path, codes=range(32)):
    """{(range, code): (vset, vclr, vref)} from the `tap RANGE CODE VSET VCLR VREF` lines."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "tap":
            continue
        try:
            if len(words) != 6:
                raise ValueError
            values = tuple(float(word) for word in words[3:])
            found[(int(words[1]), int(words[2]))] = values
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable tap line: {line}") from None
        if not all(np.isfinite(values)):
            raise measure.MeasureError(f"{path}: a tap is not finite: {line}")
    wanted = {(range_bit, code) for range_bit in (0, 1) for code in codes}
    if set(found) != wanted:
        raise measure.MeasureError(f"{path}: taps missing for {sorted(wanted - set(found))[:4]}")
    return found


def trip_temperatures(temperature, diode, volts):
    """Where the diode voltage, falling with temperature, meets each tap."""
    order = np.argsort(diode)
    if np.any(np.diff(diode[np.argsort(temperature)]) >= 0):
        raise measure.MeasureError("diode voltage does not fall with temperature")
    result = []
    for value in volts:
        if not diode.min() <= value <= diode.max():
            raise measure.MeasureError(f"tap at {value:.4f} V is outside the diode sweep")
        result.append(float(np.interp(value, diode[order], temperature[order])))
    return result


def reach(temperature, diode, taps):
    """Reach of the trim on each side of code 16, its largest and smallest step,
    and the clear offset in units of the set taps' own step."""
    figures = {}
    steps = []
    offsets = []
    for threshold in THRESHOLDS:
        sets = [taps[threshold][code][0] for code in range(32)]
        clears = [taps[threshold][code][1] for code in range(32)]
        trips = trip_temperatures(temperature, diode, sets)
        figures[f"reach{threshold}_hot_c"] = trips[0] - trips[16]
        figures[f"reach{threshold}_cool_c"] = trips[16] - trips[31]
        steps += [earlier - later for earlier, later in zip(trips, trips[1:])]
        unit = (sets[31] - sets[0]) / 31
        offsets += [(clear - level) / unit for level, clear in zip(sets, clears)]
    figures["step_max_c"] = max(steps)
    figures["step_min_c"] = min(steps)
    figures["clear_units_min"] = min(offsets)
    figures["clear_units_max"] = max(offsets)
    return figures


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {deck.name}, see {log.name}")
    failure = measure.ngspice_failure(log.read_text(errors="replace"))
    if failure:
        raise measure.MeasureError(f"ngspice failed on {deck.name}: {failure}")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"not set: {' '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(),
            float(os.environ["SIGNOFF_VDD"]))


def search_from(folder, header, netlist, die, first):
    run_ngspice(folder, "search", search_deck(header, netlist, die, first))
    names = ["time", "v(alarm)", "v(range_src)"] + [f"v(trim{bit}_src)" for bit in range(4, -1, -1)]
    wave = measure.read_table(folder / "search", names)
    bits = [wave[f"v(trim{bit}_src)"] for bit in range(4, -1, -1)]
    return measure.pick_code(wave["time"], wave["v(alarm)"], bits, wave["v(range_src)"], TRIM_VDD)


def search(folder, header, netlist, die):
    """The trim code: stepped from FIRST_CODE, and from code 1 when it flips there."""
    code = search_from(folder, header, netlist, die, FIRST_CODE)
    if code == FIRST_CODE:
        print(f"trim: flip at code {FIRST_CODE}, the first one stepped; searching from code 1",
              file=sys.stderr)
        code = search_from(folder, header, netlist, die, 1)
    return code


def trimmed_errors(folder, header, netlist, code, vdd, diode=False):
    run_ngspice(folder, "sweep", sweep_deck(header, netlist, code, vdd, diode=diode))
    errors = {}
    for threshold in THRESHOLDS:
        sweep = measure.read_table(folder / f"trimmed_{threshold}", ["temp-sweep", "v(alarm)", "i(vdd)"])
        trip = measure.trip_point(sweep["temp-sweep"], sweep["v(alarm)"], vdd, True, sweep["i(vdd)"])
        errors[threshold] = trip - threshold
    return errors


def span(folder, header, netlist, vdd):
    """Reach and steps from the taps block and the diode sweep of the trimmed-trip deck."""
    taps = folder / "taps"
    if taps.exists():
        taps.unlink()
    run_ngspice(folder, "taps", taps_deck(f".include {header}\n.include {netlist}", vdd))
    diode = measure.read_table(folder / "diode", ["temp-sweep", "v(xdut.vbe)"])
    found = read_taps(taps)
    by_threshold = {threshold: {code: found[(range_bit, code)][:2] for code in range(32)}
                    for range_bit, threshold in enumerate(THRESHOLDS)}
    return reach(diode["temp-sweep"], diode["v(xdut.vbe)"], by_threshold)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--die", type=float, default=85.0, help="die temperature of the search (C)")
    parser.add_argument("--search-only", action="store_true", help="print the code and stop")
    arguments = parser.parse_args(argv[1:])
    try:
        header, netlist, folder, vdd = environment()
        code = search(folder, header, netlist, arguments.die)
        print(f"code = {code}")
        # reach and steps are rows of the nominal part, so a mismatch sample skips them
        nominal = not os.environ.get("SIGNOFF_SEED")
        if not arguments.search_only:
            for threshold, error in trimmed_errors(folder, header, netlist, code, vdd, diode=nominal).items():
                print(f"err{threshold}_c = {error:.6g}")
            if nominal:
                for name, value in span(folder, header, netlist, vdd).items():
                    print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
