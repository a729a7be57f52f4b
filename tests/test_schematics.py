import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))
import hohta_taps  # noqa: E402


def test_committed_schematic_is_the_generator_output():
    assert (ROOT / "xschem" / "hohta_taps.sch").read_text() == hohta_taps.build()


def test_leaves_follow_the_code_order():
    taps = hohta_taps.leaf_taps(0)
    assert taps[0] == hohta_taps.BASE_85 and taps[31] == hohta_taps.BASE_85 + 31
    assert taps[32] == hohta_taps.BASE_125
    clear = hohta_taps.leaf_taps(hohta_taps.HYSTERESIS_UNITS)
    assert all(c - s == hohta_taps.HYSTERESIS_UNITS for s, c in zip(taps, clear))


def test_netlist_has_every_unit_and_gate():
    netlist = ROOT / "build" / "netlist" / "hohta_taps.spice"
    if not netlist.is_file():
        subprocess.run(["make", "-C", str(ROOT), "build/netlist/hohta_taps.spice"], check=True,
                       stdout=subprocess.DEVNULL)
    lines = netlist.read_text().splitlines()
    resistors = [line for line in lines if line.startswith("XR[")]
    gates = [line for line in lines if line.startswith(("XMS", "XMC"))]
    assert len(resistors) == hohta_taps.UNITS
    assert len(gates) == 2 * 126 * 2
    assert not any(" m=2" in line or "mult=2" in line for line in lines)


def netlist_devices():
    netlist = ROOT / "build" / "netlist" / "hohta_taps.spice"
    if not netlist.is_file():
        subprocess.run(["make", "-C", str(ROOT), "build/netlist/hohta_taps.spice"], check=True,
                       stdout=subprocess.DEVNULL)
    devices = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("XM"):
            words = line.split()
            devices[words[0]] = words[1:6]
    return devices


def test_test_tap_clears_the_diode_at_minus_40():
    # VBE of hohta_sense on hohta_bias at -40 C: 0.7984 V tt, 0.7979 V ss, 0.7988 V ff
    vbe_cold = 0.7988
    tap = 1.2 * hohta_taps.TEST_TAP / hohta_taps.UNITS
    assert tap - vbe_cold >= 0.05
    assert hohta_taps.TEST_TAP > max(hohta_taps.leaf_taps(hohta_taps.HYSTERESIS_UNITS))


def test_test_gates_swap_the_set_tree_for_the_test_tap():
    devices = netlist_devices()
    drive = hohta_taps.TEST_DRIVE
    tap = f"T[{hohta_taps.TEST_TAP}]"
    # drain, gate, source, bulk, model
    assert devices["XMTN"][:4] == [tap, f"SEL[{drive}]", "VSET", "VSS"]
    assert devices["XMTP"][:4] == [tap, f"SELB[{drive}]", "VSET", "VREF"]
    assert devices["XMGN"][:4] == ["SETTREE", f"SELB[{drive}]", "VSET", "VSS"]
    assert devices["XMGP"][:4] == ["SETTREE", f"SEL[{drive}]", "VSET", "VREF"]
    assert devices[f"XMIN[{drive}]"][:2] == [f"SELB[{drive}]", "TEST"]
    assert devices[f"XMIP[{drive}]"][2:4] == ["VQ", "VQ"]
    assert devices[f"XMBN[{drive}]"][:2] == [f"SEL[{drive}]", f"SELB[{drive}]"]
    on_vset = sorted(name for name, nets in devices.items() if "VSET" in nets[:3])
    assert on_vset == ["XMGN", "XMGP", "XMTN", "XMTP"]
    last_level = [nets for name, nets in devices.items() if name.startswith(("XMSN5", "XMSP5"))]
    assert len(last_level) == 4 and all(nets[2] == "SETTREE" for nets in last_level)
