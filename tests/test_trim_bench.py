import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import trim_bench  # noqa: E402

VDD = 1.8


def pwl_values(line, times):
    """Evaluates the PWL of one source line at the given times."""
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def sources(deck):
    return {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}


def test_sequence_order():
    for first in (1, trim_bench.FIRST_CODE):
        steps = trim_bench.sequence(first)
        assert steps[0][1:] == (16, 0)
        assert steps[1][1:] == (0, 1)
        assert steps[2][1:] == (0, 0)
        assert [code for _, code, _ in steps[3:]] == list(range(first, 32))
        times = [start for start, _, _ in steps]
        assert all(later - earlier == pytest.approx(trim_bench.DWELL) for earlier, later in zip(times[1:], times[2:]))
        assert trim_bench.stop_time(first) == pytest.approx(times[-1] + trim_bench.DWELL)
    assert trim_bench.DWELL >= 40e-6
    assert 1 < trim_bench.FIRST_CODE < trim_bench.START_CODE


def test_search_steps_again_from_code_1_after_a_flip_at_the_first_code(monkeypatch):
    calls = []

    def fake(folder, header, netlist, die, first):
        calls.append(first)
        return {trim_bench.FIRST_CODE: trim_bench.FIRST_CODE, 1: 7}[first]
    monkeypatch.setattr(trim_bench, "search_from", fake)
    assert trim_bench.search(Path("/f"), Path("/h"), Path("/n"), 85) == 7
    assert calls == [trim_bench.FIRST_CODE, 1]
    calls.clear()
    monkeypatch.setattr(trim_bench, "search_from",
                        lambda folder, header, netlist, die, first: calls.append(first) or 14)
    assert trim_bench.search(Path("/f"), Path("/h"), Path("/n"), 85) == 14
    assert calls == [trim_bench.FIRST_CODE]


def test_search_deck_applies_the_sequence():
    deck = trim_bench.search_deck(Path("/h"), Path("/n"), 97)
    assert "option temp=97" in deck
    lines = sources(deck)
    dwell, settle = trim_bench.DWELL, trim_bench.SETTLE
    middle = lambda index: settle + (index + 0.5) * dwell  # noqa: E731
    times = np.array([settle / 2, middle(0), middle(1), middle(13)])
    bits = [pwl_values(lines[f"vtrim{bit}"], times) for bit in range(4, -1, -1)]
    codes = [measure.applied_code([bit[k] for bit in bits], VDD) for k in range(len(times))]
    assert codes == [16, 0, 0, trim_bench.FIRST_CODE + 11]
    assert list(pwl_values(lines["vrange"], times) > VDD / 2) == [False, True, False, False]


def test_code_pick_on_the_deck_waveform():
    for first, flip_code in ((1, 9), (trim_bench.FIRST_CODE, 14), (trim_bench.FIRST_CODE, 3)):
        deck = trim_bench.search_deck(Path("/h"), Path("/n"), 85, first)
        assert f"tran 50n {trim_bench.stop_time(first):.9g} 0 0.1u uic" in deck
        lines = sources(deck)
        t = np.linspace(0, trim_bench.stop_time(first), 20001)
        bits = [pwl_values(lines[f"vtrim{bit}"], t) for bit in range(4, -1, -1)]
        range_bit = pwl_values(lines["vrange"], t)
        # ALARM rises 20 us into the dwell of flip_code, or of the first code stepped
        index = max(flip_code - first, 0) + 2
        flip = trim_bench.SETTLE + index * trim_bench.DWELL + 20e-6
        alarm = np.where(t > flip, VDD, 0.0)
        assert measure.pick_code(t, alarm, bits, range_bit, VDD) == max(flip_code, first)


def test_sweep_deck_sets_the_code_bits():
    deck = trim_bench.sweep_deck(Path("/h"), Path("/n"), 21, 1.62)
    lines = sources(deck)
    levels = [float(lines[f"vtrim{bit}"].split()[-1]) for bit in range(4, -1, -1)]
    assert levels == [1.62, 0, 1.62, 0, 1.62]
    assert "set first = 65\nset last = 101" in deck and "set first = 105\nset last = 141" in deck
    assert deck.count("set_point.ngs") == 2
    assert "alter vrange = 0\n" in deck and "alter vrange = 1.62\n" in deck
    assert "wrdata diode" not in deck
    assert "dc temp 60 150 2\nwrdata diode v(xdut.vbe)" in trim_bench.sweep_deck(Path("/h"), Path("/n"), 21, 1.62,
                                                                                 diode=True)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main(["trim_bench.py"]) == 1
    assert "not set" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim_bench.main(["trim_bench.py", "--search-only"]) == 1


# reach and step

def linear_case(step_mv=1.765, slope_mv=2.0):
    temperature = np.arange(60, 150.01, 1.0)
    diode = 0.566 - slope_mv * 1e-3 * (temperature - 85)
    unit = step_mv * 1e-3
    taps = {85: {code: (0.566 + unit * (code - 16), 0.566 + unit * (code - 9)) for code in range(32)},
            125: {code: (0.486 + unit * (code - 16), 0.486 + unit * (code - 9)) for code in range(32)}}
    return temperature, diode, taps


def test_reach_known_answer():
    figures = trim_bench.reach(*linear_case())
    assert figures["reach85_cool_c"] == pytest.approx(15 * 0.8825, abs=1e-3)
    assert figures["reach85_hot_c"] == pytest.approx(16 * 0.8825, abs=1e-3)
    assert figures["reach125_cool_c"] == pytest.approx(15 * 0.8825, abs=1e-3)
    assert figures["step_max_c"] == pytest.approx(0.8825, abs=1e-3)
    assert figures["clear_units_min"] == pytest.approx(7.0)
    assert figures["clear_units_max"] == pytest.approx(7.0)


def shift(taps, threshold, code, volts, clear=False):
    level, offset = taps[threshold][code]
    taps[threshold][code] = (level, offset + volts) if clear else (level + volts, offset + volts)


def test_reach_picks_the_largest_and_smallest_step_in_either_order():
    temperature, diode, taps = linear_case()
    shift(taps, 85, 5, 0.5e-3)
    shift(taps, 125, 20, -0.4e-3)
    figures = trim_bench.reach(temperature, diode, taps)
    assert figures["step_max_c"] == pytest.approx((1.765 + 0.5) / 2.0, abs=1e-3)
    assert figures["step_min_c"] == pytest.approx((1.765 - 0.5) / 2.0, abs=1e-3)
    shift(taps, 85, 5, -0.5e-3)
    shift(taps, 125, 20, 0.9e-3)
    figures = trim_bench.reach(temperature, diode, taps)
    assert figures["step_max_c"] == pytest.approx((1.765 + 0.5) / 2.0, abs=1e-3)
    assert figures["step_min_c"] == pytest.approx((1.765 - 0.5) / 2.0, abs=1e-3)


def test_reach_fails_on_a_rising_diode_or_a_tap_off_the_sweep():
    temperature, diode, taps = linear_case()
    with pytest.raises(measure.MeasureError, match="does not fall"):
        trim_bench.reach(temperature, diode[::-1], taps)
    taps[125][0] = (0.1, 0.11)
    with pytest.raises(measure.MeasureError, match="outside"):
        trim_bench.reach(temperature, diode, taps)


def test_read_taps(tmp_path):
    log = tmp_path / "span.log"
    lines = [f"tap {range_bit} {code} {0.5 + code * 1e-3} {0.6 + code * 1e-3} 1.199"
             for range_bit in (0, 1) for code in range(32)]
    log.write_text("Doing analysis\n" + "\n".join(lines) + "\n")
    taps = trim_bench.read_taps(log)
    assert taps[(1, 31)] == (pytest.approx(0.531), pytest.approx(0.631), pytest.approx(1.199))
    assert taps[(0, 2)][0] == pytest.approx(0.502)
    log.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="missing for"):
        trim_bench.read_taps(log)
    log.write_text("\n".join(lines).replace("0.531", "0.5x1") + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        trim_bench.read_taps(log)


def test_swapped_tree_bits_show_as_steps():
    temperature, diode, taps = linear_case()
    for threshold in (85, 125):
        first, second = taps[threshold][1], taps[threshold][2]
        taps[threshold][1], taps[threshold][2] = second, first
    figures = trim_bench.reach(temperature, diode, taps)
    assert figures["step_max_c"] > 1.7
    assert figures["step_min_c"] < 0


def test_clear_offset_of_a_wrong_clear_tap():
    temperature, diode, taps = linear_case()
    shift(taps, 125, 7, 1.765e-3, clear=True)
    figures = trim_bench.reach(temperature, diode, taps)
    assert figures["clear_units_max"] == pytest.approx(8.0)
    assert figures["clear_units_min"] == pytest.approx(7.0)
