#!/usr/bin/env python3
"""Types out xschem/hohta_taps.sch, the tap string, its two 64:1 trees and the test tap.

The schematic is regular: one resistor vector for the string and one
transistor vector for each tree level, so it is written by this script and
committed beside it. Run `python3 xschem/hohta_taps.py` after changing a
number below.
"""

import sys
from pathlib import Path

# string: identical res_high_po units from VSS (tap 0) to VREF (tap UNITS)
UNITS = 680
UNIT_LENGTH = 2.2

# tap index of code 0 in each range, so that code 16 is the tap nearest the whole
# circuit's simulated VBE at 85 C (0.5673 V) and at 125 C (0.4891 V), tt, 1.8 V
BASE_85 = 306
BASE_125 = 262

# clear tap above the set tap: 12.3 mV, about 6 C
HYSTERESIS_UNITS = 7

# self-test tap, 0.898 V: VBE at -40 C is 0.798 to 0.799 V at tt, ss and ff, so
# the margin is 99 mV against the 50 mV needed
TEST_TAP = 510

CODES = 32
LEVELS = 6
TEST_GATE_WIDTH = 1
TAP_CAP_SIDE = 23

# quiet rail VQ for the select inverters: VDD through a chain of long pfets onto
# gate oxide, and a start-up pfet whose gate VK lags VDD through a second chain;
# pfet_01v8 at L=20 fails the ss model's parameter check (Pclm), so chains of L=8 are used
RAIL_SERIES = 9
RAIL_CAPS = 2
KICK_SERIES = 6
KICK_LENGTH = 1
CHAIN_LENGTH = 8
MOS_CAP_SIDE = 20
INVERTER_LENGTH = 1

# select bits, least significant first: TRIM[0] .. TRIM[4], RANGE; TEST gets the
# next pair of drives, SEL[6] and SELB[6]
SELECT_INPUTS = ["TRIM[0]", "TRIM[1]", "TRIM[2]", "TRIM[3]", "TRIM[4]", "RANGE"]
DRIVEN_INPUTS = SELECT_INPUTS + ["TEST"]
TEST_DRIVE = len(SELECT_INPUTS)

NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}


def leaf_taps(offset):
    """Tap index of every leaf, leaf = RANGE * 32 + code."""
    return [BASE_85 + offset + code for code in range(CODES)] + \
           [BASE_125 + offset + code for code in range(CODES)]


def check_plan():
    taps = leaf_taps(0) + leaf_taps(HYSTERESIS_UNITS)
    if min(taps) < 1 or max(taps) > UNITS - 1:
        raise ValueError("a leaf falls outside the string")
    if BASE_125 >= BASE_85:
        raise ValueError("the 125 C taps must lie below the 85 C taps")
    if not max(taps) < TEST_TAP < UNITS:
        raise ValueError("the test tap must lie above every set and clear tap")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}",
                      "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, x, y, attributes, pins, nets):
        self.lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net)

    def port(self, kind, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")


def bus(names):
    return ",".join(names)


def mos(kind, name, count, width, length):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    return (f"name={name}[{count - 1}:0] W={width} L={length} nf=1 mult=1 "
            f"model={model} spiceprefix=X")


def switch(kind, name, width):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    return f"name={name} W={width} L=0.15 nf=1 mult=1 model={model} spiceprefix=X"


def chain(end, prefix, count, sources=False):
    """Nets of a series vector from VDD down to end, highest element first."""
    links = [f"{prefix}[{index}]" for index in range(count - 1)]
    lower = [end] + list(reversed(links))
    upper = list(reversed(links)) + ["VDD"]
    return bus(upper if sources else lower)


def tree(sheet, prefix, output, taps, x0, y0):
    """One 64:1 tree of transmission gates, leaves first."""
    inputs = [f"T[{tap}]" for tap in taps]
    for level in range(LEVELS):
        count = len(inputs)
        outputs = ([output] if count == 2 else
                   [f"{prefix}{level + 1}[{index}]" for index in range(count // 2)])
        # vector instances list their highest element first
        order = list(reversed(range(count)))
        drains = [inputs[index] for index in order]
        sources = [outputs[index // 2] for index in order]
        gate_n = [f"SEL[{level}]" if index % 2 else f"SELB[{level}]" for index in order]
        gate_p = [f"SELB[{level}]" if index % 2 else f"SEL[{level}]" for index in order]

        x = x0 + 300 * level
        sheet.device("nfet_01v8", x, y0, mos("n", f"M{prefix}N{level}", count, 0.42, 0.15),
                     NMOS_PINS, {"D": bus(drains), "G": bus(gate_n), "S": bus(sources), "B": "VSS"})
        sheet.device("pfet_01v8", x, y0 + 200, mos("p", f"M{prefix}P{level}", count, 0.42, 0.15),
                     PMOS_PINS, {"D": bus(drains), "G": bus(gate_p), "S": bus(sources), "B": "VREF"})
        inputs = outputs


def build():
    check_plan()
    sheet = Sheet()
    sheet.text("typed out by xschem/hohta_taps.py: change the script, not this file", -400, -480)

    sheet.port("iopin", -400, -400, "VDD")
    sheet.port("iopin", -400, -360, "VSS")
    sheet.port("iopin", -400, -320, "VREF")
    sheet.port("ipin", -400, -280, "TRIM[4:0]")
    sheet.port("ipin", -400, -240, "RANGE")
    sheet.port("ipin", -400, -200, "TEST")
    sheet.port("opin", -400, -160, "VSET")
    sheet.port("opin", -400, -120, "VCLR")

    # tap string
    top = UNITS - 1
    sheet.device("res_high_po_1p41", -200, 0,
                 f"name=R[{top}:0] L={UNIT_LENGTH} model=res_high_po_1p41 spiceprefix=X mult=1",
                 RES_PINS, {"P": f"VREF,T[{top}:1]", "M": f"T[{top}:1],VSS", "B": "VSS"})
    sheet.text(f"{UNITS} identical units, about 2.2 uA from VREF", -180, -60)
    sheet.text(f"one unit is 1/{UNITS} of VREF, {1200 / UNITS:.2f} mV, "
               "0.85 to 0.95 C of diode voltage", -180, -40)

    # quiet rail
    sheet.device("pfet_01v8", -200, -300,
                 mos("p", "MRAIL", RAIL_SERIES, 0.42, CHAIN_LENGTH), PMOS_PINS,
                 {"D": chain("VQ", "RL", RAIL_SERIES), "G": "VSS",
                  "S": chain("VQ", "RL", RAIL_SERIES, sources=True), "B": "VDD"})
    sheet.text(f"{RAIL_SERIES} x L={CHAIN_LENGTH} in series, 1.6 to 3.8 MOhm over the corners:", -180, -400)
    sheet.text("and 6.8 pF: a time constant of 11 to 26 us, so a supply step barely moves the tree gates", -180, -380)
    side = MOS_CAP_SIDE
    sheet.device("nfet_01v8", -200, -160,
                 mos("n", "MQCAP", RAIL_CAPS, side, side), NMOS_PINS,
                 {"D": "VSS", "G": "VQ", "S": "VSS", "B": "VSS"})
    sheet.text(f"{RAIL_CAPS} x {side} x {side} um of gate oxide, 6.8 pF on VQ", -180, -120)

    # start-up kick
    sheet.device("pfet_01v8", -600, -300,
                 f"name=MKICK W=0.42 L={KICK_LENGTH} nf=1 mult=1 model=pfet_01v8 spiceprefix=X",
                 PMOS_PINS, {"D": "VQ", "G": "VK", "S": "VDD", "B": "VDD"})
    sheet.text(f"L={KICK_LENGTH}: charges VQ with the supply ramp while VK lags,", -580, -400)
    sheet.text("then sits at zero gate drive; L=4 is too weak at ss, -40 C", -580, -380)
    sheet.device("pfet_01v8", -800, -300,
                 mos("p", "MKD", KICK_SERIES, 0.42, CHAIN_LENGTH), PMOS_PINS,
                 {"D": chain("VK", "KL", KICK_SERIES), "G": "VSS",
                  "S": chain("VK", "KL", KICK_SERIES, sources=True), "B": "VDD"})
    sheet.device("nfet_01v8", -800, -160,
                 mos("n", "MKC", 1, side, side), NMOS_PINS,
                 {"D": "VSS", "G": "VK", "S": "VSS", "B": "VSS"})
    sheet.text(f"{KICK_SERIES} x L={CHAIN_LENGTH} onto 3.4 pF: VK trails VDD with 4 to 9 us,", -780, -120)
    sheet.text("long enough to hold MKICK on through a 10 us ramp", -780, -100)

    # select and test drives
    drives = list(reversed(DRIVEN_INPUTS))
    count = len(drives)
    length = INVERTER_LENGTH
    sheet.device("nfet_01v8", 0, -300, mos("n", "MIN", count, 0.42, length), NMOS_PINS,
                 {"D": f"SELB[{count - 1}:0]", "G": bus(drives), "S": "VSS", "B": "VSS"})
    sheet.device("pfet_01v8", 0, -200, mos("p", "MIP", count, 0.84, length), PMOS_PINS,
                 {"D": f"SELB[{count - 1}:0]", "G": bus(drives), "S": "VQ", "B": "VQ"})
    sheet.device("nfet_01v8", 200, -300, mos("n", "MBN", count, 0.42, length), NMOS_PINS,
                 {"D": f"SEL[{count - 1}:0]", "G": f"SELB[{count - 1}:0]", "S": "VSS", "B": "VSS"})
    sheet.device("pfet_01v8", 200, -200, mos("p", "MBP", count, 0.84, length), PMOS_PINS,
                 {"D": f"SEL[{count - 1}:0]", "G": f"SELB[{count - 1}:0]", "S": "VQ", "B": "VQ"})
    sheet.text("two inverters a bit make both gate drives, powered from VQ", 20, -360)
    sheet.text(f"L={length} keeps their leakage at 140 C to a few nA, about 1 mV of drop on VQ", 20, -340)

    # trees
    tree(sheet, "S", "SETTREE", leaf_taps(0), 400, 0)
    tree(sheet, "C", "VCLR", leaf_taps(HYSTERESIS_UNITS), 400, 600)
    sheet.text("minimum gates: no dc current flows, so on-resistance moves no tap", 420, -60)
    sheet.text("pfet wells on VREF, which is quiet and above every tap", 420, 160)

    # self-test selection
    test_on = {"n": f"SEL[{TEST_DRIVE}]", "p": f"SELB[{TEST_DRIVE}]"}
    test_off = {"n": f"SELB[{TEST_DRIVE}]", "p": f"SEL[{TEST_DRIVE}]"}
    sheet.device("nfet_01v8", 2200, -300, switch("n", "MTN", TEST_GATE_WIDTH), NMOS_PINS,
                 {"D": f"T[{TEST_TAP}]", "G": test_on["n"], "S": "VSET", "B": "VSS"})
    sheet.device("pfet_01v8", 2200, -200, switch("p", "MTP", TEST_GATE_WIDTH), PMOS_PINS,
                 {"D": f"T[{TEST_TAP}]", "G": test_on["p"], "S": "VSET", "B": "VREF"})
    sheet.text(f"W={TEST_GATE_WIDTH}: both halves are near threshold at 0.8 to 0.9 V at ss, -40 C and 1.62 V;", 2220, -400)
    sheet.text("VSET reaches 0.85 V in 1.1 us, against 3.4 us at minimum width", 2220, -380)
    sheet.text(f"test tap T[{TEST_TAP}], {TEST_TAP}/{UNITS} of VREF, replaces the set tree on VSET while TEST is high", 2220, -420)
    sheet.device("nfet_01v8", 2200, 0, switch("n", "MGN", 0.42), NMOS_PINS,
                 {"D": "SETTREE", "G": test_off["n"], "S": "VSET", "B": "VSS"})
    sheet.device("pfet_01v8", 2200, 200, switch("p", "MGP", 0.42), PMOS_PINS,
                 {"D": "SETTREE", "G": test_off["p"], "S": "VSET", "B": "VREF"})
    sheet.text("minimum, as a tree gate: it passes the same taps and carries no dc current", 2220, -60)

    # tap capacitors
    side = TAP_CAP_SIDE
    sheet.device("cap_mim_m3_1", 2600, 0,
                 f"name=CSET W={side} L={side} MF=1 model=cap_mim_m3_1 spiceprefix=X",
                 CAP_PINS, {"c0": "VSET", "c1": "VSS"})
    sheet.device("cap_mim_m3_1", 2600, 600,
                 f"name=CCLR W={side} L={side} MF=1 model=cap_mim_m3_1 spiceprefix=X",
                 CAP_PINS, {"c0": "VCLR", "c1": "VSS"})
    sheet.text("1.07 pF holds the tap while gates switch", 2620, -40)
    sheet.text("1.07 pF holds the tap while gates switch", 2620, 560)

    return "\n".join(sheet.lines) + "\n"


def main():
    target = Path(__file__).with_suffix(".sch")
    target.write_text(build())
    return 0


if __name__ == "__main__":
    sys.exit(main())
