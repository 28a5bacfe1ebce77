#!/usr/bin/env python3
"""One-bit-miss search of carm_core from real line drivers, and the capacitance balance of one cell."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, first_crossing, read_raw, sample  # noqa: E402
from scenarios import ScenarioError, load  # noqa: E402
from stimulus import preload  # noqa: E402

WORDS = 16
BITS = 8
# The words of the search bench: word 15 misses the key 0x5A in bit 7, the
# farthest word and bit from the drivers and the sense, and word 0 matches it.
KEY = 0x5A
MISS_WORD, MATCH_WORD = 15, 0
EDGE = 3.0e-9          # search-data edge, as the CLK fall
EVALUATE = 5.0e-9      # low phase at 100 MHz
SETTLE = 20e-12        # sample this long before the sense instant

DECK = """carm_core one-bit-miss search from the line drivers of the columns
.include {header}
.include {netlist}
.option num_threads=1 klu

* CONTROLS
* Each comes from a 1 kOhm source through a kit-sized inverter, as the phase
* drivers of carm_timing. The lines are grounded and the match lines precharged
* in P, the flag latches open late in P, and the key is released at the edge.
.subckt driver a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={{wp}} nf=1 ad={{wp*0.29}} as={{wp*0.29}} pd={{2*(wp+0.29)}} ps={{2*(wp+0.29)}} nrd={{0.29/wp}} nrs={{0.29/wp}} sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={{wn}} nf=1 ad={{wn*0.29}} as={{wn*0.29}} pd={{2*(wn+0.29)}} ps={{2*(wn+0.29)}} nrd={{0.29/wn}} nrs={{0.29/wn}} sa=0 sb=0 sd=0
.ends
vsupply vdd 0 {{vdd}}
{controls}

* COLUMNS
{columns}

* CORE
xcore {core_pins} carm_core
{loads}
{initial}

.control
set num_threads=1
save {saved}
tran 5p {stop}
set filetype=ascii
write core.raw
quit
.endc
.end
"""

# control, its inverter input source as (time, level) steps, inverter sizes
CONTROLS = [
    ('ground_on', [(0, 0), (0.2e-9, 1), (EDGE, 0)], 2.0, 4.0),
    ('pchml_b', [(0, 1), (0.8e-9, 0), (2.2e-9, 1)], 2.0, 4.0),
    ('flagen', [(0, 0), (2.4e-9, 1), (EDGE + EVALUATE, 0)], 2.0, 4.0),
    ('sen', [(0, 0), (EDGE, 1)], 1.0, 2.0),
    ('wl', [(0, 0)], 1.0, 2.0),
]

# The line end of a carm_prewr column: its predriver and driver on the line that
# the key raises, the driver pull-down on the other, both grounding devices, the
# idle precharge and equaliser, and the two preamplifier input gates of
# carm_sense on each line.
COLUMN = """xpredrive{bit} sen {pu}_b vdd 0 driver wn=0.7 wp=0.84
xinvert{bit} {pu}_b {pd}_on vdd 0 driver wn=0.84 wp=1.26
xpull_up{bit} {pu} {pu}_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpull_down{bit} {pd} {pd}_on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xidle_down{bit} {pu} 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xidle_up{bit} {pd} vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xground{bit} bl{bit} ground_on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0
xground_b{bit} blb{bit} ground_on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0
xprecharge{bit} bl{bit} vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xprecharge_b{bit} blb{bit} vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xequalise{bit} bl{bit} vdd blb{bit} vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xsense{bit}a 0 bl{bit} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsense{bit}b 0 bl{bit} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsense{bit}c 0 blb{bit} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsense{bit}d 0 blb{bit} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0"""


def steps(points, stop):
    """PWL text of the inverter input, the complement of the control's levels, with 50 ps edges."""
    text = []
    level = None
    for time, value in points:
        volts = '0' if value else '{vdd}'
        if level is not None:
            text.append(f'{time:.4g} {level}')
            time += 50e-12
        text.append(f'{time:.4g} {volts}')
        level = volts
    text.append(f'{stop:.4g} {level}')
    return 'pwl(' + ' '.join(text) + ')'


def deck(header, netlist, flat, stored):
    stop = EDGE + EVALUATE + 0.5e-9
    controls = []
    for name, points, wn, wp in CONTROLS:
        controls.append(f'v{name}_in s_{name} 0 {steps(points, stop)}')
        controls.append(f'r{name}_in s_{name} {name}_in 1k')
        controls.append(f'x{name}_drive {name}_in {name} vdd 0 driver wn={wn} wp={wp}')
    columns = []
    for bit in range(BITS):
        rising, held = (f'bl{bit}', f'blb{bit}') if (KEY >> bit) & 1 else (f'blb{bit}', f'bl{bit}')
        columns.append(COLUMN.format(bit=bit, pu=rising, pd=held))
    pins = ' '.join(f'bl{b} blb{b}' for b in range(BITS)) + ' ' + ' '.join(['wl'] * WORDS)
    pins += ' ' + ' '.join(f'match{w}' for w in range(WORDS)) + ' pchml_b flagen vdd 0'
    loads = '\n'.join(f'cmatch{w} match{w} 0 10f' for w in range(WORDS))
    initial = preload(stored, lambda word, bit, side: node(word, bit, side, flat))
    saved = ['v(vdd)', 'v(sen)', f'v(match{MISS_WORD})', f'v(match{MATCH_WORD})',
             f'v({line_node(MISS_WORD, flat)})', f'v({line_node(MATCH_WORD, flat)})']
    return DECK.format(header=header, netlist=netlist, controls='\n'.join(controls),
                       columns='\n'.join(columns), core_pins=pins, loads=loads,
                       initial='\n'.join(initial), saved=' '.join(saved), stop=f'{stop:.4g}')


def node(word, bit, name, flat):
    return f'xcore.xrow{word}_xcell{bit}_{name}' if flat else f'xcore.xrow{word}.xcell{bit}.{name}'


def line_node(word, flat):
    return f'xcore.xrow{word}_ml' if flat else f'xcore.xrow{word}.ml'


def subcircuit(text, name):
    """Lines of one .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    inside = None
    for line in lines:
        fields = line.split()
        if fields[:2] and fields[0].lower() == '.subckt' and fields[1].lower() == name:
            inside = []
        elif inside is not None and fields and fields[0].lower() == '.ends':
            return inside
        elif inside is not None:
            inside.append(line)
    raise MeasureError(f'no subcircuit {name} in the netlist')


def extracted(lines):
    """True for the flat extraction of carm_core, False for its schematic with row instances."""
    return not any(line.split()[:1] == ['xrow0'] for line in lines)


def capacitance(lines):
    """Total capacitance on each node, to ground and to its neighbours, in F."""
    total = {}
    scale = {'f': 1e-15, 'p': 1e-12, 'a': 1e-18, 'n': 1e-9, 'u': 1e-6}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith('c'):
            continue
        match = re.fullmatch(r'([-+]?[\d.]+(?:e[-+]?\d+)?)([fpanu]?)f?', fields[3].lower())
        if not match:
            raise MeasureError(f'unread capacitor: {line.strip()}')
        value = float(match.group(1)) * scale.get(match.group(2), 1.0)
        for net in fields[1:3]:
            total[net.lower()] = total.get(net.lower(), 0.0) + value
    return total


def balance(netlist_text):
    """Ratios q/qb and BL/BLB of one cell and line, and the lines' capacitance in fF."""
    total = capacitance(subcircuit(netlist_text, 'carm_core'))
    figures = {}
    pairs = {'q_qb_ratio': ('xrow0_xcell0_q', 'xrow0_xcell0_qb'), 'bl_blb_ratio': ('bl0', 'blb0')}
    for name, (first, second) in pairs.items():
        if not total.get(first) or not total.get(second):
            raise MeasureError(f'no extracted capacitance on {first} or {second}')
        figures[name] = total[first] / total[second]
    for name, net in (('bl_ff', 'bl0'), ('ml_ff', 'xrow15_ml'), ('wl_ff', 'wl15')):
        if net not in total:
            raise MeasureError(f'no extracted capacitance on {net}')
        figures[name] = total[net] * 1e15
    return figures


def search_figures(waves, flat):
    time = waves['time']
    supply = float(sample(time, waves['v(vdd)'], EDGE))
    half = supply / 2
    start = first_crossing(time, waves['v(sen)'], half, +1, EDGE - 0.2e-9)
    if start is None:
        raise MeasureError('SEN never rises')
    fall = first_crossing(time, waves[f'v(match{MISS_WORD})'], half, -1, start)
    if fall is None:
        raise MeasureError(f'MATCH{MISS_WORD} never falls')
    sense = EDGE + EVALUATE - SETTLE
    held = min(waves[f'v(match{MATCH_WORD})'][(time >= EDGE) & (time <= sense)])
    # The full match's line level at the end of precharge, after the precharge
    # device and then the flag latch have switched, and at the sense instant.
    line = waves[f'v({line_node(MATCH_WORD, flat)})']
    steps = {f'match_{name}_vdd': sample(time, line, when) / supply
             for name, when in (('precharged', 2.15e-9), ('released', 2.35e-9), ('flagged', EDGE - 0.05e-9))}
    return {**steps, 'time_ns': (fall - start) * 1e9,
            'miss_vdd': sample(time, waves[f'v({line_node(MISS_WORD, flat)})'], sense) / supply,
            'match_vdd': sample(time, waves[f'v({line_node(MATCH_WORD, flat)})'], sense) / supply,
            'errors': int(held < half)}


def main():
    try:
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    except KeyError as error:
        print(f'core.py: {error.args[0]} is not set', file=sys.stderr)
        return 1
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    try:
        text = Path(netlist).read_text()
        flat = extracted(subcircuit(text, 'carm_core'))
        stored, _, _ = load('search')
        if stored[MATCH_WORD] != KEY or bin(stored[MISS_WORD] ^ KEY).count('1') != 1:
            raise MeasureError('the search case no longer holds the match and the one-bit miss')
        (folder / 'core.sp').write_text(deck(header, netlist, flat, stored))
        done = subprocess.run(['ngspice', '-b', 'core.sp'], cwd=folder, capture_output=True, text=True)
        (folder / 'core.log').write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f'ngspice exited with {done.returncode}, see core.log')
        figures = search_figures(read_raw(folder / 'core.raw'), flat)
        figures.update(balance(text) if flat else {})
    except (OSError, MeasureError, ScenarioError) as error:
        print(f'core.py: {error}', file=sys.stderr)
        return 1
    if not flat:
        print('core.py: the core is simulated on its schematic, so no capacitance balance is printed',
              file=sys.stderr)
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
