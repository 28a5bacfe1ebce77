#!/usr/bin/env python3
"""Model bench: block runs, the real-number model in Icarus, and a short transistor search and read of the macro."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
sys.path.insert(0, str(ROOT / 'model'))
from check import Run, search_figures  # noqa: E402
from core import capacitance, extracted, subcircuit  # noqa: E402
from extract import BITS, block_parameters, run  # noqa: E402
from parameters import NAMES, ParameterError, write  # noqa: E402
from measure import MeasureError, first_crossing, read_raw  # noqa: E402
from scenarios import ScenarioError, cell_node, expected, load  # noqa: E402
from stimulus import clock, pin_levels, preload, saved, sources  # noqa: E402

CASE = 'model'
TRAFFIC_COMMANDS = 5000
TRAFFIC_SEED = 1
MISSES = (1, 2, 4)     # unmasked mismatches whose MATCH fall is compared
SPLIT = 0.1            # bit-line split of the read comparison, the model's v_sense, V

# Nets of the extracted core whose wire the block runs add: a bit line, the
# farthest match line, a word line, and the match-line controls.
WIRES = {'bl_ff': 'bl7', 'ml_ff': 'xrow15_ml', 'wl_ff': 'wl0', 'pchml_b_ff': 'pchml_b', 'flagen_ff': 'flagen'}

# Nets of the path run that the extracted match line couples to
COUPLED = [f'{line}{bit}' for bit in range(BITS) for line in ('bl', 'blb')] + ['pchml_b', 'flagen']

MACRO_DECK = """carm_macro short search and read of the model bench
.include {header}
.include {netlist}
.include {root}/spice/carm_column.sp
.include {root}/spice/carm_macro.sp
.include {root}/spice/carm_macro_loads.sp
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

vsupply vddm 0 {{vdd}}

xmacro clk rst_b op_rd op_wr op_sr op_cp a0 a1 a2 a3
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
    """Wire capacitance of the extracted core on the nets that the block runs lump, in fF.

    The match line's coupling to the search lines and to its two controls is
    given as well, in ml_coupling_ff, and is part of its total.
    """
    lines = subcircuit(text, 'carm_core')
    if extracted(lines):
        total = capacitance(lines)
        missing = [net for net in WIRES.values() if net not in total]
        if missing:
            raise MeasureError(f'no extracted capacitance on {", ".join(missing)}')
        wires = {name: total[net] * 1e15 for name, net in WIRES.items()}
        wires['ml_coupling_ff'] = coupling(lines, WIRES['ml_ff'], COUPLED)
        return wires, True
    return {**{name: 0.0 for name in WIRES}, 'ml_coupling_ff': {}}, False


def coupling(lines, net, others):
    """Capacitance between net and each of others that has any, in fF."""
    found = {}
    for other in others:
        pair = {net, other}
        between = [line for line in lines if len(line.split()) >= 4 and line.split()[0].lower().startswith('c')
                   and {node.lower() for node in line.split()[1:3]} == pair]
        if between:
            found[other] = capacitance(between)[other] * 1e15
    return found


def macro_deck(header, netlist, words, cycles, name):
    loads = [f'c{pin}{k} {pin}{k} 0 10f' for pin, count in (('q', 8), ('match', 16)) for k in range(count)]
    lines = [f'v(xmacro.{line}{bit})' for bit in range(BITS) for line in ('bl', 'blb')]
    saves = saved('search') + ['.save ' + ' '.join(lines[k:k + 6]) for k in range(0, len(lines), 6)]
    stop = 1e-9 + len(cycles) * 10e-9 + 0.5e-9
    return MACRO_DECK.format(header=header, netlist=netlist, root=ROOT, loads='\n'.join(loads),
                             stimulus='\n'.join(clock(cycles) + sources(cycles)), initial='\n'.join(preload(words, cell_node)),
                             saves='\n'.join(saves), stop=f'{stop:.4g}', name=name)


def transistor_times(folder, header, netlist, words, cycles):
    """MATCH falls and read splits of the macro on transistors, in ns after CLK falls."""
    run(macro_deck(header, netlist, words, cycles, 'macro'), 'macro', folder)
    macro = Run(read_raw(folder / 'macro.raw'), cycles)
    answers = expected(words, cycles)
    figures = search_figures(macro, cycles, answers, {})
    if figures['errors']:
        raise MeasureError(f'the transistor run went wrong: {figures}')
    falls, splits = {}, {}
    for k, answer in enumerate(answers):
        start, stop = macro.falls[k], macro.rises[k + 1]
        if answer['kind'] == 'search':
            for word, misses in enumerate(answer['misses']):
                if misses:
                    fall = first_crossing(macro.time, macro.vector(f'v(match{word})'), macro.half, -1, start, stop)
                    if fall is not None:
                        falls[k, word] = (fall - start) * 1e9
        if answer['kind'] == 'read':
            bits = [split_time(macro.time, macro.vector(f'v(xmacro.bl{bit})'), macro.vector(f'v(xmacro.blb{bit})'),
                               (answer['q'] >> bit) & 1, start, stop) for bit in range(BITS)]
            splits[k] = (max(bits) - start) * 1e9
    return latest_falls(falls, answers, 'transistors'), latest_split(splits, answers, 'transistors')


def split_time(time, bl, blb, one, start, stop, level=SPLIT):
    """First time after start that the stored bit's line has fallen level below the other."""
    split = bl - blb if one else blb - bl
    found = first_crossing(time, split, level, +1, start, stop)
    if found is None:
        raise MeasureError(f'the bit lines of a stored {int(one)} never split by {level:.3g} V')
    return found


def latest_falls(falls, answers, source):
    """Latest MATCH fall of each miss count in MISSES, from falls[cycle, word] in ns."""
    times = {}
    for k, answer in enumerate(answers):
        if answer['kind'] != 'search':
            continue
        for word, misses in enumerate(answer['misses']):
            if answer['match'][word]:
                if (k, word) in falls:
                    raise MeasureError(f'{source}: MATCH{word} of a match falls in cycle {k}')
            elif (k, word) not in falls:
                raise MeasureError(f'{source}: MATCH{word} never falls in cycle {k}')
            elif misses in MISSES:
                times[misses] = max(times.get(misses, 0.0), falls[k, word])
    missing = [str(n) for n in MISSES if n not in times]
    if missing:
        raise MeasureError(f'no {" or ".join(missing)}-bit miss in the case')
    return times


def latest_split(splits, answers, source):
    """Latest 100 mV split over the read cycles, from splits[cycle] in ns."""
    reads = [k for k, answer in enumerate(answers) if answer['kind'] == 'read']
    if not reads:
        raise MeasureError('no read in the case')
    missing = [k for k in reads if k not in splits]
    if missing:
        raise MeasureError(f'{source}: no bit-line split in read cycle {missing[0]}')
    return max(splits[k] for k in reads)


def check_case(words, cycles):
    """The comparisons need each miss count, a word that matches only through the mask and a read of mixed bits."""
    answers = expected(words, cycles)
    counts = {n for answer in answers if answer['kind'] == 'search' for n in answer['misses']}
    missing = [str(n) for n in MISSES if n not in counts]
    if missing:
        raise MeasureError(f'no {" or ".join(missing)}-bit miss in the case')
    masked = [word for k, answer in enumerate(answers) if answer['kind'] == 'search'
              for word in range(len(words)) if answer['match'][word] and answer['memory'][word] != cycles[k][1]]
    if not masked:
        raise MeasureError('no word of the case matches only through the mask')
    if not any(answer['kind'] == 'read' and answer['q'] not in (0x00, 0xFF) for answer in answers):
        raise MeasureError('no read of a word with both ones and zeros in the case')


# MODEL IN ICARUS
def vectors(words, cycles):
    """Words, then one line a cycle, each pin keeping its last value as in the transistor run."""
    lines = [' '.join(f'{w:02x}' for w in words)]
    levels = {}
    for operation in cycles:
        levels.update(pin_levels(operation))
        ops = levels['op_rd'] << 3 | levels['op_wr'] << 2 | levels['op_sr'] << 1 | levels['op_cp']
        field = {name: sum(levels.get(f'{name}{i}', 0) << i for i in range(width))
                 for name, width in (('a', 4), ('xsel', 16), ('d', 8), ('m', 8))}
        lines.append(f'{ops:x} {field["a"]:x} {field["xsel"]:04x} {field["d"]:02x} {field["m"]:02x}')
    return '\n'.join(lines) + '\n'


def model_times(folder, words, cycles):
    """MATCH falls and read splits of the model in Icarus, in ns after CLK falls."""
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
    falls, splits = model_printout(done.stdout)
    answers = expected(words, cycles)
    return latest_falls(falls, answers, 'model'), latest_split(splits, answers, 'model')


def model_printout(text):
    """MATCH falls by (cycle, word) and read splits by cycle from the model run, in ns."""
    if not any(line.startswith('done ') for line in text.splitlines()):
        raise MeasureError('the model run ended without its last cycle')
    falls, splits = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ['error']:
            raise MeasureError(f'model run: {line}')
        try:
            if fields[:1] == ['fall'] and len(fields) == 4:
                falls[int(fields[1]), int(fields[2])] = float(fields[3])
            elif fields[:1] == ['split'] and len(fields) == 3:
                splits[int(fields[1])] = float(fields[2])
            elif fields[:1] in (['fall'], ['split']):
                raise ValueError
        except ValueError:
            raise MeasureError(f'unread model line: {line}') from None
    return falls, splits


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


# COMPARISON
def comparison(model_falls, model_split, macro_falls, macro_split):
    """Model and transistor times in ns and the magnitude of each difference in percent."""
    pairs = {f'miss{n}': (model_falls[n], macro_falls[n]) for n in MISSES}
    pairs['split'] = (model_split, macro_split)
    errors = {'miss1': 'search_error_pct', 'miss2': 'miss2_error_pct', 'miss4': 'miss4_error_pct',
              'split': 'split_error_pct'}
    figures = {}
    for name, (model, macro) in pairs.items():
        if not model > 0 or not macro > 0:
            raise MeasureError(f'{name}: no positive time to compare ({model} and {macro} ns)')
        figures[f'{name}_model_ns'] = model
        figures[f'{name}_transistor_ns'] = macro
        figures[errors[name]] = abs(model - macro) / macro * 100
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
        check_case(words, cycles)
        wires, extracted = wire_loads(Path(netlist).read_text())
        values = block_parameters(header, netlist, wires, supply, folder)
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise MeasureError(f'no block-run value for {", ".join(missing)}')
        write({name: values[name] for name in NAMES}, folder)
        model_falls, model_split = model_times(folder, words, cycles)
        commands = traffic(folder)
        macro_falls, macro_split = transistor_times(folder, header, netlist, words, cycles)
        figures = comparison(model_falls, model_split, macro_falls, macro_split)
    except (OSError, MeasureError, ParameterError, ScenarioError) as error:
        print(f'model.py: {error}', file=sys.stderr)
        return 1
    if not extracted:
        print('model.py: the core is simulated on its schematic, so the block runs carry no core wire',
              file=sys.stderr)

    figures.update(commands)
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
