#!/usr/bin/env python3
"""Model bench: block runs, the real-number model in Icarus, and a short transistor search of the macro."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
sys.path.insert(0, str(ROOT / 'model'))
from check import Run, search_figures  # noqa: E402
from core import capacitance, extracted, subcircuit  # noqa: E402
from extract import block_parameters, run  # noqa: E402
from parameters import NAMES, ParameterError, write  # noqa: E402
from measure import MeasureError, read_raw  # noqa: E402
from scenarios import ScenarioError, cell_node, expected, load  # noqa: E402
from stimulus import pin_levels, preload, saved, sources  # noqa: E402

CASE = 'model'
TRAFFIC_COMMANDS = 5000
TRAFFIC_SEED = 1

# Nets of the extracted core whose wire the block runs add: a bit line, the
# farthest match line and a word line.
WIRES = {'bl_ff': 'bl7', 'ml_ff': 'xrow15_ml', 'wl_ff': 'wl0'}

MACRO_DECK = """carm_macro short search of the model bench
.include {header}
.include {netlist}
.include {root}/spice/carm_column.sp
.include {root}/spice/carm_macro.sp
.include {root}/spice/carm_macro_loads.sp
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

vsupply vddm 0 {{vdd}}
vclock s_clk 0 pulse({{vdd}} 0 {{t0+tclk/2}} 50p 50p {{tclk/2-50p}} {{tclk}})
rclock s_clk clk 500

xmacro clk op_rd op_wr op_sr op_cp a0 a1 a2 a3
+ xsel0 xsel1 xsel2 xsel3 xsel4 xsel5 xsel6 xsel7 xsel8 xsel9 xsel10 xsel11 xsel12 xsel13 xsel14 xsel15
+ d0 d1 d2 d3 d4 d5 d6 d7 m0 m1 m2 m3 m4 m5 m6 m7 q0 q1 q2 q3 q4 q5 q6 q7
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vddm 0 carm_macro
{loads}
{stimulus}
{initial}
{saves}

.control
set num_threads=1
tran 25p {stop}
set filetype=ascii
write {name}.raw
quit
.endc
.end
"""


def wire_loads(text):
    """Wire capacitance of the extracted core on the nets that the block runs lump, in fF."""
    lines = subcircuit(text, 'carm_core')
    if extracted(lines):
        total = capacitance(lines)
        missing = [net for net in WIRES.values() if net not in total]
        if missing:
            raise MeasureError(f'no extracted capacitance on {", ".join(missing)}')
        return {name: total[net] * 1e15 for name, net in WIRES.items()}, True
    return {name: 0.0 for name in WIRES}, False


def macro_deck(header, netlist, words, cycles, name):
    loads = [f'c{pin}{k} {pin}{k} 0 10f' for pin, count in (('q', 8), ('match', 16)) for k in range(count)]
    stop = 1e-9 + len(cycles) * 10e-9 + 0.5e-9
    return MACRO_DECK.format(header=header, netlist=netlist, root=ROOT, loads='\n'.join(loads),
                             stimulus='\n'.join(sources(cycles)), initial='\n'.join(preload(words, cell_node)),
                             saves='\n'.join(saved('search')), stop=f'{stop:.4g}', name=name)


def transistor_time(folder, header, netlist, words, cycles):
    run(macro_deck(header, netlist, words, cycles, 'macro'), 'macro', folder)
    macro = Run(read_raw(folder / 'macro.raw'), cycles)
    figures = search_figures(macro, cycles, expected(words, cycles), {})
    if figures['errors'] or 'time_ns' not in figures:
        raise MeasureError(f'the transistor search went wrong: {figures}')
    return figures['time_ns']


# MODEL IN ICARUS
def vectors(words, cycles):
    lines = [' '.join(f'{w:02x}' for w in words)]
    for operation in cycles:
        levels = {'op_rd': 0, 'op_wr': 0, 'op_sr': 0, 'op_cp': 0}
        levels.update(pin_levels(operation))
        ops = levels['op_rd'] << 3 | levels['op_wr'] << 2 | levels['op_sr'] << 1 | levels['op_cp']
        field = {name: sum(levels.get(f'{name}{i}', 0) << i for i in range(width))
                 for name, width in (('a', 4), ('xsel', 16), ('d', 8), ('m', 8))}
        lines.append(f'{ops:x} {field["a"]:x} {field["xsel"]:04x} {field["d"]:02x} {field["m"]:02x}')
    return '\n'.join(lines) + '\n'


def model_time(folder, words, cycles):
    (folder / 'vectors.txt').write_text(vectors(words, cycles))
    build = subprocess.run(['iverilog', '-g2012', '-Wall', '-Wno-timescale', '-I', str(folder),
                            '-o', str(folder / 'search_tb.vvp'),
                            str(ROOT / 'model/carm_macro_model.sv'), str(ROOT / 'model/search_tb.sv')],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f'iverilog failed: {build.stderr.strip()}')
    done = subprocess.run(['vvp', '-n', str(folder / 'search_tb.vvp'), f'+vectors={folder / "vectors.txt"}'],
                          capture_output=True, text=True)
    (folder / 'search_tb.log').write_text(done.stdout + done.stderr)
    return slowest_miss(done.stdout, words, cycles)


def slowest_miss(text, words, cycles):
    """Latest MATCH fall of a single-bit miss over the search cycles, from the model's printout, in ns."""
    if not any(line.startswith('done ') for line in text.splitlines()):
        raise MeasureError('the model run ended without its last cycle')
    falls = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ['error']:
            raise MeasureError(f'model run: {line}')
        if fields[:1] == ['fall']:
            try:
                falls[int(fields[1]), int(fields[2])] = float(fields[3])
            except (IndexError, ValueError):
                raise MeasureError(f'unread model line: {line}') from None
    times = []
    for k, answer in enumerate(expected(words, cycles)):
        if answer['kind'] != 'search':
            continue
        for word in range(len(words)):
            if answer['misses'][word] == 1:
                if (k, word) not in falls:
                    raise MeasureError(f'the model never lowers MATCH{word} in cycle {k}')
                times.append(falls[k, word])
            elif answer['match'][word] and (k, word) in falls:
                raise MeasureError(f'the model lowers MATCH{word} of a full match in cycle {k}')
    if not times:
        raise MeasureError('no single-bit miss in the case')
    return max(times)


# TRAFFIC ON THE MODEL
def traffic(folder):
    """Random match and compact traffic on the controller around the model at this corner's parameters."""
    done = subprocess.run([sys.executable, str(ROOT / 'tb/traffic_run.py'), '--commands', str(TRAFFIC_COMMANDS),
                           '--seed', str(TRAFFIC_SEED), '--parameters', str(folder / 'model_parameters.json'),
                           '--build', str(folder / 'traffic')], cwd=ROOT, capture_output=True, text=True)
    (folder / 'traffic.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f'the traffic run exited with {done.returncode}, see traffic.log')
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(' = ')
        if name in ('traffic_commands', 'traffic_errors'):
            figures[name] = int(value)
    if len(figures) != 2:
        raise MeasureError('the traffic run printed no command or error count, see traffic.log')
    return figures


def main():
    try:
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
        supply = float(os.environ['SIGNOFF_VDD'])
    except (KeyError, ValueError) as error:
        print(f'model.py: {error} in the environment', file=sys.stderr)
        return 1
    folder = Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()
    try:
        words, cycles, _ = load(CASE)
        wires, extracted = wire_loads(Path(netlist).read_text())
        values = block_parameters(header, netlist, wires, supply, folder)
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise MeasureError(f'no block-run value for {", ".join(missing)}')
        write({name: values[name] for name in NAMES}, folder)
        modelled = model_time(folder, words, cycles)
        commands = traffic(folder)
        measured = transistor_time(folder, header, netlist, words, cycles)
    except (OSError, MeasureError, ParameterError, ScenarioError) as error:
        print(f'model.py: {error}', file=sys.stderr)
        return 1
    if not extracted:
        print('model.py: the core is simulated on its schematic, so the block runs carry no core wire',
              file=sys.stderr)

    figures = {'time_ns': modelled, 'transistor_time_ns': measured,
               'search_error_pct': abs(modelled - measured) / measured * 100, **commands}
    scale = {'c_': ('ff', 1e15), 'i_': ('ua', 1e6), 't_': ('ns', 1e9), 'v_': ('v', 1.0)}
    for name, value in sorted(values.items()):
        unit, factor = scale.get(name[:2], ('', 1.0))
        if unit:
            figures[f'{name}_{unit}'] = value * factor
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
