#!/usr/bin/env python3
"""Types out xschem/hohta_bias.sch, a label-style schematic of kit devices.

Each device line carries its size and the reason for it. Run
`python3 xschem/hohta_bias.py` after a change; the schematic is not edited by hand.
"""

from pathlib import Path

OFF = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
}
KIND = {'nfet_01v8': 'nfet', 'nfet_01v8_lvt': 'nfet', 'pfet_01v8': 'pfet', 'pfet_01v8_lvt': 'pfet',
        'res_high_po_1p41': 'res', 'cap_mim_m3_1': 'cap'}
lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {typed out by xschem/hohta_bias.py: change the script, not this file} -400 -560 0 0 0.2 0.2 {}']
label = [0]

def lab(x, y, net):
    label[0] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{label[0]} lab={net}}}')

def mos(model, name, w, l, x, y, d, g, s, b, note=None):
    x, y = 2 * x, 2 * y
    lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 model={model} spiceprefix=X}}')
    for pin, net in zip('DGSB', (d, g, s, b)):
        dx, dy = OFF[KIND[model]][pin]
        lab(x + dx, y + dy, net)
    if note:
        lines.append(f'T {{{note}}} {x - 20} {y + 45} 0 0 0.2 0.2 {{}}')

def res(name, l, x, y, p, m, b, note=None):
    x, y = 2 * x, 2 * y
    lines.append(f'C {{sky130_fd_pr/res_high_po_1p41.sym}} {x} {y} 0 0 {{name={name} L={l} model=res_high_po_1p41 spiceprefix=X mult=1}}')
    for pin, net in zip(('P', 'M', 'B'), (p, m, b)):
        dx, dy = OFF['res'][pin]
        lab(x + dx, y + dy, net)
    if note:
        lines.append(f'T {{{note}}} {x - 20} {y + 45} 0 0 0.2 0.2 {{}}')

def cap(name, w, l, x, y, c0, c1, note=None):
    x, y = 2 * x, 2 * y
    lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}')
    for pin, net in zip(('c0', 'c1'), (c0, c1)):
        dx, dy = OFF['cap'][pin]
        lab(x + dx, y + dy, net)
    if note:
        lines.append(f'T {{{note}}} {x - 20} {y + 45} 0 0 0.2 0.2 {{}}')

def text(s, x, y, size=0.3):
    x, y = 2 * x, 2 * y
    lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

RL = 112
# ports
for i, (sym, net) in enumerate((('iopin', 'VDD'), ('iopin', 'VSS'), ('opin', 'VBP'), ('opin', 'RDY'))):
    label[0] += 1
    lines.append(f'C {{{sym}.sym}} -400 {-400 + 40 * i} 0 0 {{name=p{label[0]} lab={net}}}')

# core
text('beta multiplier, K = 4', 0, -560)
mos('pfet_01v8_lvt', 'MREF', 1, 4, 200, -400, 'VBP', 'VBP', 'VDD', 'VDD', 'reference diode, unit device of the vbp contract')
mos('pfet_01v8_lvt', 'MLOOP', 1, 4, 0, -400, 'VBN', 'VBP', 'VDD', 'VDD', 'unit copy feeding m1, loop break for the return ratio')
cap('CDEC', 20, 20, 400, -400, 'VBP', 'VDD', 'holds vsg of the users against drain kicks')
mos('nfet_01v8', 'M1', 5, 1, 0, -200, 'VBN', 'VBN', 'VSS', 'VSS', 'wide for weak inversion, gm set by ln 4 over r')
for i, n in enumerate('ABCD'):
    mos('nfet_01v8', f'M2{n}', 5, 1, 200 + 160 * i, -200, 'VBP', 'VBN', 'RS', 'VSS', 'four copies of m1, k = 4' if i == 0 else None)
nodes = ['RS'] + [f'RS{i}' for i in range(1, 8)] + ['VSS']
for i in range(8):
    res(f'R{i + 1}', RL, 200 + 100 * i, 0, nodes[i], nodes[i + 1], 'VSS',
        'about 185 kohm in all, 250 nA at tt 27 C' if i == 0 else None)

# start-up
text('start-up, off while the current is good', 0, 180)
mos('nfet_01v8', 'MSTART', 0.42, 1, 0, 300, 'VBP', 'KICK', 'VSS', 'VSS', 'pulls vbp low while the current is low')

# current detector
text('current detector, trips at half the current', 0, 460)
mos('pfet_01v8_lvt', 'MSENSE', 1, 4, 0, 600, 'SENSE', 'VBP', 'VDD', 'VDD', 'unit copy of the bias current')
mos('nfet_01v8', 'MREPLICA1', 5, 1, 0, 800, 'SENSE', 'VBN', 'RD', 'VSS', 'replica of m2 at half size, balances the copy at half current')
mos('nfet_01v8', 'MREPLICA2', 5, 1, 200, 800, 'SENSE', 'VBN', 'RD', 'VSS')
mos('nfet_01v8_lvt', 'MLEAK', 2, 0.15, 400, 800, 'SENSE', 'VSS', 'VSS', 'VSS', 'off-state leakage above that of msense, sense low with no current')
nodes = ['RD'] + [f'RD{i}' for i in range(1, 8)] + ['VSS']
for i in range(8):
    res(f'R{i + 9}', RL, 200 + 100 * i, 1000, nodes[i], nodes[i + 1], 'VSS', 'same chain as the core' if i == 0 else None)
mos('pfet_01v8', 'MINVP', 0.84, 0.35, 600, 600, 'KICK', 'SENSE', 'VDD', 'VDD', 'l = 0.35 for low leakage at 140 C')
mos('nfet_01v8', 'MINVN', 0.42, 0.15, 600, 760, 'KICK', 'SENSE', 'VSS', 'VSS', 'minimum, keeps sense lightly loaded')

# supply check: supok high once vdd clears the vsg of a long pfet_01v8 at half a
# unit, close to its zero-temperature-coefficient point; the kick stays on the
# current detector alone, since the check's sink grows with the kicked current
text('supply check, supok high above 1.29 to 1.54 V', 1900, -560)
mos('pfet_01v8', 'MSUPP', 0.42, 16, 1900, -400, 'SUPOK', 'VSS', 'VDD', 'VDD',
    'near zero tc, trips 1.29 to 1.54 V over every corner and its crossings, under 1.62 V')
mos('nfet_01v8', 'MSUPN', 5, 2, 1900, -200, 'SUPOK', 'VBN', 'VSS', 'VSS', 'half a unit, lowers the trip at ss and 140 C')

# fault = nand(sense, supok)
text('fault = nand(sense, supok)', 1900, 100)
mos('pfet_01v8', 'MFP1', 0.84, 0.35, 1900, 250, 'FAULT', 'SENSE', 'VDD', 'VDD', 'l = 0.35 for low leakage at 140 C')
mos('pfet_01v8', 'MFP2', 0.84, 0.35, 2200, 250, 'FAULT', 'SUPOK', 'VDD', 'VDD')
mos('nfet_01v8', 'MFN1', 0.42, 0.15, 1900, 420, 'FAULT', 'SENSE', 'NAND', 'VSS', 'minimum, logic')
mos('nfet_01v8', 'MFN2', 0.42, 0.15, 1900, 580, 'NAND', 'SUPOK', 'VSS', 'VSS')

# timer
text('ready timer, about 20 us from the end of a fault', 1200, -560)
mos('pfet_01v8_lvt', 'MCHARGE', 1, 4, 1200, -400, 'RAMP', 'VBP', 'VDD', 'VDD', 'unit current into the timing capacitor')
mos('nfet_01v8', 'MCLEAR', 0.42, 0.15, 1200, -200, 'RAMP', 'FAULT', 'VSS', 'VSS', 'empties the capacitor during a fault')
for i in range(4):
    cap(f'C{i + 1}', 23.4, 23.4, 1400 + 100 * i, -200, 'RAMP', 'VSS', '4.4 pF in all' if i == 0 else None)
mos('pfet_01v8_lvt', 'MTHRESH', 1, 4, 1200, 100, 'WAIT', 'RAMP', 'VDD', 'VDD', 'trips about one vsg below vdd, tracks the current over corners')
mos('nfet_01v8', 'MSINK', 1, 1, 1200, 300, 'WAIT', 'VBN', 'VSS', 'VSS', 'about 50 nA against mthresh')
mos('nfet_01v8', 'MHOLD', 0.42, 0.15, 1500, 100, 'WAIT', 'RDY', 'HOLD', 'VSS', 'latches wait low once rdy rises')
mos('nfet_01v8', 'MHOLDEN', 0.42, 0.15, 1500, 300, 'HOLD', 'RAMP', 'VSS', 'VSS', 'no latch while ramp is low, so rdy powers up low')

# output nor
text('rdy = nor(wait, fault)', 1200, 460)
mos('pfet_01v8', 'MNORP1', 0.84, 0.35, 1200, 600, 'PULLUP', 'WAIT', 'VDD', 'VDD', 'l = 0.35 for low leakage at 140 C')
mos('pfet_01v8', 'MNORP2', 0.84, 0.35, 1200, 760, 'RDY', 'FAULT', 'PULLUP', 'VDD')
mos('nfet_01v8', 'MNORN1', 0.42, 0.15, 1400, 900, 'RDY', 'WAIT', 'VSS', 'VSS', 'minimum, logic')
mos('nfet_01v8', 'MNORN2', 0.42, 0.15, 1600, 900, 'RDY', 'FAULT', 'VSS', 'VSS')

Path(__file__).with_suffix('.sch').write_text('\n'.join(lines) + '\n')
