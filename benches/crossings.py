#!/usr/bin/env python3
"""Each block's shortest bench and every mismatch row at the crossings of the ranges, into doc/crossings.md."""
import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = 'benches/blocks/blocks.toml'
MACRO = 'signoff/sukmatch.toml'
CORE = 'signoff/carm_core.toml'


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    process: str
    vdd: float
    temp: int
    wire: str
    arguments: tuple


CROSSINGS = [
    Crossing('slow_hot', 'slow and hot', 'ss', 1.62, 85, 'nominal', ('--corner', 'ss_cold', '--at', 'temp=85')),
    Crossing('fast_hot_low', 'fast and hot at low supply', 'ff', 1.62, 85, 'nominal',
             ('--corner', 'ff_hot', '--at', 'vdd=1.62')),
    Crossing('fast_cold_high', 'fast and cold at high supply', 'ff', 1.98, -40, 'nominal',
             ('--corner', 'ff_hot', '--at', 'temp=-40')),
    Crossing('slow_light', 'slow transistors, light wires', 'ss', 1.62, -40, 'light',
             ('--corner', 'ss_cold', '-D', 'wire=light')),
    Crossing('fast_heavy', 'fast transistors, heavy wires', 'ff', 1.98, 85, 'heavy',
             ('--corner', 'ff_hot', '-D', 'wire=heavy')),
]
WIRE_FACTOR = {'nominal': 1.0, 'light': 0.85, 'heavy': 1.15}


@dataclass(frozen=True)
class Run:
    block: str
    config: str
    bench: str
    samples: int
    figures: tuple    # figures shown in the table


RUNS = [
    Run('carm_cell', BLOCKS, 'cell_rw', 0, ('write_ns', 'read_bl_drop_mv')),
    Run('carm_cell', BLOCKS, 'cell_search', 0, ('ml_fall_ns',)),
    Run('carm_cell', MACRO, 'snm', 30, ()),
    Run('carm_cell', MACRO, 'write', 30, ()),
    Run('carm_mlsense', BLOCKS, 'mlsense_path', 0, ('ml_to_match_ns',)),
    Run('carm_prewr', BLOCKS, 'prewr_drive', 0, ('bl_rise_ns', 'gnd_ns')),
    Run('carm_sense', MACRO, 'sense', 30, ()),
    Run('carm_predec', BLOCKS, 'predec_all', 0, ('settle_ns',)),
    Run('carm_wldrv', BLOCKS, 'wldrv_gate', 0, ('rise_ns',)),
    Run('carm_timing, carm_replica', BLOCKS, 'timing_phases', 0, ('d1_read_ns', 'dw_compact_ns')),
    Run('carm_core', CORE, 'core', 0, ('time_ns',)),
    Run('carm_macro', MACRO, 'read', 0, ('access_ns',)),
]

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)       # (name, status, text, condition)
    problems: list = field(default_factory=list)

    @property
    def misses(self):
        found = [f'{name} = {value:g}' for name, value in self.figures.items()
                 if (name == 'errors' or name.endswith('_errors')) and value != 0]
        found += [f'row {name} {status}' for name, status, *_ in self.rows if not status.startswith('met')]
        return found + self.problems


def parse_output(text, bench):
    """Figures of the bench's summary line and the row verdicts that signoff sim prints."""
    result = Result()
    for line in text.splitlines():
        row = re.match(r'^row (\S+), ([^:]+): (.*)$', line)
        if row:
            result.rows.append((row.group(1), row.group(2).strip(), row.group(3).strip(),
                                condition(row.group(3))))
            continue
        summary = re.match(rf'^{re.escape(bench)} [^:]*: (.*)$', line)
        if summary:
            pairs = re.findall(rf'(\w+)=({NUMBER})(?:\.\.{NUMBER})?', summary.group(1))
            if not pairs:
                result.problems.append(f'unread line: {line.strip()}')
            for name, value in pairs:
                result.figures[name] = float(value)
    if not result.figures and not result.rows:
        result.problems.append('no figure printed')
    return result


def condition(text):
    """Corner and settings that a row verdict names, as 'ss_cold temp=85'."""
    found = re.search(r' at (\S+(?: \w+=\S+?)*)(?:,| sample|;|$)', text)
    if not found:
        return ''
    words = found.group(1).split()
    settings = []
    for word in words[1:]:
        name, value = word.split('=', 1)
        try:
            value = f'{float(value):g}'
        except ValueError:
            pass
        settings.append(f'{name}={value}')
    return ' '.join([words[0]] + settings)


def wanted(crossing):
    """The condition of a row run at the crossing itself, not at a setting of its own."""
    arguments = list(crossing.arguments)
    corner = arguments[arguments.index('--corner') + 1]
    settings = [arguments[k + 1] for k, word in enumerate(arguments) if word == '--at']
    return condition(' at ' + ' '.join([corner] + settings))


def command(run, crossing, out, jobs):
    return (['signoff', 'sim', run.config, run.bench, *crossing.arguments,
             '--samples', str(run.samples), '--out', str(out), '-j', str(jobs)])


def execute(run, crossing, folder, jobs):
    out = folder / crossing.name / run.bench
    try:
        done = subprocess.run(command(run, crossing, out, jobs), cwd=ROOT, capture_output=True,
                              text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return Result(problems=[f'did not run: {error}'])
    result = parse_output(done.stdout + done.stderr, run.bench)
    if done.returncode != 0:
        result.problems.append(f'signoff sim exited with {done.returncode}')
    return result


def cell(run, result, crossing):
    parts = [f'{name} {result.figures[name]:.3g}' for name in run.figures if name in result.figures]
    parts += [f'{name} {text.split(" (")[0]}' for name, _, text, where in result.rows if where == wanted(crossing)]
    missing = [name for name in run.figures if name not in result.figures]
    if missing:
        result.problems.append(f'missing {", ".join(missing)}')
    verdict = 'miss: ' + '; '.join(result.misses) if result.misses else 'ok'
    return '<br>'.join(parts + [verdict])


def report(results, commit, date):
    lines = ['# Crossings', '',
             f'Generated by benches/crossings.py (`make crossings`) on {date}, commit {commit}. '
             'Each block bench runs once at each crossing, and each mismatch row with its 30 '
             'fixed-seed samples. Figures are as the benches print them, in the units of their names.', '',
             '| crossing | process | vdd | temp | wire capacitance |', '|---|---|---|---|---|']
    for crossing in CROSSINGS:
        factor = WIRE_FACTOR[crossing.wire]
        lines.append(f'| {crossing.title} | {crossing.process} | {crossing.vdd} | {crossing.temp} | '
                     f'{"nominal" if factor == 1 else f"{factor:g} times the estimated loads"} |')
    lines += ['', 'The wire factor scales the estimated loads of the undrawn macro levels '
              '(spice/carm_macro_loads.sp), so it moves the read bench. The loads of the block benches '
              'stand for wire and devices together and are not scaled, and the extracted capacitance of '
              'the drawn core is not scaled either, so the block benches and the core bench see the '
              'capacitance of the transistor corner at the two passive crossings. Rows of a mismatch '
              'bench are shown where they ran at the crossing itself. A miss lists a nonzero error '
              'figure, a row not met or a run that gave no figure.', '']
    header = '| block | bench | ' + ' | '.join(c.title for c in CROSSINGS) + ' |'
    lines += [header, '|' + '---|' * (len(CROSSINGS) + 2)]
    misses = []
    for run in RUNS:
        cells = []
        for crossing in CROSSINGS:
            result = results[run.bench, crossing.name]
            cells.append(cell(run, result, crossing))
            misses += [f'{run.bench} at {crossing.title}: {miss}' for miss in result.misses]
        lines.append(f'| {run.block} | {run.bench} | ' + ' | '.join(cells) + ' |')
    lines += ['', '## Misses', '']
    lines += [f'- {miss}' for miss in misses] if misses else ['None.']
    return '\n'.join(lines) + '\n', misses


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument('-j', type=int, default=4, help='parallel runs')
    parser.add_argument('--out', default='build/crossings')
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {(run.bench, crossing.name): pool.submit(execute, run, crossing, folder, 1)
                   for run in RUNS for crossing in CROSSINGS}
        results = {key: future.result() for key, future in futures.items()}
    commit = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or 'unknown'
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    text, misses = report(results, commit + (' with uncommitted changes' if dirty else ''),
                          datetime.date.today().isoformat())
    (ROOT / 'doc' / 'crossings.md').write_text(text)
    for miss in misses:
        print(f'crossings: {miss}', file=sys.stderr)
    return 1 if misses else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
