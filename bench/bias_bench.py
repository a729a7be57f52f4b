#!/usr/bin/env python3
"""Signoff command bench for hohta_bias: start-up time and loop return ratio at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CELL = 'hohta_bias'
LOOP_CELL = 'hohta_bias_loop'
LOOP_NET = 'VBP'
# nets that only the loop's own devices on VBP reach: the mirror and its self-cascode, and the cascode bias leg
LOOP_NETS = ('PLD', 'VBN', 'VNC')
ENV_NAMES = ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_TEMP')
RAMP_US = 10
UNIT_LOAD = 'sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58'
LOAD_COUNT = 30
MIN_OP_CURRENT_NA = 50


class BenchError(Exception):
    pass


def read_env(env):
    missing = [name for name in ENV_NAMES if not env.get(name)]
    if missing:
        raise BenchError('missing environment variable ' + ', '.join(missing))

    header = Path(env['SIGNOFF_HEADER']).resolve()
    netlist = Path(env['SIGNOFF_NETLIST']).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f'input file not found: {path}')

    try:
        vdd = float(env['SIGNOFF_VDD'])
        temp = float(env['SIGNOFF_TEMP'])
    except ValueError as error:
        raise BenchError(f'SIGNOFF_VDD and SIGNOFF_TEMP must be numbers ({error})') from None

    run_dir = Path(env['SIGNOFF_DIR']).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return {'header': header, 'netlist': netlist, 'dir': run_dir, 'vdd': vdd, 'temp': temp}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(words):
    """A subcircuit call of a kit transistor: X D G S B model ..."""
    return (len(words) >= 6 and words[0][:1].lower() == 'x'
            and re.fullmatch(r'sky130_fd_pr__[pn]fet\w*', words[5], re.I) is not None)


def extract_subckt(text, name):
    body = None
    for line in logical_lines(text):
        words = line.split()
        if body is None:
            if len(words) >= 2 and words[0].lower() == '.subckt' and words[1].lower() == name.lower():
                body = [line]
        else:
            body.append(line)
            if words and words[0].lower() == '.ends':
                return body
    raise BenchError(f'subcircuit {name} not found in the netlist' if body is None
                     else f'subcircuit {name} has no .ends')


def break_loop(text, cell=CELL, net=LOOP_NET, inner=LOOP_NETS, new_name=LOOP_CELL):
    """Copy cell as new_name with the gate of every MOS on net whose drain or source is one
    of the inner nets driven from port loop_in.

    Devices are found by their nets, because an extracted netlist renames them and may
    give drain and source in either order. The other gates on net (the current detector,
    the timer) stay on it. A large inductor back to net keeps the operating point, a large
    capacitor carries the test signal, and port loop_return shows net itself.
    """
    body = extract_subckt(text, cell)
    header = body[0].split()[2:]
    ports = [word for word in header if '=' not in word]
    params = [word for word in header if '=' in word]
    copy = [' '.join(['.subckt', new_name] + ports + ['loop_in', 'loop_return'] + params)]
    found = None
    for line in body[1:]:
        words = line.split()
        if (is_mos(words) and words[2].lower() == net.lower()
                and {words[1].lower(), words[3].lower()} & {name.lower() for name in inner}):
            found = words[2]
            words[2] = 'loop_gate'
            line = ' '.join(words)
        copy.append(line)
    if found is None:
        raise BenchError(f'no gate on {net} beside {", ".join(inner)} in subcircuit {cell}')

    copy[-1:-1] = [
        f'lloop_break {found} loop_gate 1e9',
        'cloop_break loop_gate loop_in 1e3',
        f'vloop_return loop_return {found} 0',
    ]
    return '\n'.join(copy) + '\n'


def load_lines():
    lines = [f'xload1 mon vbp vdd vdd {UNIT_LOAD}', 'vmon mon vss 0']
    lines += [f'xload{index} vss vbp vdd vdd {UNIT_LOAD}' for index in range(2, LOAD_COUNT + 1)]
    return '\n'.join(lines)


def startup_deck(setup):
    vdd = setup['vdd']
    return f'''* {CELL} start-up, {vdd} V, {setup['temp']} C
.include {setup['header']}
.include {setup['netlist']}

vdd vdd 0 pwl(0 0 {RAMP_US}u {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy {CELL}
crdy rdy vss 10f
{load_lines()}

.control
set num_threads=1
save i(vmon)
tran 10n 60u
meas tran i_final avg i(vmon) from=50u to=60u
let deviation = abs(i(vmon) / i_final - 1)
meas tran t_settle when deviation=0.05 cross=last from=0 to=59u
let start_us = (t_settle - {RAMP_US}u) / 1u
if start_us lt 0
  let start_us = 0
end
let i_final_na = i_final / 1n
echo "i_final_na = $&i_final_na"
echo "start_us = $&start_us"
.endc
.end
'''


def loop_deck(setup, loop_file):
    vdd = setup['vdd']
    return f'''* {CELL} loop return ratio, {vdd} V, {setup['temp']} C
.include {setup['header']}
.include {setup['netlist']}
.include {loop_file}

vdd vdd 0 {vdd}
vss vss 0 0
vloop loop_in vss dc 0 ac 1
xbias vdd vss vbp vbr rdy loop_in loop_return {LOOP_CELL}
{load_lines()}
.nodeset v(vbp)={vdd - 0.6}

.control
set num_threads=1
op
let i_op_na = i(vmon) / 1n
echo "i_op_na = $&i_op_na"
ac dec 20 1 1g
meas ac peak max vm(loop_return)
let loop_peak = peak
echo "loop_peak = $&loop_peak"
.endc
.end
'''


def run_ngspice(deck, run_dir):
    log = deck.with_suffix('.log')
    try:
        result = subprocess.run(['ngspice', '-b', str(deck)], cwd=run_dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError('ngspice not found') from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f'ngspice failed on {deck.name} with code {result.returncode}, see {log}')
    failure = measure.ngspice_failure(result.stdout + result.stderr)
    if failure:
        raise BenchError(f'ngspice failed on {deck.name}: {failure}')
    return result.stdout


def figure(output, name, source):
    match = re.search(rf'^{name} = (\S+)\s*$', output, re.M)
    if not match:
        raise BenchError(f'measurement {name} failed in {source}')
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f'measurement {name} gave {match.group(1)!r} in {source}') from None
    if not math.isfinite(value):
        raise BenchError(f'measurement {name} is not finite in {source}')
    return value


def write_spiceinit(run_dir, env):
    # the decks run in their own folder, so the kit library is found through sourcepath
    kit = Path(env.get('PDK_ROOT', '/opt/pdk')) / 'sky130A' / 'libs.tech' / 'combined'
    (run_dir / '.spiceinit').write_text(f"setcs sourcepath = ( $sourcepath {kit} )\nset num_threads=1\n")


def main(env=None):
    env = os.environ if env is None else env
    try:
        setup = read_env(env)
        run_dir = setup['dir']
        write_spiceinit(run_dir, env)

        loop_file = run_dir / f'{LOOP_CELL}.spice'
        loop_file.write_text(break_loop(setup['netlist'].read_text()))

        startup = run_dir / 'bias_startup.spice'
        startup.write_text(startup_deck(setup))
        loop = run_dir / 'bias_loop.spice'
        loop.write_text(loop_deck(setup, loop_file))

        output = run_ngspice(startup, run_dir)
        current = figure(output, 'i_final_na', startup.name)
        if current < MIN_OP_CURRENT_NA:
            raise BenchError(f'bias current did not start ({current:.3g} nA in a unit load)')
        start_us = figure(output, 'start_us', startup.name)

        output = run_ngspice(loop, run_dir)
        current = figure(output, 'i_op_na', loop.name)
        if current < MIN_OP_CURRENT_NA:
            raise BenchError(f'operating point is not the wanted one ({current:.3g} nA in a unit load)')
        loop_peak = figure(output, 'loop_peak', loop.name)
    except BenchError as error:
        print(f'bias_bench: {error}', file=sys.stderr)
        return 1

    print(f'start_us = {start_us:.4g}')
    print(f'loop_peak = {loop_peak:.4g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
