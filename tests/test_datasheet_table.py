import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_table  # noqa: E402


def write_run(folder, values, statuses):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},C,schematic" for row, where, value in values]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    table += [f"| {about} | x | 0 | C | tt | 0 | 0 | {status} |" for about, status in statuses]
    (folder / "table.md").write_text("\n".join(table) + "\n")


def abouts():
    return [(row["about"], "met") for row in datasheet_table.rows()]


def row_lines(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


def test_figures_by_corner_in_either_order(tmp_path):
    values = [("trip_error_85", "tt sample 1", 0.6), ("trip_error_85", "tt sample 2", -0.5),
              ("trip_error_85", "slow_cold sample 1", -1.2), ("trip_error_85", "slow_cold sample 2", 0.3),
              ("hysteresis_85", "fast_hot", 6.45)]
    write_run(tmp_path, values, abouts())
    text = datasheet_table.table(tmp_path, "a run")
    cells = row_lines(text, "trip_error_85")
    assert cells[1:4] == ["-0.5 to 0.6", "-1.2 to 0.3", ""]
    assert cells[-1] == "met"
    assert row_lines(text, "hysteresis_85")[1:4] == ["", "", "6.45"]
    assert "Figures from a run." in text


def test_sources_of_model_and_logic_rows(tmp_path):
    write_run(tmp_path, [], abouts())
    text = datasheet_table.table(tmp_path, "a run")
    assert row_lines(text, "model_agree_85")[5] == "model against the whole circuit"
    assert row_lines(text, "model_trimmed_low (stretch)")[5] == "model"
    assert row_lines(text, "logic_bench")[5].startswith("Icarus")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path, "a run")


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, [("trip_error_85", "tt sample 1", "n/a")], abouts())
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path, "a run")


def test_row_missing_from_signoff_table_fails(tmp_path):
    write_run(tmp_path, [], abouts()[1:])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path, "a run")
