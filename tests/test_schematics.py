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
