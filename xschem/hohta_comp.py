#!/usr/bin/env python3
"""Types out xschem/hohta_comp.sch, a label-style schematic of kit devices.

Each device line carries its size and the reason for it. Run
`python3 xschem/hohta_comp.py` after a change; the schematic is not edited by hand.
"""

from pathlib import Path

P = dict(
    timer_stack=6, cap_w=17, cap_l=17, pair_w=24.0, pair_l=2.0, pair_n=1, mir_w=8.0, mir_l=4.0, m5_w=4.0, m5_l=4.0, m6_n=1,
)

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {typed out by xschem/hohta_comp.py: change the script, not this file} -400 -560 0 0 0.2 0.2 {}"]
pin_no = [0]


def lab(x, y, net, right):
    pin_no[0] += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pin_no[0]} lab={net}}}")


def text(s, x, y):
    x *= 2
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(kind, name, x, y, d, g, s, b, w, l, note=None):
    x *= 2
    model = kind
    lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 "
                 f"{{name={name} W={w:g} L={l:g} nf=1 mult=1 model={model} spiceprefix=X}}")
    if kind.startswith("nfet"):
        dy, sy = -30, 30
    else:
        dy, sy = 30, -30
    lab(x + 20, y + dy, d, True)
    lab(x - 20, y, g, False)
    lab(x + 20, y + sy, s, True)
    lab(x + 20, y, b, True)
    if note:
        lines.append(f"T {{{note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")


def cap(name, x, y, top, bot, w, l, note=None):
    x *= 2
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    lab(x, y - 30, top, True)
    lab(x, y + 30, bot, True)
    if note:
        lines.append(f"T {{{note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")


def port(kind, x, y, net):
    pin_no[0] += 1
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{pin_no[0]} lab={net}}}")


def nmos(*a, **k):
    mos("nfet_01v8", *a, **k)


def pmos(*a, **k):
    mos("pfet_01v8", *a, **k)


def nlvt(*a, **k):
    mos("nfet_01v8_lvt", *a, **k)


def plvt(*a, **k):
    mos("pfet_01v8_lvt", *a, **k)


def inv(name, x, y, a, z, wn=0.42, wp=0.42, l=0.15, note=None):
    pmos("MP" + name, x, y, z, a, "VDD", "VDD", wp, l, note)
    nmos("MN" + name, x, y + 120, z, a, "VSS", "VSS", wn, l)


# ports, in subckt order
for i, (kind, net) in enumerate([
        ("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBP"), ("ipin", "VBE"),
        ("ipin", "VSET"), ("ipin", "VCLR"), ("ipin", "RDY"), ("ipin", "RANGE"),
        ("ipin", "TRIM[4:0]"), ("opin", "OUT")]):
    port(kind, -400, -1200 + 40 * i, net)

# first stage
text("first stage", 0, -1300)
for i in range(4):
    plvt(f"MT{i}", 200 * i, -1100, "cs", "VBP", "VDD", "VDD", 1, 4,
         "tail, 4 units 1 uA" if i == 0 else None)
w, l, n = P["pair_w"], P["pair_l"], P["pair_n"]
for i in range(n):
    plvt(f"M1{'AB'[i]}" if n > 1 else "M1", 200 * i, -850, "da", "VBE", "cs", "cs", w, l,
         f"{w * l:g} um2 for offset, W/L 12 for tail headroom" if i == 0 else None)
for i in range(n):
    plvt(f"M2{'AB'[i]}" if n > 1 else "M2", 200 * (n + i), -850, "db", "ref", "cs", "cs", w, l)
text("pair well tied to cs", 0, -760)
nlvt("M3", 0, -600, "da", "da", "VSS", "VSS", P["mir_w"], P["mir_l"], "32 um2, lvt keeps pair drain low at ff 140 C")
nlvt("M4", 400, -600, "db", "da", "VSS", "VSS", P["mir_w"], P["mir_l"])

# second stage and output buffer
text("second stage", 900, -1300)
for i in range(P["m6_n"]):
    plvt(f"M6{'AB'[i]}" if P["m6_n"] > 1 else "M6", 900 + 200 * i, -1100, "st2", "VBP", "VDD", "VDD", 1, 4,
         (f"{P['m6_n']} units" if P["m6_n"] > 1 else "1 unit") if i == 0 else None)
nlvt("M5", 900, -850, "st2", "db", "VSS", "VSS", P["m5_w"], P["m5_l"], "M3 current density at one unit")
pmos("MO1", 900, -650, "so1", "st2", "VDD", "VDD", 0.42, 0.15, "schmitt, st2 crosses slowly")
pmos("MO2", 900, -520, "outb", "st2", "so1", "VDD", 0.42, 0.15)
nmos("MO3", 900, -400, "outb", "st2", "so2", "VSS", 0.42, 0.15)
nmos("MO4", 900, -280, "so2", "st2", "VSS", "VSS", 0.42, 0.15)
pmos("MO5", 1100, -850, "VSS", "outb", "so1", "VDD", 0.42, 0.15)
nmos("MO6", 1100, -400, "VDD", "outb", "so2", "VSS", 0.42, 0.15)
inv("O2", 1300, -650, "outb", "OUT", wp=0.84, note="drives 10 fF and the nand")

# hysteresis gates
text("reference select", 1500, -1300)
nmos("MSN", 1500, -1100, "VSET", "clrb", "ref", "VSS", 0.42, 0.15, "minimum, equal gate area")
pmos("MSP", 1500, -950, "ref", "clr", "VSET", "VDD", 0.42, 0.15)
nmos("MCN", 1500, -750, "VCLR", "clr", "ref", "VSS", 0.42, 0.15)
pmos("MCP", 1500, -600, "ref", "clrb", "VCLR", "VDD", 0.42, 0.15)

# clear enable
text("clear enable", 2000, -1300)
pmos("MG1", 2000, -1100, "clrb", "OUT", "VDD", "VDD", 0.42, 0.15, "minimum logic")
pmos("MG2", 2200, -1100, "clrb", "RDY", "VDD", "VDD", 0.42, 0.15)
pmos("MG3", 2400, -1100, "clrb", "arm", "VDD", "VDD", 0.42, 0.15)
nmos("MG4", 2000, -900, "clrb", "OUT", "g1", "VSS", 0.42, 0.15)
nmos("MG5", 2000, -780, "g1", "RDY", "g2", "VSS", 0.42, 0.15)
nmos("MG6", 2000, -660, "g2", "arm", "VSS", "VSS", 0.42, 0.15)
inv("G7", 2400, -850, "clrb", "clr")

# re-arm timer
text("re-arm timer", 2900, -1300)
chain = ["VDD"] + [f"tm{i}" for i in range(1, P["timer_stack"])] + ["tc"]
for i in range(P["timer_stack"]):
    plvt(f"MR{i}", 2900, -1100 + 130 * i, chain[i + 1], "VBP", chain[i], "VDD", 1, 4,
         f"{P['timer_stack']} units in series, about 50 nA" if i == 0 else None)
cap("CT", 3300, -1100, "tc", "VSS", P["cap_w"], P["cap_l"], "about 0.6 pF, 11 us window")
pmos("MRF", 3300, -900, "tc", "tcb", "VDD", "VDD", 0.42, 2, "snaps tc high past the trip")
inv("R1", 3300, -750, "tc", "tcb", l=2, note="long L for the slow ramp")
inv("R2", 3500, -750, "tcb", "arm")

# edge detectors
inputs = [("RANGE", "r")] + [(f"TRIM[{b}]", f"t{b}") for b in (4, 3, 2, 1, 0)]
for k, (net, tag) in enumerate(inputs):
    x0 = 200 * 8 * k
    y0 = -200
    text(f"edge detect {net}", x0, y0)
    inv(f"I{tag}", x0, y0 + 200, net, f"inb_{tag}", note="minimum load on the pin" if k == 0 else None)
    plvt(f"MSA{tag}", x0 + 200, y0 + 200, f"sa_{tag}", "VBP", "VDD", "VDD", 1, 4,
         "unit starves the pull-up" if k == 0 else None)
    pmos(f"MPA{tag}", x0 + 200, y0 + 330, f"dl1_{tag}", net, f"sa_{tag}", "VDD", 0.42, 0.15)
    nmos(f"MNA{tag}", x0 + 200, y0 + 450, f"dl1_{tag}", net, "VSS", "VSS", 0.42, 0.15)
    plvt(f"MSB{tag}", x0 + 400, y0 + 200, f"sb_{tag}", "VBP", "VDD", "VDD", 1, 4)
    pmos(f"MPB{tag}", x0 + 400, y0 + 330, f"dl2_{tag}", f"dl1_{tag}", f"sb_{tag}", "VDD", 1, 2,
         "gate area sets the pulse" if k == 0 else None)
    nmos(f"MNB{tag}", x0 + 400, y0 + 450, f"dl2_{tag}", f"dl1_{tag}", "VSS", "VSS", 1, 2)
    pmos(f"MPC{tag}", x0 + 600, y0 + 330, f"dl3_{tag}", f"dl2_{tag}", "VDD", "VDD", 1, 2,
         "load on dl2 sets the other pulse" if k == 0 else None)
    nmos(f"MNC{tag}", x0 + 600, y0 + 450, f"dl3_{tag}", f"dl2_{tag}", "VSS", "VSS", 1, 2)
    nmos(f"MEA{tag}", x0 + 800, y0 + 250, "tc", net, f"pa_{tag}", "VSS", 1, 0.15,
         "rising edge, 1 um empties ct in the pulse" if k == 0 else None)
    nmos(f"MEB{tag}", x0 + 800, y0 + 370, f"pa_{tag}", f"dl3_{tag}", "VSS", "VSS", 1, 0.15)
    nmos(f"MEC{tag}", x0 + 1100, y0 + 250, "tc", f"inb_{tag}", f"pb_{tag}", "VSS", 1, 0.15,
         "falling edge" if k == 0 else None)
    nmos(f"MED{tag}", x0 + 1100, y0 + 370, f"pb_{tag}", f"dl2_{tag}", "VSS", "VSS", 1, 0.15)

Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")
