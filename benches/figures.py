#!/usr/bin/env python3
"""Datasheet plots of the macro in doc/, from signoff sim runs."""
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import CROSSINGS  # noqa: E402
from measure import MeasureError, clock_edges, first_crossing, read_raw  # noqa: E402
from scenarios import BITS, ScenarioError, cell_node, expected, line_node, load  # noqa: E402
from snm import QB_TO_Q, Q_TO_QB, butterfly_snm, read_curve  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / 'doc'
MACRO = 'signoff/sukmatch.toml'
SENSE = 'signoff/carm_sense.toml'
BLOCKS = 'benches/blocks/blocks.toml'
LIMITS = ROOT / 'signoff' / 'sukmatch.limits.toml'
CORNERS = ('tt', 'ss_cold', 'ff_hot', 'sf_cold', 'fs_hot')
LOW_SUPPLY = ('ss_cold', 'sf_cold', 'fs_hot')
SENSE_CORNER = 'sf_cold'     # lowest preamplifier output common mode of the five
SENSE_SAMPLES = 30
MAX_BYTES = 100_000
BLOCK_NAMES = {'core': 'carm_core', 'prewr': 'carm_prewr x8', 'timing': 'carm_timing',
               'wordline': 'carm_wldrv x16', 'decoder': 'carm_predec', 'replica': 'carm_replica',
               'sense': 'carm_sense x8', 'unmetered': 'not metered'}
NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


class FigureError(Exception):
    pass


# RUNS
@dataclass(frozen=True)
class Run:
    key: str
    config: str
    bench: str
    arguments: tuple


def planned_runs(with_corners=True):
    """Every signoff sim run that the plots read, one folder each."""
    corners = CORNERS if with_corners else ('tt',)
    runs = [Run(f'search_{corner}', MACRO, 'search', ('--corner', corner)) for corner in corners]
    runs += [Run(f'search_{crossing.name}', MACRO, 'search', crossing.arguments) for crossing in CROSSINGS]
    runs += [Run('read_tt', MACRO, 'read', ('--corner', 'tt')),
             Run('compact_tt', MACRO, 'compact', ('--corner', 'tt'))]
    runs += [Run(f'snm_{corner}', MACRO, 'snm', ('--corner', corner)) for corner in LOW_SUPPLY]
    runs += [Run(f'sense_{SENSE_CORNER}', SENSE, 'sense',
                 ('--corner', SENSE_CORNER, '--samples', str(SENSE_SAMPLES))),
             Run('energy_tt', BLOCKS, 'energy', ('--corner', 'tt'))]
    return runs


def command(run, out):
    samples = () if '--samples' in run.arguments else ('--samples', '0')
    return ['signoff', 'sim', run.config, run.bench, *run.arguments, *samples,
            '--out', str(out / run.key), '-j', '1']


def simulate(out, jobs, with_corners):
    """Start the runs, at most jobs at a time, and keep each one's printout beside its folder.

    A row that a run misses is printed and does not stop the plots, since --corner
    and the crossings hold every row of a bench at their own conditions, search
    energy included. A run that leaves no data fails later, where its plot reads it.
    """
    out.mkdir(parents=True, exist_ok=True)

    def one(run):
        try:
            done = subprocess.run(command(run, out), cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            return run, None, str(error)
        (out / f'{run.key}.log').write_text(done.stdout + done.stderr)
        return run, done.returncode, done.stdout + done.stderr

    status = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, code, text in pool.map(one, planned_runs(with_corners)):
            if code is None:
                print(f'{run.key}: signoff did not start: {text}', file=sys.stderr)
                status = 1
                continue
            print(f'{run.key}: signoff sim exited {code}, log {out / run.key}.log')
            for line in text.splitlines():
                if line.startswith('row ') and ', met' not in line:
                    print(f'  {line}')
            if code > 1:
                status = 1
    return status


def point_folder(runs, key, bench, point):
    folder = Path(runs) / key / 'spec' / bench / point
    if not folder.is_dir():
        raise FigureError(f'{folder}: no run folder')
    return folder


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# READING
def printed_figures(path, names):
    """The named 'name = number' figures of a log, each exactly once and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f'{path}: {error.strerror}') from error
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf'\s*(\w+)\s*=\s*({NUMBER})\s*', line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FigureError(f'{path}: {match.group(1)} printed twice')
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f'{path}: no {", ".join(missing)}')
    if not all(math.isfinite(value) for value in found.values()):
        raise FigureError(f'{path}: a figure that is not finite')
    return found


def row_values(path, row):
    """(where, value) of one row in a spec/values.csv that signoff writes."""
    try:
        with open(path, newline='') as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise FigureError(f'{path}: {error.strerror}') from error
    if not table or not {'row', 'where', 'value'} <= set(table[0]):
        raise FigureError(f'{path}: not a table of row values')
    values = []
    for entry in table:
        if entry['row'] != row:
            continue
        try:
            value = float(entry['value'])
        except (TypeError, ValueError):
            raise FigureError(f'{path}: {row} at {entry["where"]} is {entry["value"]!r}') from None
        if not math.isfinite(value):
            raise FigureError(f'{path}: {row} at {entry["where"]} is not finite')
        values.append((entry['where'], value))
    if not values:
        raise FigureError(f'{path}: no {row}')
    return values


def one_value(path, row):
    values = row_values(path, row)
    if len(values) != 1:
        raise FigureError(f'{path}: {len(values)} values of {row}, expected one')
    return values[0][1]


def report_corners(report, row, corners=CORNERS):
    """Values of a row by corner from a signoff run's report.json and its spec/values.csv."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise FigureError(f'{report}: {error.strerror}') from error
    except json.JSONDecodeError as error:
        raise FigureError(f'{report}: not JSON ({error})') from error
    if not isinstance(data, dict) or not isinstance(data.get('figures'), dict) or 'spec' not in data.get('checks', {}):
        raise FigureError(f'{report}: no spec check in the report')
    worst = data['figures'].get(f'spec.{row}')
    if not isinstance(worst, (int, float)):
        raise FigureError(f'{report}: no figure spec.{row}')
    values = dict(row_values(report.parent / 'spec' / 'values.csv', row))
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise FigureError(f'{report}: {row} has no value at {", ".join(missing)}')
    # values.csv is written by the same run; a stale or foreign table would not agree.
    if not math.isclose(max(values.values()), worst, rel_tol=1e-4):
        raise FigureError(f'{report}: spec.{row} is {worst:g}, its table has {max(values.values()):g}')
    return {corner: values[corner] for corner in corners}, data.get('verdict', '?')


def sense_samples(folder, corner, count):
    """Preamplifier levels and latched errors of each mismatch sample of the sense bench."""
    names = ('out_one', 'outb_one', 'out_zero', 'outb_zero', 'line_split_v', 'errors')
    samples = []
    for number in range(1, count + 1):
        log = Path(folder) / f'{corner}_sample_{number}' / 'run.log'
        figures = printed_figures(log, names)
        figures['split_one'] = figures['out_one'] - figures['outb_one']
        figures['split_zero'] = figures['outb_zero'] - figures['out_zero']
        samples.append(figures)
    return samples


def energy_parts(path):
    """Energy per search of each block and in all, in pJ, as benches/energy.py prints them."""
    figures = printed_figures(path, [f'{block}_pj' for block in BLOCK_NAMES] + ['total_pj'])
    parts = {block: figures[f'{block}_pj'] for block in BLOCK_NAMES}
    total = figures['total_pj']
    # The unmetered share is the total less the blocks, so the parts must add up to it.
    if not math.isclose(sum(parts.values()), total, rel_tol=2e-3, abs_tol=2e-3):
        raise FigureError(f'{path}: blocks add to {sum(parts.values()):.4g} pJ against {total:.4g} pJ')
    return parts, total


def limit(row, bound):
    with open(LIMITS, 'rb') as handle:
        rows = [entry for entry in tomllib.load(handle).get('spec', []) if entry.get('name') == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise FigureError(f'{LIMITS}: no {bound} for row {row}')
    return float(rows[0][bound])


# CYCLES AND MEASUREMENTS
def search_cycle(answers):
    """First unmasked search with a full match and a one-bit miss: (cycle, matching word, missing word)."""
    for k, answer in enumerate(answers):
        if answer['kind'] == 'search' and 1 in answer['match'] and 1 in answer['misses']:
            return k, answer['match'].index(1), answer['misses'].index(1)
    raise FigureError('no search has both a full match and a one-bit miss')


def read_cycle(answers, bit=0):
    """First read whose Q bit differs from the read before it, so Q moves."""
    previous = None
    for k, answer in enumerate(answers):
        if answer['kind'] != 'read':
            continue
        if previous is not None and (answer['q'] ^ previous) >> bit & 1:
            return k
        previous = answer['q']
    raise FigureError(f'no read changes Q{bit}')


def compact_cycle(words, cycles, answers):
    """First compact that changes the target word: (cycle, source, target, old target word)."""
    memory = list(words)
    for k, (operation, answer) in enumerate(zip(cycles, answers)):
        if operation[0] == 'compact':
            _, source, target = operation
            if memory[target] != answer['memory'][target]:
                return k, source, target, memory[target]
        memory = answer['memory']
    raise FigureError('no compact changes its target word')


class Waves:
    """Saved vectors of a macro bench, with its clock edges."""

    def __init__(self, path, cycles):
        try:
            self.waves = read_raw(path)
        except MeasureError as error:
            raise FigureError(str(error)) from error
        self.path = path
        self.time = self['time']
        self.supply = float(np.median(self['v(vddm)']))
        rises, falls = clock_edges(self.time, self['v(clk)'], self.supply)
        if rises.size < cycles + 1:
            raise FigureError(f'{path}: {rises.size} clock rises for {cycles} cycles')
        self.rises = rises
        self.falls = [falls[falls > rise][0] for rise in rises[:cycles]]

    def __getitem__(self, name):
        try:
            return self.waves[name]
        except KeyError:
            raise FigureError(f'{self.path}: {name} was not saved') from None

    def delay(self, name, direction, k):
        """From the CLK fall of cycle k to the first 50% crossing of name before the next rise."""
        edge = first_crossing(self.time, self[name], self.supply / 2, direction, self.falls[k], self.rises[k + 1])
        if edge is None:
            raise FigureError(f'{self.path}: {name} does not cross 50% in cycle {k}')
        return edge - self.falls[k]

    def window(self, k, before=5.5e-9, after=5.5e-9):
        """Time from the CLK fall of cycle k in ns, and the mask of the points shown."""
        inside = (self.time >= self.falls[k] - before) & (self.time <= self.falls[k] + after)
        return (self.time[inside] - self.falls[k]) * 1e9, inside


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    plt.rcParams.update({'font.size': 8, 'axes.titlesize': 9, 'legend.fontsize': 7,
                         'lines.linewidth': 1.1, 'axes.grid': True, 'grid.alpha': 0.3})
    return plt


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot().close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise FigureError(f'{path}: {size} bytes')
    return path


def stacked(plt, count, ratios):
    figure, axes = plt.subplots(count, 1, sharex=True, figsize=(6.0, 0.9 + 0.75 * sum(ratios)),
                                gridspec_kw={'height_ratios': ratios})
    return figure, axes


def clock_panel(axis, waves, k):
    x, inside = waves.window(k)
    axis.plot(x, waves['v(clk)'][inside], color='black')
    axis.set_ylabel('CLK (V)')
    return x, inside


def plot_search(runs):
    folder = point_folder(runs, 'search_tt', 'search', 'tt')
    words, cycles, _ = load('search')
    answers = expected(words, cycles)
    k, hit, miss = search_cycle(answers)
    waves = Waves(folder / 'search.raw', len(cycles))
    time = waves.delay(f'v(match{miss})', -1, k)

    plt = pyplot()
    figure, axes = stacked(plt, 3, [1, 2, 2])
    x, inside = clock_panel(axes[0], waves, k)
    for word, text, color in ((hit, 'full match', 'tab:blue'), (miss, 'one-bit miss', 'tab:red')):
        axes[1].plot(x, waves[f'v({line_node(word)})'][inside], color=color, label=f'ML{word}, {text}')
        axes[2].plot(x, waves[f'v(match{word})'][inside], color=color, label=f'MATCH{word}')
    axes[1].set_ylabel('match line (V)')
    axes[2].set_ylabel('flag (V)')
    for axis in axes[1:]:
        axis.axvline(time * 1e9, color='gray', linestyle=':')
        axis.legend(loc='center right')
    axes[2].annotate(f'search time {time * 1e9:.2f} ns', (time * 1e9, waves.supply / 2),
                     xytext=(8, 0), textcoords='offset points')
    axes[2].set_xlabel('time from CLK fall (ns)')
    key, mask = cycles[k][1:]
    axes[0].set_title(f'SEARCH 0x{key:02X}, mask 0x{mask:02X}: word {hit} matches, word {miss} misses one bit (tt)')
    path = save(figure, 'search.png')
    return path, f'search bench at tt, cycle {k}, run {shown(folder)}'


def plot_read(runs):
    folder = point_folder(runs, 'read_tt', 'read', 'tt')
    words, cycles, _ = load('read')
    answers = expected(words, cycles)
    k = read_cycle(answers)
    address = cycles[k][1]
    value = answers[k]['q'] & 1
    waves = Waves(folder / 'read.raw', len(cycles))
    access = waves.delay('v(q0)', 1 if value else -1, k)

    plt = pyplot()
    figure, axes = stacked(plt, 4, [1, 1.5, 2, 1.5])
    x, inside = clock_panel(axes[0], waves, k)
    axes[1].plot(x, waves[f'v(xmacro.wl{address})'][inside], color='tab:blue', label=f'WL{address}')
    axes[1].plot(x, waves['v(xmacro.strobe)'][inside], color='tab:orange', label='STROBE')
    axes[2].plot(x, waves['v(xmacro.bl0)'][inside], color='tab:green', label='BL0')
    axes[2].plot(x, waves['v(xmacro.blb0)'][inside], color='tab:purple', label='BLB0')
    axes[3].plot(x, waves['v(q0)'][inside], color='tab:red', label='Q0')
    axes[3].axvline(access * 1e9, color='gray', linestyle=':')
    axes[3].annotate(f'access {access * 1e9:.2f} ns', (access * 1e9, waves.supply / 2),
                     xytext=(8, 0), textcoords='offset points')
    for axis, label in zip(axes[1:], ('WL, STROBE (V)', 'bit lines (V)', 'Q (V)')):
        axis.set_ylabel(label)
        axis.legend(loc='center right')
    axes[3].set_xlabel('time from CLK fall (ns)')
    axes[0].set_title(f'READ word {address} (0x{answers[k]["q"]:02X}), Q0 goes to {value} (tt)')
    path = save(figure, 'read.png')
    return path, f'read bench at tt, cycle {k}, run {shown(folder)}'


def plot_compact(runs):
    folder = point_folder(runs, 'compact_tt', 'compact', 'tt')
    words, cycles, _ = load('compact')
    answers = expected(words, cycles)
    k, source, target, before = compact_cycle(words, cycles, answers)
    waves = Waves(folder / 'compact.raw', len(cycles))

    plt = pyplot()
    figure, axes = stacked(plt, 4, [1, 1.5, 2, 2])
    x, inside = clock_panel(axes[0], waves, k)
    axes[1].plot(x, waves[f'v(xmacro.wl{source})'][inside], color='tab:blue', label=f'WL{source} (N-1)')
    axes[1].plot(x, waves[f'v(xmacro.wl{target})'][inside], color='tab:red', label=f'WL{target} (X)')
    axes[2].plot(x, waves['v(xmacro.bl0)'][inside], color='tab:green', label='BL0')
    axes[2].plot(x, waves['v(xmacro.blb0)'][inside], color='tab:purple', label='BLB0')
    for bit in range(BITS):
        axes[3].plot(x, waves[f'v({cell_node(source, bit, "q")})'][inside], color='tab:blue',
                     linestyle='--', linewidth=0.8, label=f'word {source} q' if bit == 0 else None)
        axes[3].plot(x, waves[f'v({cell_node(target, bit, "q")})'][inside], color='tab:red',
                     linewidth=0.8, label=f'word {target} q' if bit == 0 else None)
    for axis, label in zip(axes[1:], ('word lines (V)', 'bit lines (V)', 'stored bits (V)')):
        axis.set_ylabel(label)
        axis.legend(loc='center right')
    axes[3].set_xlabel('time from CLK fall (ns)')
    axes[0].set_title(f'COMPACT word {source} (0x{answers[k]["memory"][source]:02X}) into word {target} '
                      f'(0x{before:02X}), all 8 bits (tt)')
    path = save(figure, 'delayed_write.png')
    return path, f'compact bench at tt (100 MHz run), cycle {k}, run {shown(folder)}'


def plot_butterfly(runs):
    margins = {}
    for corner in LOW_SUPPLY:
        folder = point_folder(runs, f'snm_{corner}', 'snm', corner)
        try:
            curves = read_curve(folder / Q_TO_QB), read_curve(folder / QB_TO_Q)
            margins[corner] = butterfly_snm(*curves), curves, folder
        except (OSError, ValueError) as error:
            raise FigureError(f'{folder}: {error}') from error
    corner = min(margins, key=lambda name: margins[name][0])
    snm, (q_forced, qb_forced), folder = margins[corner]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(3.6, 3.6))
    axis.plot(q_forced[0], q_forced[1], color='tab:blue', label='q forced, qb read')
    axis.plot(qb_forced[1], qb_forced[0], color='tab:red', label='qb forced, q read')
    axis.set_xlabel('q (V)')
    axis.set_ylabel('qb (V)')
    axis.set_aspect('equal')
    axis.legend(loc='upper right')
    axis.set_title(f'Read butterfly, {corner}, nominal: SNM {snm * 1000:.0f} mV')
    path = save(figure, 'butterfly.png')
    others = ', '.join(f'{name} {margins[name][0] * 1000:.0f} mV' for name in LOW_SUPPLY if name != corner)
    return path, f'snm bench at {corner}, nominal sample, the lowest of the 1.62 V corners ({others}), run {shown(folder)}'


def plot_sense(runs):
    key = f'sense_{SENSE_CORNER}'
    folder = Path(runs) / key / 'spec' / 'sense'
    samples = sense_samples(folder, SENSE_CORNER, SENSE_SAMPLES)
    numbers = np.arange(1, len(samples) + 1)
    wrong = [n for n, sample in zip(numbers, samples) if sample['errors'] != 0]
    line = np.array([sample['line_split_v'] for sample in samples]) * 1000

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.4))
    for name, marker, text in (('split_one', 'o', 'read 1 (BLB low)'), ('split_zero', 's', 'read 0 (BL low)')):
        left.plot(numbers, [sample[name] * 1000 for sample in samples], marker, markersize=3.5,
                  linestyle='none', label=text)
    left.plot(numbers, line, color='black', linestyle='--', label='line split at the strobe')
    left.axhline(0, color='gray', linewidth=0.8)
    left.set_xlabel('mismatch sample')
    left.set_ylabel('preamplifier split at the strobe (mV)')
    left.legend(loc='upper center', bbox_to_anchor=(0.5, -0.17), ncol=2)
    for name, marker in (('out_one', 'o'), ('outb_one', 'o'), ('out_zero', 's'), ('outb_zero', 's')):
        right.plot(numbers, [sample[name] for sample in samples], marker, markersize=3, linestyle='none',
                   label=name.replace('_one', ', read 1').replace('_zero', ', read 0'))
    right.set_xlabel('mismatch sample')
    right.set_ylabel('preamplifier output at the strobe (V)')
    right.legend(loc='upper center', bbox_to_anchor=(0.5, -0.17), ncol=2)
    lowest = min(min(sample['split_one'], sample['split_zero']) for sample in samples)
    latched = f'{len(samples) - len(wrong)} of {len(samples)} latch right'
    figure.suptitle(f'Sense stage at {SENSE_CORNER}, 100 mV line split, {len(samples)} fixed-seed samples: '
                    f'{latched}, least split {lowest * 1000:.0f} mV', fontsize=9)
    path = save(figure, 'sense_split.png')
    return path, f'sense bench at {SENSE_CORNER}, {len(samples)} samples, run {shown(folder)}/{SENSE_CORNER}_sample_N'


def search_times(runs, report=None):
    """Search time by corner and crossing, with where each came from."""
    sources = []
    if report:
        corners, verdict = report_corners(report, 'search_time')
        sources.append(f'corners from {shown(report)} (verdict {verdict}) and its spec/values.csv')
    else:
        corners = {}
        for corner in CORNERS:
            table = Path(runs) / f'search_{corner}' / 'spec' / 'values.csv'
            corners[corner] = one_value(table, 'search_time')
            sources.append(f'{corner} from signoff sim, {shown(table)}')
    crossings = {}
    for crossing in CROSSINGS:
        table = Path(runs) / f'search_{crossing.name}' / 'spec' / 'values.csv'
        crossings[crossing.title] = one_value(table, 'search_time')
        sources.append(f'{crossing.title} ({" ".join(crossing.arguments)}) from signoff sim, {shown(table)}')
    return corners, crossings, sources


def plot_search_time(runs, report=None):
    corners, crossings, sources = search_times(runs, report)
    labels = list(corners) + list(crossings)
    values = list(corners.values()) + list(crossings.values())
    bound, stretch = limit('search_time', 'max'), limit('search_time_2ns', 'max')

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    positions = np.arange(len(labels))[::-1]
    colors = ['tab:blue'] * len(corners) + ['tab:gray'] * len(crossings)
    axis.barh(positions, values, color=colors, height=0.6)
    for position, value in zip(positions, values):
        axis.text(value + 0.03, position, f'{value:.2f}', va='center')
    axis.axvline(bound, color='tab:red', linestyle='--', label=f'limit {bound:g} ns')
    axis.axvline(stretch, color='tab:orange', linestyle=':', label=f'stretch {stretch:g} ns')
    axis.set_yticks(positions, labels)
    axis.set_xlim(0, bound * 1.1)
    axis.set_xlabel('search time, CLK fall to MATCH of a one-bit miss at 50% (ns)')
    axis.legend(loc='lower right')
    axis.grid(axis='y', visible=False)
    axis.set_title('Search time at the corners (blue) and the crossings (gray)')
    path = save(figure, 'search_time.png')
    return path, 'sources below\n  ' + '\n  '.join(sources)


def plot_energy(runs):
    folder = point_folder(runs, 'energy_tt', 'energy', 'tt')
    parts, total = energy_parts(folder / 'post.log')
    bound = limit('search_energy', 'max')

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    order = sorted(parts, key=parts.get)
    axis.barh([BLOCK_NAMES[block] for block in order], [parts[block] for block in order], color='tab:blue', height=0.6)
    for position, block in enumerate(order):
        axis.text(max(parts[block], 0) + 0.02, position, f'{parts[block]:.2f}', va='center')
    axis.set_xlim(0, max(parts.values()) * 1.12)
    axis.set_xlabel('energy per search (pJ)')
    axis.grid(axis='y', visible=False)
    axis.set_title(f'Search energy by block at tt: {total:.2f} pJ in all, limit {bound:g} pJ')
    path = save(figure, 'energy.png')
    return path, f'energy block bench (make energy, benches/energy.py) at tt, run {shown(folder)}'


PLOTS = [plot_search, plot_read, plot_compact, plot_butterfly, plot_sense, plot_search_time, plot_energy]


def plot(runs, report):
    status = 0
    for make in PLOTS:
        try:
            path, source = make(runs, report) if make is plot_search_time else make(runs)
        except (FigureError, ScenarioError, MeasureError) as error:
            print(f'{make.__name__}: {error}', file=sys.stderr)
            status = 1
            continue
        print(f'{path.relative_to(ROOT)} ({path.stat().st_size // 1000} kB): {source}')
    return status


def main(argv):
    parser = argparse.ArgumentParser()
    actions = parser.add_subparsers(dest='action', required=True)
    start = actions.add_parser('simulate', help='start the runs that the plots read')
    start.add_argument('--out', default='build/figures')
    start.add_argument('-j', type=int, default=2, help='runs at a time')
    start.add_argument('--report', help='corner search times will come from this report.json')
    draw = actions.add_parser('plot', help='write the plots from the runs')
    draw.add_argument('--runs', default='build/figures')
    draw.add_argument('--report', help='report.json of a signoff run, for the corner search times')
    args = parser.parse_args(argv)
    if args.action == 'simulate':
        return simulate(ROOT / args.out, args.j, not args.report)
    return plot(ROOT / args.runs, args.report)


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
