import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_passing_log():
    assert logic_bench.read_failures((CASES / "logic_passed.log").read_text()) == 0


def test_failing_log_counts_the_summary_not_the_reasons():
    assert logic_bench.read_failures((CASES / "logic_failed.log").read_text()) == 2


def test_missing_line():
    with pytest.raises(ValueError, match="no failures line"):
        logic_bench.read_failures((CASES / "logic_missing.log").read_text())


def test_garbled_line():
    with pytest.raises(ValueError, match="garbled"):
        logic_bench.read_failures((CASES / "logic_garbled.log").read_text())
    with pytest.raises(ValueError, match="garbled"):
        logic_bench.read_failures("failures = \n")


def test_repeated_line():
    with pytest.raises(ValueError, match="2 failures lines"):
        logic_bench.read_failures("failures = 0\nfailures = 0\n")
