import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

COUNT = "[INFO DRT-0199]   Number of violations = {}.\n"
SETUP = "check_setup begin\ncheck_setup end\n"


def write(tmp_path, text):
    path = tmp_path / "case.log"
    path.write_text(text)
    return path


# routing violations

def test_route_log_gives_the_last_count():
    assert flow.read_route_violations(CASES / "flow_route.log") == 0


def test_route_count_is_the_last_not_the_least(tmp_path):
    assert flow.read_route_violations(write(tmp_path, COUNT.format(3) + COUNT.format(0))) == 0
    assert flow.read_route_violations(write(tmp_path, COUNT.format(0) + COUNT.format(3))) == 3


def test_route_log_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_route_violations(tmp_path / "5_2_route.log")


def test_route_log_without_count(tmp_path):
    with pytest.raises(flow.FlowError, match="no count"):
        flow.read_route_violations(write(tmp_path, "[INFO DRT-0198] Complete detail routing.\n"))


def test_route_count_garbled(tmp_path):
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.read_route_violations(write(tmp_path, COUNT.format(1) + COUNT.format("")))


# slack

def test_timing_log_gives_both_slacks():
    assert flow.read_slacks(CASES / "flow_timing.log") == {"max": pytest.approx(10.6684), "min": pytest.approx(0.1586)}


def test_repeated_slack_gives_the_worst(tmp_path):
    lines = ["worst slack max 2.5", "worst slack max -0.3", "worst slack min 0.4", "worst slack min 0.1"]
    assert flow.read_slacks(write(tmp_path, SETUP + "\n".join(lines) + "\n")) == {"max": -0.3, "min": 0.1}
    assert flow.read_slacks(write(tmp_path, SETUP + "\n".join(lines[::-1]) + "\n")) == {"max": -0.3, "min": 0.1}


def test_timing_log_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_slacks(tmp_path / "timing_slow.log")


def test_timing_log_garbled():
    with pytest.raises(flow.FlowError, match="garbled max"):
        flow.read_slacks(CASES / "flow_timing_garbled.log")


def test_timing_log_without_hold(tmp_path):
    with pytest.raises(flow.FlowError, match="no worst min"):
        flow.read_slacks(write(tmp_path, SETUP + "worst slack max 1.0\n"))


def test_unconstrained_slack_is_not_a_figure(tmp_path):
    with pytest.raises(flow.FlowError, match="no constrained max"):
        flow.read_slacks(write(tmp_path, SETUP + "worst slack max 1e+30\nworst slack min 0.2\n"))


def test_check_setup_findings_fail(tmp_path):
    text = "check_setup begin\nWarning: There are 2 unclocked register/latch pins.\ncheck_setup end\n"
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.read_slacks(write(tmp_path, text + "worst slack max 1.0\nworst slack min 0.2\n"))
    with pytest.raises(flow.FlowError, match="no result of check_setup"):
        flow.read_slacks(write(tmp_path, "worst slack max 1.0\nworst slack min 0.2\n"))


def test_timer_warning_fails(tmp_path):
    text = "[WARNING STA-0349] instance 'alarm_meta*' not found.\n" + SETUP
    with pytest.raises(flow.FlowError, match="STA-0349"):
        flow.read_slacks(write(tmp_path, text + "worst slack max 1.0\nworst slack min 0.2\n"))
