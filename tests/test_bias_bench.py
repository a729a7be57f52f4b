import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / 'tests' / 'cases' / 'bias_loop_subckt.spice'

spec = importlib.util.spec_from_file_location('bias_bench', ROOT / 'bench' / 'bias_bench.py')
bias_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_bench)


def full_env(tmp_path):
    header = tmp_path / 'header.spice'
    header.write_text('.temp 27\n.param vdd=1.8\n')
    return {
        'SIGNOFF_HEADER': str(header),
        'SIGNOFF_NETLIST': str(CASE),
        'SIGNOFF_DIR': str(tmp_path / 'run'),
        'SIGNOFF_VDD': '1.8',
        'SIGNOFF_TEMP': '27',
    }


def test_break_loop_copies_and_breaks_the_loop_gates_only():
    text = CASE.read_text()
    copy = bias_bench.break_loop(text).splitlines()

    assert copy[0] == '.subckt hohta_bias_loop VDD VSS VBP RDY loop_in loop_return'
    assert copy[-1] == '.ends'
    assert 'XMLOOP PLD loop_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=1 m=1' in copy
    assert 'XMPC VBN loop_gate PLD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2' in copy
    assert 'lloop_break VBP loop_gate 1e9' in copy
    assert 'cloop_break loop_gate loop_in 1e3' in copy
    assert 'vloop_return loop_return VBP 0' in copy
    assert 'XMREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1' in copy
    assert 'XM2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1' in copy
    assert 'XCDEC VBP VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1' in copy
    assert 'XR1 RDY VBP VSS sky130_fd_pr__res_high_po_1p41 L=10' in copy
    assert 'XMSENSE SENSE VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1' in copy
    assert sum('loop_gate' in line for line in copy) == 4


def test_break_loop_finds_renamed_devices_either_way_round():
    text = CASE.read_text().replace('XMLOOP PLD VBP VDD', 'X12 VDD VBP PLD').replace('XMPC', 'X7').lower()
    copy = bias_bench.break_loop(text)
    assert 'x12 vdd loop_gate pld vdd' in copy
    assert 'x7 vbn loop_gate pld vdd' in copy
    assert 'lloop_break vbp loop_gate 1e9' in copy


def test_no_gate_on_the_loop_net_fails():
    text = CASE.read_text().replace('PLD VBP VDD', 'PLD VBN VDD').replace('VBN VBP PLD', 'VBN VBN PLD')
    with pytest.raises(bias_bench.BenchError, match='no gate on VBP beside PLD, VBN, VNC'):
        bias_bench.break_loop(text)


def test_missing_cell_fails():
    with pytest.raises(bias_bench.BenchError, match='hohta_bias not found'):
        bias_bench.break_loop('.subckt other A B\nR1 A B 1k\n.ends\n')


@pytest.mark.parametrize('name', bias_bench.ENV_NAMES)
def test_missing_environment_variable_fails(tmp_path, capsys, name):
    env = full_env(tmp_path)
    del env[name]
    assert bias_bench.main(env) != 0
    assert name in capsys.readouterr().err


def test_missing_netlist_file_fails(tmp_path, capsys):
    env = full_env(tmp_path)
    env['SIGNOFF_NETLIST'] = str(tmp_path / 'absent.spice')
    assert bias_bench.main(env) != 0
    assert 'absent.spice' in capsys.readouterr().err


def test_figure_rejects_a_failed_measurement():
    assert bias_bench.figure('start_us = 3.5\n', 'start_us', 'deck') == 3.5
    with pytest.raises(bias_bench.BenchError):
        bias_bench.figure('start_us = \n', 'start_us', 'deck')
    with pytest.raises(bias_bench.BenchError):
        bias_bench.figure('loop_peak = 0.4\n', 'start_us', 'deck')
