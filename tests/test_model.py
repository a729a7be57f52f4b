import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import model_bench  # noqa: E402
from model import diode, fit, record, spread, taps, trip  # noqa: E402
from model.drift import Drift  # noqa: E402

UNIT = taps.REFERENCE / taps.UNITS
SLOPE = -2e-3
BASES = (306, 262)


def linear_diode(at_85):
    """A diode of exactly SLOPE V/C with at_85 volts at 85 C, through the fit."""
    temperature = np.arange(30.0, 151.0, 1.0)
    return diode.fit(temperature, at_85 + SLOPE * (temperature - 85.0))


def string_taps(top=taps.REFERENCE):
    levels = [[top * (base + code) / taps.UNITS for code in range(taps.CODES)] for base in BASES]
    clears = [[top * (base + code + taps.CLEAR_UNITS) / taps.UNITS for code in range(taps.CODES)]
              for base in BASES]
    return taps.Taps(tuple(map(tuple, levels)), tuple(map(tuple, clears)), top)


def synthetic_part(offset=0.0, trim_diode=None):
    """Code 16 of range 0 trips at 85 C plus offset / |SLOPE|, range 1 at 85 - 44 units."""
    string = string_taps()
    fitted = linear_diode(string.set[0][16])
    return trip.Part({"trim": trim_diode or fitted, "corner": fitted}, string,
                     {"trim": Drift(offset, offset), "corner": Drift(offset, offset)},
                     {"corner": Drift(0.0, 0.0)})


def expected_trip(code, range_bit, offset=0.0):
    units = BASES[range_bit] + code - (BASES[0] + 16)
    return 85.0 - (units * UNIT + offset) / abs(SLOPE)


# diode and trip points

def test_linear_diode_fits_exactly_and_inverts():
    fitted = linear_diode(0.5672)
    assert fitted.residual < 1e-9
    assert fitted.slope(85.0) == pytest.approx(SLOPE, rel=1e-6)
    assert fitted.temperature(0.5672) == pytest.approx(85.0, abs=1e-4)
    assert fitted.temperature(0.5672 + 40 * SLOPE) == pytest.approx(125.0, abs=1e-4)


def test_curved_diode_fits_to_microvolts():
    temperature = np.arange(30.0, 151.0, 1.0)
    kelvin = temperature + 273.15
    volts = 1.2 - 1.7e-3 * kelvin + 1.6e-4 * kelvin * np.log(kelvin / 300.0)
    fitted = diode.fit(temperature, volts)
    assert fitted.residual < 2e-6
    assert fitted.temperature(float(np.interp(100.0, temperature, volts))) == pytest.approx(100.0, abs=0.01)


def test_diode_that_rises_does_not_fit():
    temperature = np.arange(30.0, 151.0, 1.0)
    with pytest.raises(ValueError, match="does not fall"):
        diode.fit(temperature, 0.5 + 1e-3 * temperature)


def test_diode_out_of_reach_fails():
    with pytest.raises(ValueError, match="not reached"):
        linear_diode(0.5672).temperature(0.2)


def test_trip_points_of_the_synthetic_part():
    part = synthetic_part()
    for range_bit in (0, 1):
        for code in range(taps.CODES):
            assert trip.set_point(part, code, range_bit) == pytest.approx(expected_trip(code, range_bit), abs=0.01)
    assert trip.set_point(part, 16, 0) == pytest.approx(85.0, abs=0.01)
    assert trip.set_point(part, 16, 1) == pytest.approx(85.0 + 44 * UNIT / abs(SLOPE), abs=0.01)


def test_offset_moves_the_trip_cooler_by_its_own_size():
    part = synthetic_part(offset=2e-3)
    assert trip.set_point(part, 16, 0) == pytest.approx(84.0, abs=0.01)
    assert trip.set_point(part, 20, 1) == pytest.approx(expected_trip(20, 1, 2e-3), abs=0.01)


def test_hysteresis_is_seven_units():
    part = synthetic_part()
    assert trip.hysteresis(part, 16, 0) == pytest.approx(7 * UNIT / abs(SLOPE), abs=0.01)
    part = replace(part, offset_clear={"corner": Drift(1e-3, 1e-3)})
    assert trip.hysteresis(part, 16, 0) == pytest.approx((7 * UNIT + 1e-3) / abs(SLOPE), abs=0.01)


def test_vbe_shift_drifts_between_thresholds():
    part = replace(synthetic_part(), vbe_shift=Drift(0.0, 2e-3))
    assert trip.set_point(part, 16, 0) == pytest.approx(85.0, abs=0.01)
    hot = trip.set_point(part, 16, 1)
    plain = trip.set_point(synthetic_part(), 16, 1)
    drift = 2e-3 * (hot - 85.0) / 40.0
    assert hot - plain == pytest.approx(drift / abs(SLOPE), abs=0.01)
    assert hot > plain


# trim polarity and search

def test_code_zero_trips_hottest():
    part = synthetic_part()
    points = [trip.set_point(part, code, 0) for code in range(taps.CODES)]
    assert points[0] == max(points) and points[-1] == min(points)
    assert all(later < earlier for earlier, later in zip(points, points[1:]))


def test_alarm_is_low_at_85_with_code_zero():
    part = synthetic_part(offset=0.3e-3)
    assert not trip.alarm_after_rearm(part, 85.0, 0, 0)
    assert not trip.alarm_after_rearm(part, 85.0, 0, 1)
    assert trip.alarm_after_rearm(part, 85.0, 31, 0)
    assert trip.alarm_after_rearm(part, 90.0, 16, 0)


def test_search_follows_the_test_program():
    steps = []

    def alarm(code, range_bit):
        steps.append((code, range_bit))
        return range_bit == 0 and code >= 9
    assert trip.trim_search(alarm) == 9
    assert steps == [(0, 1), (0, 0)] + [(code, 0) for code in range(1, 10)]


def test_search_picks_the_first_flip_only():
    assert trip.trim_search(lambda code, range_bit: range_bit == 0 and code in (3, 4, 20)) == 3


def test_search_out_of_range_at_both_ends():
    with pytest.raises(trip.OutOfRange, match="code 0"):
        trip.trim_search(lambda code, range_bit: range_bit == 0)
    with pytest.raises(trip.OutOfRange, match="code 31"):
        trip.trim_search(lambda code, range_bit: False)


def test_trim_of_the_synthetic_part():
    # code 16 trips 0.3 C above 85 C, so the first code that flips at 85 C is 17
    part = synthetic_part(offset=-0.6e-3)
    code, errors = trip.trimmed_errors(part)
    assert code == 17
    assert errors[85.0] == pytest.approx(0.3 - UNIT / abs(SLOPE), abs=0.01)
    assert errors[125.0] == pytest.approx(expected_trip(17, 1, -0.6e-3) - 125.0, abs=0.01)


def test_trim_runs_at_the_trim_supply():
    # 1 mV less VBE at the trim supply makes the die look 0.5 C hotter there, so the search
    # stops one code lower and the trip at the corner's supply stays 0.3 C above 85 C
    string = string_taps()
    hotter = linear_diode(string.set[0][16] - 1e-3)
    code, errors = trip.trimmed_errors(synthetic_part(offset=-0.6e-3, trim_diode=hotter))
    assert code == 16
    assert errors[85.0] == pytest.approx(0.3, abs=0.01)


# string and spreads

def test_uniform_units_keep_the_taps():
    string = string_taps()
    moved = string.with_units(np.full(taps.UNITS, 1.3))
    assert np.allclose(moved.set, string.set, atol=1e-12)


def test_one_long_unit_moves_every_tap_above_it():
    string = string_taps()
    units = np.ones(taps.UNITS)
    units[0] = 2.0
    moved = string.with_units(units)
    place = BASES[0] + 5
    assert moved.set[0][5] == pytest.approx(string.top * (place + 1) / (taps.UNITS + 1), rel=1e-12)
    assert moved.set[0][5] > string.set[0][5]


def test_unit_sigma_known_answer():
    places = np.array([200, 322, 329, 400])
    weights = places * (taps.UNITS - places) / taps.UNITS ** 3
    deviations = 1.2 * 0.01 * np.sqrt(weights) * np.array([1, -1, 1, -1])
    assert taps.unit_sigma(deviations, places, 1.2) == pytest.approx(0.01, rel=1e-9)
    assert taps.unit_sigma(2 * deviations, places, 1.2) == pytest.approx(0.02, rel=1e-9)


def test_taps_check_catches_a_wrong_clear_offset():
    string = string_taps()
    taps.check(string)
    clears = [list(levels) for levels in string.clear]
    clears[1] = [level + UNIT for level in clears[1]]
    with pytest.raises(ValueError, match="7 units"):
        taps.check(replace(string, clear=tuple(map(tuple, clears))))
    levels = [list(levels) for levels in string.set]
    levels[0][4], levels[0][5] = levels[0][5], levels[0][4]
    with pytest.raises(ValueError, match="climb"):
        taps.check(replace(string, set=tuple(map(tuple, levels))))


def test_monte_carlo_without_spread_is_the_fitted_part():
    part = synthetic_part(offset=-0.6e-3)
    errors, codes, out_of_range = spread.trimmed_spread(part, spread.Spread(0, 0, 0, 0, 0), samples=20)
    code, nominal = trip.trimmed_errors(part)
    assert out_of_range == 0 and set(codes) == {code}
    assert np.allclose(errors[:, 0], nominal[85.0]) and np.allclose(errors[:, 1], nominal[125.0])


def test_monte_carlo_is_seeded_and_trims_out_the_level():
    part = replace(synthetic_part(offset=-0.6e-3), noise=Drift(50e-6, 50e-6))
    wide = spread.Spread(3e-3, 0.0, 0.01, 3e-3, 0.0)
    first = spread.trimmed_spread(part, wide, samples=100, seed=5)
    again = spread.trimmed_spread(part, wide, samples=100, seed=5)
    assert np.array_equal(first[0], again[0]) and first[1] == again[1]
    assert len(set(first[1])) > 3
    # a level error is removed by the trim down to one code and the noise
    assert first[0][:, 0].min() > -UNIT / abs(SLOPE) - 0.2 and first[0][:, 0].max() < 0.2


def test_monte_carlo_counts_parts_out_of_range():
    part = synthetic_part(offset=-0.6e-3)
    errors, codes, out_of_range = spread.trimmed_spread(part, spread.Spread(40e-3, 0, 0, 0, 0), samples=50)
    assert out_of_range > 0 and len(codes) == len(errors) == 50 - out_of_range


# fit file

def test_fit_round_trip(tmp_path):
    part = replace(synthetic_part(offset=-0.6e-3), noise=Drift(45e-6, 50e-6))
    spreads = spread.Spread(2.9e-3, 4e-5, 0.012, 3.4e-3, 4e-5)
    fit.save(tmp_path / fit.NAME, part, spreads, {"corner": "tt", "vdd": 1.8, "commit": "abc"})
    loaded, loaded_spread, about = fit.load(tmp_path / fit.NAME)
    assert loaded == part and loaded_spread == spreads and about["commit"] == "abc"


@pytest.mark.parametrize("name", ["model_fit_garbled.json", "model_fit_incomplete.json", "model_fit_missing.json"])
def test_fit_file_that_is_bad_fails(name):
    with pytest.raises(ValueError):
        fit.load(CASES / name)


def test_record_renders_every_code(tmp_path):
    part = replace(synthetic_part(offset=-0.6e-3), noise=Drift(45e-6, 50e-6))
    folder = tmp_path / "model.tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    fit.save(folder / fit.NAME, part, spread.Spread(2.9e-3, 4e-5, 0.012, 3.4e-3, 4e-5),
             {"corner": "tt", "vdd": 1.8, "commit": "abc"})
    records = [record.corner_record(path, samples=50) for path in record.find_fits([tmp_path / "model.tt"])]
    text = record.render(records)
    assert "generated by ``python3 -m model.record``" in text
    assert "abc" in text and "tt 85 C" in text
    assert f"{trip.set_point(part, 31, 1):.2f}" in text
    with pytest.raises(ValueError, match="no model_fit.json"):
        record.find_fits([tmp_path / "empty"])


# readers and measurements of the bench

def test_set_decision_known_answer():
    table = measure.read_table(CASES / "model_decision_set", ["v-sweep", "v(out)", "v(vdd)"])
    level = model_bench.decision_level(table["v-sweep"], table["v(out)"], 1.8, rising=True)
    assert level == pytest.approx(0.5672, abs=15e-6)
    assert model_bench.read_decision(CASES, "model_decision_set") == pytest.approx(level)
    with pytest.raises(measure.MeasureError):
        model_bench.decision_level(table["v-sweep"], table["v(out)"], 1.8, rising=False)


def test_clear_decision_known_answer():
    level = model_bench.read_decision(CASES, "model_decision_clear")
    assert level == pytest.approx(0.5795, abs=15e-6)


def test_decision_refuses_a_sweep_that_flips_more_than_once():
    vin = np.round(np.arange(0.5700, 0.5640, -20e-6), 9)
    out = np.where(vin < 0.5672, 1.8, 0.0)
    out[(vin < 0.5690) & (vin > 0.5686)] = 1.8
    with pytest.raises(measure.MeasureError, match="flips 3 times"):
        model_bench.decision_level(vin, out, 1.8, rising=True)


def test_decision_that_never_switches_fails():
    vin = np.linspace(0.60, 0.53, 50)
    with pytest.raises(measure.MeasureError, match="no trip"):
        model_bench.decision_level(vin, np.zeros(50), 1.8, rising=True)


def test_missing_or_garbled_decision_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_decision(CASES, "model_decision_missing")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        model_bench.read_decision(CASES, "model_decision_garbled")


def test_taps_reader_fails_on_bad_input():
    with pytest.raises(measure.MeasureError, match="missing for"):
        model_bench.read_taps(CASES / "model_taps_incomplete", [12, 16])
    with pytest.raises(measure.MeasureError, match="unreadable"):
        model_bench.read_taps(CASES / "model_taps_garbled", [12, 16])
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_taps(CASES / "model_taps_missing", [12, 16])


def test_taps_reader_reads_complete_lines(tmp_path):
    lines = (CASES / "model_taps_incomplete").read_text() + "tap 1 16 0.489731 0.502062 1.19783\n"
    (tmp_path / "taps").write_text("Note: a line that is not a tap\n" + lines)
    found = model_bench.read_taps(tmp_path / "taps", [12, 16])
    assert found[(1, 16)] == (0.489731, 0.502062, 1.19783)
    assert found[(0, 12)][0] == pytest.approx(0.560151)


def test_noise_op_reader():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        model_bench.read_noise_op(CASES / "model_noise_op_garbled")
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_noise_op(CASES / "model_noise_op_missing")


FREQUENCY = np.logspace(-1, 8, 181)
POLE = 1e5
GAIN = 50 / np.sqrt(1 + (FREQUENCY / POLE) ** 2)


def test_white_noise_through_one_pole():
    density = np.full(len(FREQUENCY), 100e-9)
    sigma, edge = model_bench.noise_rms(FREQUENCY, density, GAIN * density)
    assert sigma == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * POLE), rel=0.01)
    assert POLE <= edge < 1.13 * POLE
    doubled, _ = model_bench.noise_rms(FREQUENCY, 2 * density, 2 * GAIN * density)
    assert doubled == pytest.approx(2 * sigma, rel=1e-9)
    # twice the gain at the same input density is the same input noise
    steeper, _ = model_bench.noise_rms(FREQUENCY, density, 2 * GAIN * density)
    assert steeper == pytest.approx(sigma, rel=1e-9)


def test_flicker_noise_from_its_low_edge():
    density = np.sqrt(1e-12 / FREQUENCY)
    sigma, _ = model_bench.noise_rms(FREQUENCY, density, GAIN * density, low=1.0)
    assert sigma == pytest.approx(math.sqrt(1e-12 * math.log(POLE)), rel=0.01)
    wider, _ = model_bench.noise_rms(FREQUENCY, density, GAIN * density, low=0.1)
    assert wider == pytest.approx(math.sqrt(1e-12 * math.log(10 * POLE)), rel=0.01)


def test_noise_that_never_rolls_off_fails():
    density = np.full(len(FREQUENCY), 100e-9)
    with pytest.raises(measure.MeasureError, match="never rolls off"):
        model_bench.noise_rms(FREQUENCY, density, 50 * density)


def test_noise_at_a_railed_stage_fails():
    frequency = np.logspace(0, 5, 11)
    density = np.full(11, 100e-9)
    with pytest.raises(measure.MeasureError, match="not balanced"):
        model_bench.noise_rms(frequency, density, 2 * density)
    with pytest.raises(measure.MeasureError, match="rising"):
        model_bench.noise_rms(frequency[::-1], density, 50 * density)


def test_string_noise_floor_known_answer():
    current = 1.2 / (taps.UNITS * 800.0)
    floor = model_bench.string_noise_floor(1.2, -current, 340, 26.85)
    resistance = 340 * 340 / taps.UNITS * 800.0
    assert floor == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.0 * resistance), rel=1e-6)
    assert floor == pytest.approx(47.4e-9, rel=0.01)


def test_transistor_share_known_answer():
    resistor = 4 * 1.380649e-23 * (85 + 273.15) * 26e3
    tap = 50e-9
    white = math.sqrt(2 * (resistor + tap ** 2))
    assert model_bench.transistor_share(white, tap, 85) == pytest.approx(0.5, rel=1e-9)
    assert model_bench.transistor_share(math.sqrt(resistor + tap ** 2), tap, 85) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.transistor_share(white, 2 * tap, 85) < 0.5


def test_diode_fit_bounds_of_the_bench():
    temperature = np.arange(30.0, 151.0, 1.0)
    good = {"temp-sweep": temperature, "v(vbe)": 0.5672 - 1.93e-3 * (temperature - 85.0)}
    assert model_bench.fit_diode(good, "diode").slope(85.0) == pytest.approx(-1.93e-3)
    flat = {"temp-sweep": temperature, "v(vbe)": 0.5672 - 1e-3 * (temperature - 85.0)}
    with pytest.raises(measure.MeasureError, match="slope"):
        model_bench.fit_diode(flat, "diode")
    bumpy = dict(good, **{"v(vbe)": good["v(vbe)"] + 1e-4 * np.sin(temperature)})
    with pytest.raises(measure.MeasureError, match="misses"):
        model_bench.fit_diode(bumpy, "diode")


# decks

def test_mismatch_seed_goes_above_the_header():
    lines = model_bench.models(Path("/h.spice"), Path("/n.spice"), 7).splitlines()
    assert lines == [".option seed=7", ".include /h.spice", ".param MC_MM_SWITCH=1", ".include /n.spice"]
    assert "MC_MM_SWITCH" not in model_bench.models(Path("/h.spice"), Path("/n.spice"))


def decision_deck(kinds):
    case = model_bench.DecisionCase("", "corner", 1.8, 85, 0.5672, 0.0123, kinds)
    return model_bench.comp_deck(Path("/h"), Path("/n"), [case]).splitlines()


def sweeps_of(lines):
    return [line.split() for line in lines if line.startswith("dc vbe")]


def test_coarse_decision_sweeps_start_outside_the_band():
    lines = decision_deck(("set", "clear"))
    sweeps = sweeps_of(lines)
    assert len(sweeps) == 4
    assert float(sweeps[0][2]) == pytest.approx(0.5672 + 0.0123 + model_bench.OUTSIDE)
    assert float(sweeps[0][4]) == pytest.approx(-model_bench.COARSE)
    assert float(sweeps[1][2]) == pytest.approx(0.5672 - model_bench.OUTSIDE)
    assert float(sweeps[1][4]) == pytest.approx(model_bench.COARSE)
    states = [line for line in lines if line.startswith("alterparam state")]
    assert states == ["alterparam state=0", "alterparam state=1", "alterparam state=0", "alterparam state=1"]
    assert lines.count("option temp=85") == 4
    assert lines.count("delete all") == 4


def test_fine_decision_sweeps_start_a_coarse_step_past_the_other_decision():
    lines = decision_deck(("set", "clear"))
    high, low = 0.5672 + 0.0123 + model_bench.OUTSIDE, 0.5672 - model_bench.OUTSIDE
    coarse = model_bench.COARSE
    # a coarse sweep of n points stops on its first flipped point, high - (n - 1) steps down
    under = f"let set_under = {high:.6g} - {coarse:.6g} * length(v(out))"
    over = f"let clear_over = {low:.6g} + {coarse:.6g} * length(v(out))"
    assert under == "let set_under = 0.6195 - 0.002 * length(v(out))"
    assert over == "let clear_over = 0.5272 + 0.002 * length(v(out))"
    fine_set, fine_clear = sweeps_of(lines)[2:]
    assert fine_set[2] == "$clear_over" and float(fine_set[4]) == pytest.approx(-model_bench.FINE)
    assert fine_clear[2] == "$set_under" and float(fine_clear[4]) == pytest.approx(model_bench.FINE)
    assert lines.index(under) < lines.index(over) < lines.index(" ".join(fine_set))


def test_every_decision_sweep_stops_at_its_flip():
    lines = decision_deck(("set", "clear"))
    stops = [line for line in lines if line.startswith("stop when")]
    assert stops == ["stop when v(out) > 1.44", "stop when v(out) < 0.36"] * 2
    names = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert names == ["set_corner_85_coarse", "clear_corner_85_coarse", "set_corner_85", "clear_corner_85"]


def test_set_only_case_runs_both_coarse_sweeps():
    lines = decision_deck(("set",))
    names = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert names == ["set_corner_85_coarse", "clear_corner_85_coarse", "set_corner_85"]


def write_sweep(path, vin, out, vdd=1.8):
    rows = "".join(f" {level:.10e} {value:.10e} {vdd:.10e}\n" for level, value in zip(vin, out))
    path.write_text(" v-sweep v(out) v(vdd)\n" + rows)


def stopped_sweep(start, step, flip, rising):
    """A sweep of VBE from start that stops on its first point past flip."""
    vin = [start]
    while (vin[-1] > flip) if step < 0 else (vin[-1] < flip):
        vin.append(round(vin[-1] + step, 9))
    out = [0.0] * (len(vin) - 1) + [1.8] if rising else [1.8] * (len(vin) - 1) + [0.0]
    return vin, out


def test_checked_decision_known_answer(tmp_path):
    write_sweep(tmp_path / "set_corner_85_coarse", *stopped_sweep(0.6195, -2e-3, 0.56723, True))
    write_sweep(tmp_path / "set_corner_85", *stopped_sweep(0.5815, -20e-6, 0.56723, True))
    assert model_bench.checked_decision(tmp_path, "set_corner_85") == pytest.approx(0.56723, abs=11e-6)
    write_sweep(tmp_path / "clear_corner_85_coarse", *stopped_sweep(0.5272, 2e-3, 0.57951, False))
    write_sweep(tmp_path / "clear_corner_85", *stopped_sweep(0.5612, 20e-6, 0.57951, False))
    assert model_bench.checked_decision(tmp_path, "clear_corner_85") == pytest.approx(0.57951, abs=11e-6)


@pytest.mark.parametrize("moved", [-3e-3, 3e-3])
def test_fine_decision_off_its_coarse_bracket_fails(tmp_path, moved):
    write_sweep(tmp_path / "set_corner_85_coarse", *stopped_sweep(0.6195, -2e-3, 0.56723 + moved, True))
    write_sweep(tmp_path / "set_corner_85", *stopped_sweep(0.5815, -20e-6, 0.56723, True))
    with pytest.raises(measure.MeasureError, match="off the coarse one"):
        model_bench.checked_decision(tmp_path, "set_corner_85")


def test_decision_sweep_on_the_other_branch_fails(tmp_path):
    # stopped at its first point, or started in the state it should end in
    write_sweep(tmp_path / "set_corner_85", [0.5815], [1.8])
    with pytest.raises(measure.MeasureError, match="first point"):
        model_bench.read_decision(tmp_path, "set_corner_85")
    write_sweep(tmp_path / "set_corner_85", [0.5815, 0.58148, 0.58146], [1.8, 1.8, 1.8])
    with pytest.raises(measure.MeasureError, match="starts high"):
        model_bench.read_decision(tmp_path, "set_corner_85")


def test_noise_point_holds_the_hysteresis_off():
    deck = model_bench.noise_deck(Path("/h"), Path("/n"), 1.8, 85, 0, 0.5672)
    assert "varm arm_src 0 {arm*supply}" in deck
    params = [line for line in deck.splitlines() if line.startswith(".param")]
    assert len(params) == 1 and "arm=0" in params[0].split()
    assert "arm=1" in model_bench.comp_deck(Path("/h"), Path("/n"), []).split()


def test_circuit_windows_start_under_the_clear_point():
    part = synthetic_part()
    windows = model_bench.circuit_windows(part)
    # set at 85 C, clear 7 units lower: 85 - 7 * 1.7647 / 2 = 78.82 C, so the sweep starts at 76.80 C
    assert trip.clear_point(part, 16, 0) == pytest.approx(78.824, abs=0.01)
    assert windows[85] == (pytest.approx(76.80, abs=1e-9), 107.0)
    first, last = windows[125]
    assert trip.clear_point(part, 16, 1) - 2.05 < first <= trip.clear_point(part, 16, 1) - 2.0
    assert last == 147.0


def test_circuit_deck_sets_code_16():
    deck = model_bench.circuit_deck(Path("/h"), Path("/n"), 1.62, {85: (76.8, 107.0), 125: (115.4, 147.0)})
    bits = {line.split()[0]: line.split()[3] for line in deck.splitlines() if line.startswith("vtrim")}
    assert bits == {"vtrim4": "1.62", "vtrim3": "0", "vtrim2": "0", "vtrim1": "0", "vtrim0": "0"}
    lines = deck.splitlines()
    assert "dc temp 76.8 107 0.05" in lines and "dc temp 115.4 147 0.05" in lines
    assert lines.count("stop when v(alarm) > 1.296") == 2
    assert [line for line in lines if line.startswith("alter ")] == ["alter vrange = 0", "alter vrange = 1.62"]
    assert "reset" not in lines
    assert lines.index("alter vrange = 1.62") > lines.index("dc temp 76.8 107 0.05")


def write_circuit(path, temperature, alarm, vbe):
    rows = "".join(f" {t:.10e} {a:.10e} {v:.10e}\n" for t, a, v in zip(temperature, alarm, vbe))
    path.write_text(" temp-sweep v(alarm) v(xdut.vbe)\n" + rows)


def circuit_sweep(flip, shift=0.0):
    fitted = linear_diode(0.5672)
    temperature = np.round(np.arange(76.8, flip + 0.05, 0.05), 6)
    alarm = np.where(temperature > flip, 1.8, 0.0)
    return temperature, alarm, fitted.voltage(temperature) + shift, fitted


def test_circuit_trip_known_answer(tmp_path):
    temperature, alarm, vbe, fitted = circuit_sweep(85.02)
    write_circuit(tmp_path / "circuit_85", temperature, alarm, vbe)
    assert model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted) == pytest.approx(85.025, abs=1e-6)


@pytest.mark.parametrize("shift", [-0.3e-3, 0.3e-3])
def test_circuit_bias_off_its_point_fails(tmp_path, shift):
    temperature, alarm, vbe, fitted = circuit_sweep(85.02, shift)
    write_circuit(tmp_path / "circuit_85", temperature, alarm, vbe)
    with pytest.raises(measure.MeasureError, match="off the block fit"):
        model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted)
    write_circuit(tmp_path / "circuit_85", temperature, alarm, vbe - shift / 2)
    assert model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted) == pytest.approx(85.025, abs=1e-6)


def test_circuit_sweep_on_the_alarm_branch_fails(tmp_path):
    temperature, alarm, vbe, fitted = circuit_sweep(85.02)
    write_circuit(tmp_path / "circuit_85", temperature[:1], [1.8], vbe[:1])
    with pytest.raises(measure.MeasureError, match="first point"):
        model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted)
    write_circuit(tmp_path / "circuit_85", temperature, np.full(len(temperature), 1.8), vbe)
    with pytest.raises(measure.MeasureError, match="starts high"):
        model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted)


def test_missing_or_garbled_circuit_sweep_fails(tmp_path):
    fitted = linear_diode(0.5672)
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted)
    (tmp_path / "circuit_85").write_text(" temp-sweep v(alarm) v(xdut.vbe)\n 76.8 0 0.58\n 76.85 x 0.58\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        model_bench.read_circuit_trip(tmp_path / "circuit_85", 1.8, fitted)


def test_failed_control_line_fails_the_run(tmp_path):
    log = "Note: Starting dynamic gmin stepping\nError: no such vector inoise_spectrum\n"
    assert model_bench.measure.ngspice_failure(log) == "Error: no such vector inoise_spectrum"
    assert model_bench.measure.ngspice_failure("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 47\n") is None


def write_test_taps(path, levels):
    path.write_text("".join(f"tap {range_bit} 16 {vset:.6f} {vset + 0.0124:.6f} 1.19800\n"
                            for range_bit, vset in enumerate(levels)))


def test_test_tap_known_answer(tmp_path):
    write_test_taps(tmp_path / "test_tap", [0.89830, 0.89830])
    assert model_bench.read_test_tap(tmp_path / "test_tap") == pytest.approx(0.8983, abs=1e-6)


def test_test_tap_must_not_follow_the_range(tmp_path):
    write_test_taps(tmp_path / "test_tap", [0.89830, 0.81000])
    with pytest.raises(measure.MeasureError, match="differs between the ranges"):
        model_bench.read_test_tap(tmp_path / "test_tap")


def test_test_tap_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_test_tap(tmp_path / "test_tap")
    (tmp_path / "test_tap").write_text("tap 0 16 0.8983 0.9107 1.198\ntap 1 16 x 0.9107 1.198\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        model_bench.read_test_tap(tmp_path / "test_tap")
