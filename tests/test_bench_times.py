import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402


def make_run(folder, start, end, extra=()):
    folder.mkdir(parents=True)
    for name, when in (("run.log.cmd", start), ("run.log", end), *extra):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_runs_add_up_per_bench(tmp_path):
    make_run(tmp_path / "func" / "tt", 1000, 1110)
    make_run(tmp_path / "func" / "tt_sample_1", 1000, 1090, extra=(("post.log", 1130),))
    make_run(tmp_path / "trim" / "fast_hot", 2000, 2170)
    times = bench_times.bench_times(tmp_path)
    assert times["func"] == (2, pytest.approx(240))
    assert times["trim"] == (1, pytest.approx(170))
    text = bench_times.table(times, {"trim": 200, "func": 230})
    assert "| func | 2 | 240 | 230 | over |" in text
    assert "| trim | 1 | 170 | 200 |  |" in text
    assert "| all | 3 | 410 | 430 |  |" in text
    assert text.index("| func |") < text.index("| trim |")
    text = bench_times.table(times, {"trim": 160, "func": 250})
    assert "| func | 2 | 240 | 250 |  |" in text and "| trim | 1 | 170 | 160 | over |" in text
    assert "| all | 3 | 410 | 410 |  |" in text


def test_every_bench_needs_a_budget(tmp_path):
    make_run(tmp_path / "func" / "tt", 1000, 1110)
    make_run(tmp_path / "probe" / "tt", 1000, 1010)
    times = bench_times.bench_times(tmp_path)
    with pytest.raises(TimesError, match="no CPU budget for probe"):
        bench_times.table(times, {"func": 500})
    text = bench_times.table(times, {"func": 500, "probe": 20, "trim": 900})
    assert "| trim | 0 | | 900 | not run |" in text
    assert set(bench_times.BUDGETS) >= {"trim", "func", "startup", "supply", "model"}
    assert sum(bench_times.BUDGETS.values()) + 800 + 600 == 14000


def test_start_is_the_first_command_file(tmp_path):
    make_run(tmp_path / "trim" / "tt", 500, 800, extra=(("post.log.cmd", 790),))
    assert bench_times.bench_times(tmp_path)["trim"] == (1, pytest.approx(300))


def test_missing_or_empty_input_fails(tmp_path, capsys):
    with pytest.raises(TimesError, match="missing"):
        bench_times.bench_times(tmp_path / "nothing")
    with pytest.raises(TimesError, match="no bench folders"):
        bench_times.bench_times(tmp_path)
    run = tmp_path / "func" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("x")
    with pytest.raises(TimesError, match="no command file"):
        bench_times.bench_times(tmp_path)
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
    assert "no command file" in capsys.readouterr().err
