import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step_wave(times, edges, start_high=False):
    """Logic waveform with ideal 1 ns edges at the given times."""
    t, y = [times[0]], [VDD if start_high else 0.0]
    level = y[0]
    for edge in edges:
        t += [edge - 0.5e-9, edge + 0.5e-9]
        y += [level, VDD - level]
        level = VDD - level
    t.append(times[1])
    y.append(level)
    return np.array(t), np.array(y)


# reading

def test_read_table_reads_named_columns():
    table = measure.read_table(CASES / "wrdata_sweep", ["temp-sweep", "v(alarm)"])
    assert table["temp-sweep"][0] == pytest.approx(84.9)
    assert table["v(alarm)"][-1] == pytest.approx(1.8)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent", ["time"])


def test_read_table_garbled_number_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(CASES / "wrdata_garbled", ["temp-sweep", "v(alarm)"])


def test_read_table_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(CASES / "wrdata_sweep", ["time"])


def test_read_table_short_row_fails(tmp_path):
    path = tmp_path / "short"
    path.write_text("time v(alarm)\n0 0\n1e-6\n2e-6 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["time", "v(alarm)"])


# edges

def test_logic_edges_times_and_directions():
    t, y = step_wave((0, 10e-6), [2e-6, 5e-6])
    edges = measure.logic_edges(t, y, VDD)
    assert [direction for _, direction in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(2e-6, abs=1e-9)
    assert edges[1][0] == pytest.approx(5e-6, abs=1e-9)


def test_ripple_about_one_threshold_is_no_edge():
    t = np.linspace(0, 1e-3, 2001)
    y = 0.5 * VDD + 0.1 * np.sin(2 * np.pi * 1e5 * t)
    y[0] = 0.0
    assert measure.logic_edges(t, y, VDD) == []


# trip points

def sweep(threshold, rising):
    temperature = np.arange(70, 100.001, 0.05) if rising else np.arange(100, 69.999, -0.05)
    alarm = np.where(temperature >= threshold, VDD, 0.0)
    return temperature, alarm


def write_sweep(path, trip, rising, shift=0.0):
    """A set-point (rising) or clear-point (falling) sweep file with a running bias;
    sweep() works on a 70 to 100 C grid, so other thresholds are shifted."""
    temperature, alarm = sweep(trip - shift, rising)
    write_table(path, {"temp-sweep": temperature + shift, "v(alarm)": alarm,
                       "i(vdd)": -5e-6 + 0 * temperature})


def test_trip_point_rising_and_falling():
    temperature, alarm = sweep(85.3, rising=True)
    assert measure.trip_point(temperature, alarm, VDD, rising=True) == pytest.approx(85.3, abs=0.05)
    temperature, alarm = sweep(79.1, rising=False)
    assert measure.trip_point(temperature, alarm, VDD, rising=False) == pytest.approx(79.1, abs=0.05)


def test_trip_point_wrong_start_fails():
    temperature, alarm = sweep(60, rising=True)
    with pytest.raises(MeasureError, match="starts high"):
        measure.trip_point(temperature, alarm, VDD, rising=True)


def test_trip_point_missing_edge_fails():
    temperature = np.arange(70, 100, 0.05)
    with pytest.raises(MeasureError, match="no trip"):
        measure.trip_point(temperature, np.zeros_like(temperature), VDD, rising=True)


def test_trip_point_swapped_direction_fails():
    temperature = np.arange(70, 100, 0.05)
    alarm = np.where(temperature < 90, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure.trip_point(temperature, alarm, VDD, rising=False)
    temperature = np.arange(100, 70, -0.05)
    alarm = np.where(temperature < 90, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.trip_point(temperature, alarm, VDD, rising=True)


def test_trip_point_refuses_a_sweep_that_flips_inside_the_band():
    # released at 83.00 to 83.25 C, high at 82.95 and 83.30 C, then high for good
    # from 83.55 C: points solved afresh, not a trip
    temperature = np.round(np.arange(80, 86.001, 0.05), 2)
    alarm = np.where(temperature >= 83.55, VDD, 0.0)
    alarm[np.isin(temperature, (82.95, 83.3))] = VDD
    with pytest.raises(MeasureError, match="flips 5 times"):
        measure.trip_point(temperature, alarm, VDD, rising=True)
    falling = np.arange(90, 69.999, -0.05)
    alarm = np.where(falling >= 78.55, VDD, 0.0)
    alarm[(falling > 83.3) & (falling < 83.45)] = 0.0
    with pytest.raises(MeasureError, match="flips 3 times"):
        measure.trip_point(falling, alarm, VDD, rising=False)


def test_trip_point_clean_sweep_gives_its_one_edge():
    temperature, alarm = sweep(83.55, rising=True)
    assert measure.trip_point(temperature, alarm, VDD, rising=True) == pytest.approx(83.55, abs=0.03)


def test_trip_point_checks_the_bias_at_the_first_point():
    temperature, alarm = sweep(85.3, rising=True)
    running = -5e-6 * np.ones_like(temperature)
    assert measure.trip_point(temperature, alarm, VDD, True, running) == pytest.approx(85.3, abs=0.05)
    stopped = running.copy()
    stopped[0] = -0.2e-6
    with pytest.raises(MeasureError, match="bias is not running"):
        measure.trip_point(temperature, alarm, VDD, True, stopped)
    # the supply delivers current, so a positive i(vdd) is no running bias either
    with pytest.raises(MeasureError, match="bias is not running"):
        measure.trip_point(temperature, alarm, VDD, True, -running)


# probes

def probe_wave(start_high, edge=None, end=45e-6):
    t, alarm = step_wave((0, end), [edge] if edge else [], start_high)
    vref = np.interp(t, [0, 5e-6, 15e-6, end], [1.14, 1.14, 1.2, 1.2])
    return t, alarm, vref


def test_probe_final_state_both_ways():
    t, alarm, vref = probe_wave(False, 22e-6)
    assert measure.probe(t, alarm, vref, VDD, "low") == "high"
    t, alarm, vref = probe_wave(False)
    assert measure.probe(t, alarm, vref, VDD, "low") == "low"
    t, alarm, vref = probe_wave(True, 20e-6)
    assert measure.probe(t, alarm, vref, VDD, "high") == "low"


def test_probe_refuses_a_wrong_start_a_late_edge_and_a_still_vref():
    t, alarm, vref = probe_wave(True)
    with pytest.raises(MeasureError, match="starts high"):
        measure.probe(t, alarm, vref, VDD, "low")
    t, alarm, vref = probe_wave(False, 40e-6)
    with pytest.raises(MeasureError, match="still moves"):
        measure.probe(t, alarm, vref, VDD, "low")
    t, alarm, vref = probe_wave(False, 22e-6)
    with pytest.raises(MeasureError, match="VREF"):
        measure.probe(t, alarm, np.full_like(t, 1.2), VDD, "low")


# chatter

def test_edges_in_window_counts_only_inside():
    t, y = step_wave((0, 1e-3), [50e-6, 60e-6, 400e-6, 420e-6, 430e-6])
    assert measure.edges_in_window(t, y, VDD, 100e-6, 900e-6, "low") == 3
    assert measure.edges_in_window(t, y, VDD, 100e-6, 405e-6, "low") == 1


def test_edges_in_window_wrong_start_fails():
    t, y = step_wave((0, 1e-3), [50e-6, 400e-6])
    with pytest.raises(MeasureError, match="high when the window opens"):
        measure.edges_in_window(t, y, VDD, 100e-6, 900e-6, "low")


def test_peak_to_peak_of_a_known_ripple():
    t = np.linspace(0, 200e-6, 20001)
    tap = 0.5 + 0.5e-3 * np.sin(2 * np.pi * 100e3 * t) + np.where(t < 60e-6, 0.02, 0.0)
    marker = ((t >= 60e-6) & (t <= 100e-6)).astype(float)
    assert measure.peak_to_peak(t, tap, marker) == pytest.approx(1e-3, rel=1e-3)
    assert measure.peak_to_peak(t, 2 * tap, marker) == pytest.approx(2e-3, rel=1e-3)


def test_peak_to_peak_needs_its_window():
    t = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError, match="never rises"):
        measure.peak_to_peak(t, np.sin(t), np.zeros_like(t))
    marker = np.zeros_like(t)
    marker[50] = 1
    with pytest.raises(MeasureError, match="fewer than three"):
        measure.peak_to_peak(t, np.sin(t), marker)


def test_chatter_figures_from_files(tmp_path):
    t = np.linspace(0, 1.12e-3, 11201)
    window = ((t > 100e-6) & (t < 1.1e-3)).astype(float)
    quiet = ((t > 60e-6) & (t < 100e-6)).astype(float)
    tap = 0.49 + 0.5e-3 * np.sin(2 * np.pi * 100e3 * t)
    alarm = np.where(t > 600e-6, VDD, 0.0)
    for threshold in (85, 125):
        write_table(tmp_path / f"chatter_{threshold}", {"time": t, "v(alarm)": alarm, "v(window)": window,
                                                        "v(quiet)": quiet, "v(xdut.vset)": tap})
    figures, errors = measure.figures_chatter(tmp_path, VDD)
    assert errors == []
    assert figures["edges85"] == 1 and figures["edges125"] == 1
    assert figures["ripple85_mv"] == pytest.approx(1.0, rel=1e-3)


def supply_case(path, alarm_edges, start_high):
    t = np.linspace(0, 400e-6, 40001)
    alarm = np.full_like(t, VDD if start_high else 0.0)
    for edge in alarm_edges:
        alarm = np.where(t >= edge, VDD - alarm, alarm)
    window = ((t > 99e-6) & (t < 400e-6)).astype(float)
    write_table(path, {"time": t, "v(alarm)": alarm, "v(window)": window})


def write_supply_sweeps(folder, thresholds=(85, 125)):
    for threshold in thresholds:
        write_sweep(folder / f"supply_up_{threshold}", threshold + 0.3, True, threshold - 85)
        write_sweep(folder / f"supply_down_{threshold}", threshold - 6.2, False, threshold - 85)


def test_supply_figures_count_wrong_edges(tmp_path):
    write_supply_sweeps(tmp_path)
    for threshold in (85, 125):
        for margin in ("supply", "supply_inner"):
            supply_case(tmp_path / f"set_{margin}_{threshold}", [150e-6, 152e-6], start_high=False)
            supply_case(tmp_path / f"clear_{margin}_{threshold}", [30e-6], start_high=False)
    supply_case(tmp_path / "clear_supply_125", [], start_high=True)
    supply_case(tmp_path / "set_supply_125", [50e-6, 60e-6, 260e-6], start_high=False)
    supply_case(tmp_path / "set_supply_inner_85", [], start_high=False)
    supply_case(tmp_path / "clear_supply_inner_85", [200e-6], start_high=True)
    figures, errors = measure.figures_supply(tmp_path, VDD)
    assert errors == []
    assert figures["set85_edges"] == 2 and figures["clear85_edges"] == 0
    assert figures["set125_edges"] == 1 and figures["clear125_edges"] == 0
    assert figures["set85_inner_edges"] == 0 and figures["clear85_inner_edges"] == 1
    assert figures["set125_inner_edges"] == 2 and figures["clear125_inner_edges"] == 0
    assert figures["set125_c"] == pytest.approx(125.3, abs=0.05)
    assert figures["clear85_c"] == pytest.approx(78.8, abs=0.05)


def test_supply_figures_refuse_a_set_point_sweep_that_flips_twice(tmp_path):
    write_supply_sweeps(tmp_path, (85,))
    temperature, alarm = sweep(85.3, True)
    alarm[(temperature > 82) & (temperature < 82.2)] = VDD
    write_table(tmp_path / "supply_up_85", {"temp-sweep": temperature, "v(alarm)": alarm,
                                            "i(vdd)": -5e-6 + 0 * temperature})
    figures, errors = measure.figures_supply(tmp_path, VDD)
    assert any("85 C" in error and "flips 3 times" in error for error in errors)


def test_supply_figures_fail_on_a_wrong_start(tmp_path):
    write_supply_sweeps(tmp_path, (85,))
    for margin in ("supply", "supply_inner"):
        for case in ("set", "clear"):
            supply_case(tmp_path / f"{case}_{margin}_85", [30e-6], start_high=False)
    figures, errors = measure.figures_supply(tmp_path, VDD)
    assert figures == {}
    assert any("high when the window opens" in error for error in errors)
    assert any("125 C" in error and "missing" in error for error in errors)


def test_supply_figures_fail_without_the_inner_cases(tmp_path):
    write_supply_sweeps(tmp_path, (85,))
    for case, start_high in (("set", False), ("clear", True)):
        supply_case(tmp_path / f"{case}_supply_85", [], start_high=start_high)
    figures, errors = measure.figures_supply(tmp_path, VDD)
    assert figures == {}
    assert any("85 C" in error and "supply_inner_85" in error and "missing" in error for error in errors)


def test_window_marker():
    t = np.linspace(0, 1e-3, 1001)
    marker = ((t > 100e-6) & (t < 900e-6)).astype(float)
    start, stop = measure.window(t, marker)
    assert start == pytest.approx(101e-6)
    assert stop == pytest.approx(899e-6)
    with pytest.raises(MeasureError):
        measure.window(t, np.zeros_like(t))


# response

def test_delay_known_answer_both_directions():
    t, y = step_wave((0, 100e-6), [61.5e-6])
    assert measure.delay(t, y, VDD, 60e-6, rising=True) == pytest.approx(1.5e-6, abs=2e-9)
    t, y = step_wave((0, 100e-6), [63e-6], start_high=True)
    assert measure.delay(t, y, VDD, 60e-6, rising=False) == pytest.approx(3e-6, abs=2e-9)


def test_delay_wrong_state_or_missing_edge_fails():
    t, y = step_wave((0, 100e-6), [61.5e-6])
    with pytest.raises(MeasureError, match="is low at the step"):
        measure.delay(t, y, VDD, 60e-6, rising=False)
    t, y = step_wave((0, 100e-6), [])
    with pytest.raises(MeasureError, match="never switched"):
        measure.delay(t, y, VDD, 60e-6, rising=True)


def test_step_time_of_the_stimulus():
    t = np.array([0, 60e-6, 60.01e-6, 100e-6])
    assert measure.step_time(t, np.array([0, 0, 1, 1.0])) == pytest.approx(60.005e-6)
    assert measure.step_time(t, np.array([2e-7, 2e-7, -1e-7, -1e-7])) == pytest.approx(60.005e-6)
    with pytest.raises(MeasureError):
        measure.step_time(t, np.zeros(4))


# start-up

def test_startup_low_part_with_a_pulse():
    t, y = step_wave((0, 110e-6), [30e-6, 32e-6])
    settle, pulses = measure.startup(t, y, VDD, 10e-6, expect_high=False)
    assert pulses == 1
    assert settle == pytest.approx(22e-6, abs=2e-9)


def test_startup_clean_low_part_settles_at_once():
    t, y = step_wave((0, 110e-6), [])
    assert measure.startup(t, y, VDD, 10e-6, expect_high=False) == (0.0, 0)


def test_startup_high_part_and_its_dropout():
    t, y = step_wave((0, 110e-6), [35e-6])
    settle, pulses = measure.startup(t, y, VDD, 10e-6, expect_high=True)
    assert (pulses, settle) == (0, pytest.approx(25e-6, abs=2e-9))
    t, y = step_wave((0, 110e-6), [35e-6, 40e-6, 52e-6])
    settle, pulses = measure.startup(t, y, VDD, 10e-6, expect_high=True)
    assert (pulses, settle) == (1, pytest.approx(42e-6, abs=2e-9))


def test_startup_wrong_final_state_fails():
    t, y = step_wave((0, 110e-6), [35e-6])
    with pytest.raises(MeasureError, match="ends high"):
        measure.startup(t, y, VDD, 10e-6, expect_high=False)


def test_carried_state_both_ways():
    temperature = np.arange(55, 100.5, 1.0)
    current = -5e-6 + 0 * temperature
    alarm = np.where(temperature >= 85.5, VDD, 0.0)
    assert measure.carried_state(temperature, alarm, VDD, current) == "high"
    assert measure.carried_state(temperature[:25], alarm[:25], VDD, current[:25]) == "low"


def test_carried_state_refuses_a_second_flip_a_high_start_and_a_stopped_bias():
    temperature = np.arange(55, 100.5, 1.0)
    current = -5e-6 + 0 * temperature
    alarm = np.where(temperature >= 85.5, VDD, 0.0)
    flipped = alarm.copy()
    flipped[(temperature > 80) & (temperature < 83)] = VDD
    with pytest.raises(MeasureError, match="flips 3 times"):
        measure.carried_state(temperature, flipped, VDD, current)
    with pytest.raises(MeasureError, match="starts high"):
        measure.carried_state(temperature, np.full_like(alarm, VDD), VDD, current)
    stopped = current.copy()
    stopped[0] = -1e-7
    with pytest.raises(MeasureError, match="bias is not running"):
        measure.carried_state(temperature, alarm, VDD, stopped)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.carried_state(temperature[::-1], alarm[::-1], VDD, current)


def test_supply_ramp_end():
    t = np.linspace(0, 20e-6, 2001)
    supply = np.minimum(t / 10e-6, 1.0) * VDD
    assert measure.supply_ramp_end(t, supply) == pytest.approx(9.9e-6, abs=1e-8)


# trim code pick

def search_wave(flip_code, alarm_at_release=False, first=1, codes=None, release_code=0):
    """Sequence: RANGE high code 0, RANGE low code 0, then codes first to 31."""
    dwell = 45e-6
    t, code, rng = [], [], []
    steps = [(0, 1), (release_code, 0)] + [(c, 0) for c in (codes or range(first, 32))]
    for index, (value, high_range) in enumerate(steps):
        for fraction in (0.001, 0.5, 0.999):
            t.append((index + fraction) * dwell)
            code.append(value)
            rng.append(high_range)
    t, code, rng = np.array(t), np.array(code), np.array(rng)
    alarm = np.where((rng == 0) & (code >= flip_code), VDD, 0.0)
    if alarm_at_release:
        alarm[(rng == 0) & (code == 0)] = VDD
    bits = [np.where((code >> bit) & 1, VDD, 0.0) for bit in range(4, -1, -1)]
    return t, alarm, bits, rng * VDD


def test_pick_code_known_answer():
    assert measure.pick_code(*search_wave(12), VDD) == 12
    assert measure.pick_code(*search_wave(3), VDD) == 3


def test_pick_code_from_a_later_first_code():
    assert measure.pick_code(*search_wave(14, first=10), VDD) == 14
    assert measure.pick_code(*search_wave(4, first=10), VDD) == 10


def test_pick_code_refuses_codes_out_of_order():
    with pytest.raises(MeasureError, match="code 13 follows code 11"):
        measure.pick_code(*search_wave(14, codes=[10, 11, 13, 14, 15]), VDD)
    with pytest.raises(MeasureError, match="code 12 follows code 10"):
        measure.pick_code(*search_wave(14, codes=[10, 12, 11, 13, 14]), VDD)
    with pytest.raises(MeasureError, match="code 0 is not checked"):
        measure.pick_code(*search_wave(14, release_code=10, codes=range(11, 32)), VDD)


def test_pick_code_out_of_range_fails():
    with pytest.raises(MeasureError, match="code 0"):
        measure.pick_code(*search_wave(5, alarm_at_release=True), VDD)
    with pytest.raises(MeasureError, match="no flip"):
        measure.pick_code(*search_wave(40), VDD)


def test_applied_code_reads_msb_first():
    assert measure.applied_code([VDD, 0, 0, 0, 1.8], VDD) == 17
    assert measure.applied_code([0, 0, 0, 0, VDD], VDD) == 1
    with pytest.raises(MeasureError):
        measure.applied_code([0.9, 0, 0, 0, 0], VDD)


# supply current

def test_average_of_a_known_waveform():
    t = np.linspace(0, 1e-3, 1001)
    y = 2e-6 + 1e-6 * (t > 0.5e-3)
    assert measure.average(t, y, 0, 0.4e-3) == pytest.approx(2e-6)
    assert measure.average(t, y, 0.6e-3, 1e-3) == pytest.approx(3e-6)


def test_iq_figure_sums_both_supplies(tmp_path):
    t = np.linspace(0, 200e-6, 401)
    write_table(tmp_path / "iq", {"time": t, "i(vdd)": -5e-6 + 0 * t, "i(vref)": -2e-6 + 0 * t,
                                  "v(window)": (t > 150e-6).astype(float)})
    figures, errors = measure.figures_iq(tmp_path, VDD)
    assert errors == []
    assert figures["total_ua"] == pytest.approx(7.0)


# whole benches

def write_func(folder, threshold, rise, fall, misses=(), sample=False):
    """func's sweeps and probes of one range; sweep() works on a 70 to 100 C grid,
    so the 125 C case is built 40 C lower and shifted. A sample's run has its
    rising sweep alone."""
    (folder / "func_run").write_text(f"sample {int(sample)}\n")
    shift = threshold - 85
    write_sweep(folder / f"func_up_{threshold}", rise + shift, True, shift)
    if sample:
        return
    write_sweep(folder / f"func_down_{threshold}", fall + shift, False, shift)
    for case, start, end in measure.PROBES:
        if case in misses:
            end = "high" if end == "low" else "low"
        edge = None if start == end else 25e-6
        t, alarm, vref = probe_wave(start == "high", edge)
        write_table(folder / f"probe_{case}_{threshold}", {"time": t, "v(alarm)": alarm, "v(vref_src)": vref})


def test_func_figures_from_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    write_func(tmp_path, 85, 85.4, 79.2)
    write_func(tmp_path, 125, 84.1, 78.0, misses=("set_over", "clear_under"))
    figures, errors = measure.figures_func(tmp_path, VDD)
    assert errors == []
    assert figures["err85_c"] == pytest.approx(0.4, abs=0.05)
    assert figures["hyst85_c"] == pytest.approx(6.2, abs=0.1)
    assert figures["err125_c"] == pytest.approx(-0.9, abs=0.05)
    assert figures["hyst125_c"] == pytest.approx(6.1, abs=0.1)
    assert figures["probe_misses85"] == 0
    assert figures["probe_misses125"] == 2


def test_func_sample_run_gives_its_set_points_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    write_func(tmp_path, 85, 87.3, 0, sample=True)
    write_func(tmp_path, 125, 83.2, 0, sample=True)
    figures, errors = measure.figures_func(tmp_path, VDD)
    assert errors == []
    assert figures["err85_c"] == pytest.approx(2.3, abs=0.05)
    assert figures["err125_c"] == pytest.approx(-1.8, abs=0.05)
    assert not any(name.startswith(("hyst", "clear", "probe")) for name in figures)


def test_func_run_kind_must_agree_with_signoff(tmp_path, monkeypatch):
    write_func(tmp_path, 85, 85.4, 79.2)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(MeasureError, match="deck ran as nominal, signoff as a sample"):
        measure.func_sample(tmp_path)
    (tmp_path / "func_run").write_text("sample 1\n")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(MeasureError, match="deck ran as a sample, signoff as nominal"):
        measure.func_sample(tmp_path)
    (tmp_path / "func_run").write_text("sample 1.0e+00\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.func_sample(tmp_path)
    (tmp_path / "func_run").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.func_sample(tmp_path)


def test_func_missing_range_fails_only_that_range(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    write_func(tmp_path, 85, 85.4, 79.2)
    figures, errors = measure.figures_func(tmp_path, VDD)
    assert "err85_c" in figures and "err125_c" not in figures
    assert len(errors) == 1 and "125 C" in errors[0]


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "chatter"]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["measure.py", "iq"]) == 1


def test_format_figure_refuses_nan():
    with pytest.raises(MeasureError):
        measure.format_figure("err85_c", float("nan"))
    assert measure.format_figure("edges85", 1) == "edges85 = 1"


# re-arm

def test_release_after_a_write():
    t, y = step_wave((0, 160e-6), [40e-6, 104e-6])
    assert measure.release(t, y, VDD, 100e-6) == pytest.approx(4e-6, abs=2e-9)


def test_release_that_rises_again_fails():
    t, y = step_wave((0, 160e-6), [40e-6, 104e-6, 110e-6])
    with pytest.raises(MeasureError, match="rose again"):
        measure.release(t, y, VDD, 100e-6)


def test_release_from_a_low_start_fails():
    t, y = step_wave((0, 160e-6), [])
    with pytest.raises(MeasureError, match="is low at the step"):
        measure.release(t, y, VDD, 100e-6)


# supply dip

def dip_supply(t):
    supply = np.minimum(t / 10e-6, 1.0) * VDD
    supply[(t > 150e-6) & (t < 154e-6)] = 1.1
    return supply


def dense_wave(edges, stop=300e-6):
    t = np.linspace(0, stop, 30001)
    edge_t, edge_y = step_wave((0, stop), edges)
    return t, np.interp(t, edge_t, edge_y)


def test_dip_recovery_known_answer():
    t, y = dense_wave([40e-6, 151e-6, 190e-6])
    assert measure.dip_recovery(t, y, dip_supply(t), VDD) == pytest.approx(36e-6, abs=0.1e-6)


def test_dip_recovery_that_never_returns_fails():
    t, y = dense_wave([40e-6, 151e-6])
    with pytest.raises(MeasureError, match="does not come back"):
        measure.dip_recovery(t, y, dip_supply(t), VDD)
    t, y = dense_wave([])
    with pytest.raises(MeasureError, match="not high before"):
        measure.dip_recovery(t, y, dip_supply(t), VDD)


def test_dip_window_needs_a_dip():
    t = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError, match="never dips"):
        measure.dip_window(t, np.minimum(t / 10e-6, 1.0) * VDD, VDD)


# re-arm window

def window_case(lengths, skip=None):
    t = np.linspace(0, 300e-6, 30001)
    edge_times = [20e-6 + 50e-6 * k for k in range(len(lengths))]
    inputs = [np.interp(t, *step_wave((0, 300e-6), edge_times[0::2])),
              np.interp(t, *step_wave((0, 300e-6), edge_times[1::2]))]
    arm_edges = []
    for k, (edge, length) in enumerate(zip(edge_times, lengths)):
        if k != skip:
            arm_edges += [edge + 0.2e-6, edge + length]
    arm = np.interp(t, *step_wave((0, 300e-6), arm_edges, start_high=True))
    return t, arm, inputs


def test_windows_known_lengths():
    t, arm, inputs = window_case([9e-6, 12e-6, 7e-6, 10e-6])
    lengths = measure.windows(t, arm, inputs, VDD)
    assert lengths == pytest.approx([9e-6, 12e-6, 7e-6, 10e-6], abs=0.05e-6)


def test_an_edge_without_a_window_has_a_zero_window():
    t, arm, inputs = window_case([9e-6, 12e-6, 7e-6, 10e-6], skip=2)
    lengths = measure.windows(t, arm, inputs, VDD)
    assert lengths == pytest.approx([9e-6, 12e-6, 0.0, 10e-6], abs=0.05e-6)


def test_an_edge_inside_an_open_window_runs_to_its_close():
    t, arm, inputs = window_case([9e-6, 12e-6, 7e-6, 10e-6])
    stuck = (t > 70.2e-6) & (t < 130e-6)
    arm = np.where(stuck, 0.0, arm)
    lengths = measure.windows(t, arm, inputs, VDD)
    assert lengths == pytest.approx([9e-6, 60e-6, 10e-6, 10e-6], abs=0.05e-6)


def test_a_window_without_an_edge_fails():
    t, arm, inputs = window_case([9e-6, 12e-6, 7e-6, 10e-6])
    arm = np.where((t > 150e-6) & (t < 155e-6), 0.0, arm)
    with pytest.raises(MeasureError, match="follows no input edge"):
        measure.windows(t, arm, inputs, VDD)


def test_no_input_edge_fails():
    t, arm, inputs = window_case([9e-6])
    with pytest.raises(MeasureError, match="no input edge"):
        measure.windows(t, arm, [0 * t, 0 * t], VDD)


def test_window_figures_pick_shortest_and_longest_in_either_order(tmp_path):
    for lengths in ([7e-6, 12e-6, 9e-6, 10e-6, 8e-6, 11e-6], [12e-6, 7e-6, 11e-6, 8e-6, 10e-6, 9e-6]):
        t, arm, inputs = window_case(lengths)
        columns = {"time": t, "v(xdut.arm)": arm}
        for k, name in enumerate(["v(trim0_src)", "v(trim1_src)", "v(trim2_src)", "v(trim3_src)",
                                  "v(trim4_src)", "v(range_src)"]):
            columns[name] = inputs[k] if k < 2 else 0 * t
        write_table(tmp_path / "window", columns)
        figures, _ = measure.figures_window(tmp_path, VDD)
        assert figures["shortest_us"] == pytest.approx(7.0, abs=0.05)
        assert figures["longest_us"] == pytest.approx(12.0, abs=0.05)


def test_ngspice_failure_finds_a_failed_control_line():
    log = "Circuit: deck\nWarning: something benign\nError: no such vector v(nothere)\nmore\n"
    assert measure.ngspice_failure(log) == "Error: no such vector v(nothere)"
    assert measure.ngspice_failure("Circuit: deck\ndoAnalyses: TRAN:  Timestep too small\n") is not None


def test_ngspice_failure_passes_a_clean_log():
    assert measure.ngspice_failure("Circuit: deck\nWarning: vector reset\nno errors here\n") is None


# self-test

def selftest_case(alarm_edges, arm_edges=(100.2e-6, 148e-6), test_edges=(100e-6, 140e-6)):
    grid = np.linspace(0, 270e-6, 27001)
    test = np.interp(grid, *step_wave((0, 270e-6), list(test_edges)))
    alarm = np.interp(grid, *step_wave((0, 270e-6), list(alarm_edges)))
    arm = np.interp(grid, *step_wave((0, 270e-6), list(arm_edges), start_high=True))
    return grid, alarm, test, arm


def write_selftest(folder, threshold, case, alarm_edges, cs=1.3):
    write_sweep(folder / f"selftest_up_{threshold}", threshold + 0.2, True, threshold - 85)
    t, alarm, test, arm = selftest_case(alarm_edges)
    write_table(folder / f"selftest_{case}_{threshold}",
                {"time": t, "v(alarm)": alarm, "v(test_src)": test, "v(xdut.arm)": arm,
                 "v(xdut.xcomp.cs)": np.where(test > VDD / 2, cs, 1.0), "v(vdd)": np.full_like(t, VDD)})


def test_self_test_known_answer():
    t, alarm, test, _ = selftest_case([102e-6, 145e-6])
    rise, fall, low, extra = measure.self_test(t, alarm, test, VDD)
    assert rise == pytest.approx(2e-6, abs=0.02e-6)
    assert fall == pytest.approx(5e-6, abs=0.02e-6)
    assert low == pytest.approx(125e-6, abs=0.02e-6)
    assert extra == 0


def test_self_test_counts_a_start_up_pulse_and_a_second_rise():
    t, alarm, test, _ = selftest_case([40e-6, 41e-6, 103e-6, 150e-6, 200e-6])
    rise, fall, low, extra = measure.self_test(t, alarm, test, VDD)
    assert (rise, fall) == pytest.approx((3e-6, 10e-6), abs=0.02e-6)
    assert extra == 3
    assert low == 0.0


def test_self_test_without_a_rise_reads_the_rest_of_the_record():
    t, alarm, test, _ = selftest_case([])
    rise, fall, low, extra = measure.self_test(t, alarm, test, VDD)
    assert (rise, fall, low) == pytest.approx((170e-6, 130e-6, 270e-6), abs=0.02e-6)
    assert extra == 2


def test_self_test_rise_after_test_falls_is_late_and_never_falls():
    t, alarm, test, _ = selftest_case([150e-6])
    rise, fall, low, extra = measure.self_test(t, alarm, test, VDD)
    assert (rise, fall, low) == pytest.approx((50e-6, 130e-6, 0.0), abs=0.02e-6)
    assert extra == 1


def test_self_test_release_while_test_is_high_is_negative():
    t, alarm, test, _ = selftest_case([102e-6, 120e-6])
    rise, fall, low, extra = measure.self_test(t, alarm, test, VDD)
    assert (rise, fall, low) == pytest.approx((2e-6, -20e-6, 150e-6), abs=0.02e-6)
    assert extra == 0


def test_self_test_alarm_high_before_test_fails():
    t, alarm, test, _ = selftest_case([50e-6, 150e-6])
    with pytest.raises(MeasureError, match="high when TEST rises"):
        measure.self_test(t, alarm, test, VDD)


def test_self_test_needs_one_test_pulse():
    t, alarm, test, _ = selftest_case([102e-6, 145e-6], test_edges=(100e-6,))
    with pytest.raises(MeasureError, match="TEST"):
        measure.self_test(t, alarm, test, VDD)


def test_window_after_test_known_answer():
    t, _, test, arm = selftest_case([102e-6, 145e-6])
    assert measure.window_after_test(t, arm, test, VDD) == pytest.approx((8e-6, 0), abs=0.02e-6)
    t, _, test, arm = selftest_case([102e-6, 145e-6], arm_edges=(100.2e-6, 120e-6, 140.2e-6, 151e-6))
    length, rises = measure.window_after_test(t, arm, test, VDD)
    assert length == pytest.approx(11e-6, abs=0.02e-6) and rises == 1
    t, _, test, arm = selftest_case([102e-6, 145e-6], arm_edges=(100.2e-6,))
    assert measure.window_after_test(t, arm, test, VDD) == pytest.approx((130e-6, 0), abs=0.02e-6)


def test_selftest_figures_from_files(tmp_path):
    for threshold, shift in ((85, 0.0), (125, 1e-6)):
        write_selftest(tmp_path, threshold, "cold", [101.5e-6 + shift, 146e-6], cs=1.3 - shift * 1e5)
        write_selftest(tmp_path, threshold, "below", [101e-6, 143e-6 + shift])
        write_selftest(tmp_path, threshold, "near", [101e-6, 149e-6 + shift])
    figures, errors = measure.figures_selftest_cold(tmp_path, VDD)
    assert errors == []
    assert figures["rise85_us"] == pytest.approx(1.5, abs=0.02)
    assert figures["rise125_us"] == pytest.approx(2.5, abs=0.02)
    assert figures["headroom85_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["headroom125_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["window85_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["extra85_edges"] == 0 and figures["arm85_rises"] == 0
    figures, errors = measure.figures_selftest(tmp_path, VDD)
    assert errors == []
    assert figures["fall85_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["fall125_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["low85_us"] == pytest.approx(121.0, abs=0.02)
    assert figures["low125_us"] == pytest.approx(120.0, abs=0.02)
    assert figures["window85_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["extra85_edges"] == 0 and figures["arm85_rises"] == 0
    assert "rise85_us" not in figures


def test_selftest_figures_count_over_both_cases(tmp_path):
    for threshold in (85, 125):
        write_selftest(tmp_path, threshold, "below", [101e-6, 143e-6])
        write_selftest(tmp_path, threshold, "near", [101e-6, 149e-6])
    write_selftest(tmp_path, 125, "below", [60e-6, 61e-6, 101e-6, 143e-6])
    write_selftest(tmp_path, 85, "near", [101e-6, 149e-6, 200e-6])
    figures, errors = measure.figures_selftest(tmp_path, VDD)
    assert errors == []
    assert figures["extra85_edges"] == 1 and figures["extra125_edges"] == 2
    assert figures["low85_us"] == 0.0 and figures["low125_us"] == pytest.approx(121.0, abs=0.02)


def test_selftest_figures_fail_on_a_missing_or_garbled_case(tmp_path):
    for case in ("cold", "below", "near"):
        write_selftest(tmp_path, 85, case, [101e-6, 145e-6])
    (tmp_path / "selftest_near_85").write_text("time v(alarm)\n0 0\n1e-6 x\n2e-6 1.8\n")
    figures, errors = measure.figures_selftest(tmp_path, VDD)
    assert figures == {}
    assert any("85 C" in error and "unreadable" in error for error in errors)
    assert any("125 C" in error and "missing" in error for error in errors)
