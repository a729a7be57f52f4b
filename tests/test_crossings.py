import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402


def test_figures_keep_the_first_value_and_flag_errors():
    log = "\n".join([
        "vset_range0_code0 = 5.000e-01",
        "t_trip              =  9.2e-07 targ=  4.09e-05 trig=  4.0e-05",
        "vset_range0_code0 = 5.100e-01",
        "Error: no such vector v(vset)",
    ])
    found, errors = crossings.figures(log, 0)
    assert found == {"vset_range0_code0": pytest.approx(0.5), "t_trip": pytest.approx(9.2e-7)}
    assert errors == ["Error: no such vector v(vset)"]


def test_a_measure_with_no_event_is_no_error():
    found, errors = crossings.figures("Error: measure  t_rdy2  when(WHEN) : out of interval\nx = 2\n", 0)
    assert found == {"x": 2.0} and errors == []


def test_a_silent_or_failed_run_is_an_error():
    assert crossings.figures("Circuit: nothing\n", 0) == ({}, ["no figure printed"])
    _, errors = crossings.figures("x = 1\n", 1)
    assert errors == ["ngspice exit code 1"]


def test_deck_takes_the_crossing():
    deck = crossings.crossing_deck("comp_decide", "ff_rc_high")
    assert ".lib sky130.lib.spice" not in deck
    assert "parameters_fet_ff.spice" in deck and "parameters_res_high.spice" in deck
    assert "parameters_cap_high.spice" in deck and "res_high__cap_high.spice" in deck
    assert ".param vdd=1.62" in deck and ".temp 140" in deck
    assert f".include {crossings.ROOT}/build/netlist/hohta_comp.spice" in deck


def test_typical_resistors_keep_the_kit_files():
    deck = crossings.crossing_deck("taps_dc", "ss_cold")
    assert "parameters_fet_ss.spice" in deck and "parameters_res_nom.spice" in deck
    assert "res_typical__cap_typical.spice" in deck
    assert "dc=1.62" in deck and "dc=1.8" not in deck


def test_a_deck_without_the_typical_library_fails(tmp_path, monkeypatch):
    (tmp_path / "bench" / "blocks").mkdir(parents=True)
    (tmp_path / "bench" / "blocks" / "odd.spice").write_text("odd\n.lib other.lib tt\n.end\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="no typical"):
        crossings.crossing_deck("odd", "tt")


def test_a_note_stands_between_heading_and_table():
    heading, note, table = crossings.table("rearm_window", {"tt": ({"window_range": 1.1e-5}, [])}).split("\n\n", 2)
    assert heading == "rearm_window\n------------"
    assert " ".join(note.split()) == crossings.NOTES["rearm_window"]
    assert table.startswith(".. list-table::")
    assert crossings.table("taps_dc", {"tt": ({"x": 1.0}, [])}).startswith("taps_dc\n-------\n\n.. list-table::")
