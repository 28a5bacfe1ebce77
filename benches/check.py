#!/usr/bin/env python3
"""Figures of the macro benches from their saved waveforms and scenario."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, clock_edges, energy, extreme, first_crossing, mean, read_raw, sample  # noqa: E402
from scenarios import ScenarioError, cell_node, expected, line_node, load  # noqa: E402

WORDS = 16
BITS = 8
SETTLE = 20e-12       # sample this long before the sense instant
SENSE_SPLIT = 0.1     # line split that the sense amplifier resolves over mismatch, V
WL_CLOSED = 0.1       # word line closed below this share of the supply
LINE_EDGE = 0.1       # GND_BL or PCH_B has moved by this share of the supply
WINDOW = 5e-9         # supply current averaged over this long
HELD_END = 1.2e-9     # held-low window ends this long before the first rising edge, ahead of RST_B
IDLE_START = 1e-9     # idle window starts this long after the clock's last fall


class Run:
    def __init__(self, waves, cycles):
        self.waves = waves
        self.time = waves['time']
        self.supply = float(np.median(self.vector('v(vddm)')))
        self.half = self.supply / 2
        rises, falls = clock_edges(self.time, self.vector('v(clk)'), self.supply)
        if rises.size < len(cycles) + 1:
            raise MeasureError(f'{rises.size} clock rises for {len(cycles)} cycles')
        self.rises = rises
        self.falls = [falls[falls > rise][0] for rise in rises[:len(cycles)]]
        self.last_fall = falls[-1]

    def vector(self, name):
        try:
            return self.waves[name]
        except KeyError:
            raise MeasureError(f'{name} was not saved') from None

    def at(self, name, when):
        return sample(self.time, self.vector(name), when)

    def end(self, k):
        """Sense instant of cycle k."""
        return self.rises[k + 1] - SETTLE

    def word_bits(self, word, when):
        return [int(self.at(f'v({cell_node(word, bit, "q")})', when) > self.half)
                for bit in range(BITS)]

    def q_errors(self, k, value):
        return sum(int(self.at(f'v(q{bit})', self.end(k)) > self.half) != (value >> bit) & 1
                   for bit in range(BITS))

    def strobe_edge(self, k):
        """STROBE's rising 50% crossing in the E phase of cycle k, or None."""
        return first_crossing(self.time, self.vector('v(xmacro.strobe)'), self.half, 1,
                              self.falls[k], self.rises[k + 1])

    def split_at(self, when):
        """Smallest bit-line split over the bits at time when."""
        return min(abs(self.at(f'v(xmacro.bl{bit})', when) - self.at(f'v(xmacro.blb{bit})', when))
                   for bit in range(BITS))

    def flag_errors(self, k, answer, words=range(WORDS)):
        return sum((self.at(f'v(match{word})', self.end(k)) > self.half) != bool(answer['match'][word])
                   for word in words)

    def current(self, start, stop):
        """Mean supply current between start and stop."""
        return -mean(self.time, self.vector('i(vsupply)'), start, stop)

    def memory_errors(self, k, memory, words=range(WORDS)):
        wrong = 0
        for word in words:
            bits = self.word_bits(word, self.end(k))
            wrong += sum(bits[bit] != (memory[word] >> bit) & 1 for bit in range(BITS))
        return wrong


def search_figures(run, cycles, answers, ranges):
    errors = 0
    times = {}
    miss_levels = []
    match_levels = []
    for k, answer in enumerate(answers):
        if answer['kind'] == 'read':
            errors += run.q_errors(k, answer['q'])
        if answer['kind'] != 'search':
            continue
        start, stop = run.falls[k], run.rises[k + 1]
        for word in range(WORDS):
            flag = run.at(f'v(match{word})', run.end(k)) > run.half
            line = run.at(f'v({line_node(word)})', stop) / run.supply
            if flag != bool(answer['match'][word]):
                errors += 1
            if answer['match'][word]:
                match_levels.append(line)
                low = extreme(run.time, run.vector(f'v(match{word})'), start, stop, np.min)
                errors += int(low < run.half)
            elif answer['misses'][word] == 1:
                miss_levels.append(line)
                fall = first_crossing(run.time, run.vector(f'v(match{word})'), run.half, -1, start, stop)
                if fall is None:
                    errors += 1
                else:
                    times[k] = max(times.get(k, 0.0), fall - start)
    figures = {'errors': errors}
    if times and len(times) == sum(a['kind'] == 'search' and 1 in a['misses'] for a in answers):
        figures['time_ns'] = max(times.values()) * 1e9
        if 'history' in ranges:
            first, again = ranges['history']
            if first in times and again in times:
                figures['history_pct'] = abs(times[first] - times[again]) / times[again] * 100
    if miss_levels:
        figures['miss_vdd'] = max(miss_levels)
    if match_levels:
        figures['match_vdd'] = min(match_levels)
    for key in ('energy', 'energy_masked'):
        if key in ranges:
            value = search_energy(run, answers, *ranges[key])
            if value is not None:
                figures[f'{key}_pj'] = value * 1e12
    return figures


def search_energy(run, answers, first, last):
    """Supply energy per search over cycles first to last, all of them searches."""
    if not all(answers[k]['kind'] == 'search' for k in range(first, last + 1)):
        return None
    total = energy(run.time, run.vector('i(vsupply)'), run.vector('v(vddm)'),
                   run.rises[first], run.rises[last + 1])
    return total / (last - first + 1)


def read_figures(run, cycles, answers, ranges):
    errors = 0
    access = []
    splits = []
    previous = None
    for k, answer in enumerate(answers):
        if answer['kind'] != 'read':
            continue
        errors += run.q_errors(k, answer['q'])
        strobe = run.strobe_edge(k)
        if strobe is None:
            errors += 1
        else:
            splits.append(run.split_at(strobe))
        if previous is not None:
            for bit in range(BITS):
                new = (answer['q'] >> bit) & 1
                if new == (previous >> bit) & 1:
                    continue
                edge = first_crossing(run.time, run.vector(f'v(q{bit})'), run.half, 1 if new else -1,
                                      run.falls[k], run.rises[k + 1])
                if edge is None:
                    errors += 1
                else:
                    access.append(edge - run.falls[k])
        previous = answer['q']
    figures = {'errors': errors}
    if access:
        figures['access_ns'] = max(access) * 1e9
    if splits and len(splits) == sum(a['kind'] == 'read' for a in answers):
        figures['split_min_v'] = min(splits)
    if ranges.get('powerup'):
        figures.update(powerup_figures(run, cycles, answers))
    return figures


def powerup_figures(run, cycles, answers):
    """Supply current held low from power-up against the idle macro, and the errors of the cycles after it.

    The held-low window closes before RST_B is released, and the idle window
    opens after the clock has stopped low behind a NOP. The power-up state may
    write any word before RST_B has cleared it, so only the words written after
    power-up are judged.
    """
    first = run.rises[0]
    held = run.current(first - HELD_END - WINDOW, first - HELD_END)
    idle = run.current(run.last_fall + IDLE_START, run.last_fall + IDLE_START + WINDOW)
    if idle <= 0:
        raise MeasureError(f'the idle macro draws {idle:.3g} A')
    written = sorted({operation[1] if operation[0] == 'write' else operation[2]
                      for operation in cycles if operation[0] in ('write', 'compact')})
    if not written:
        raise MeasureError('the power-up case writes no word to judge')
    errors = 0
    for k, answer in enumerate(answers):
        if answer['kind'] == 'search':
            errors += run.flag_errors(k, answer, written)
    reads = [k for k, answer in enumerate(answers) if answer['kind'] == 'read']
    if reads:
        errors += run.q_errors(reads[0], answers[reads[0]]['q'])
    last = len(answers) - 1
    errors += run.memory_errors(last, answers[last]['memory'], written)
    return {'held_low_ua': held * 1e6, 'idle_ua': idle * 1e6, 'powerup_ratio': held / idle,
            'powerup_errors': errors}


def compact_figures(run, cycles, answers, ranges):
    errors = 0
    margins = []
    guards = []
    splits = []
    for k, (operation, answer) in enumerate(zip(cycles, answers)):
        if answer['kind'] == 'read':
            errors += run.q_errors(k, answer['q'])
        if answer['kind'] != 'compact':
            continue
        errors += run.memory_errors(k, answer['memory'])
        strobe = run.strobe_edge(k)
        if strobe is not None:
            splits.append(run.split_at(strobe))
        valid = []
        for bit in range(BITS):
            split = np.abs(run.vector(f'v(xmacro.bl{bit})') - run.vector(f'v(xmacro.blb{bit})'))
            valid.append(first_crossing(run.time, split, SENSE_SPLIT, 1, run.falls[k], run.rises[k + 1]))
        if strobe is None or None in valid:
            errors += 1
        else:
            margins.append(strobe - max(valid))

        # WL(X) must be closed before the next P grounds or precharges the lines.
        target = run.vector(f'v(xmacro.wl{operation[2]})')
        opened = first_crossing(run.time, target, run.half, 1, run.falls[k], run.rises[k + 1])
        closed = None if opened is None else first_crossing(run.time, target, WL_CLOSED * run.supply, -1, opened)
        moved = line_moved(run, k + 1)
        if closed is None or moved is None:
            errors += 1
        else:
            guards.append(moved - closed)
    figures = {'errors': errors}
    compacts = sum(a['kind'] == 'compact' for a in answers)
    if margins and len(margins) == compacts:
        figures['d1_margin_ns'] = min(margins) * 1e9
    if guards and len(guards) == compacts:
        figures['wlx_guard_ns'] = min(guards) * 1e9
    if splits and len(splits) == compacts:
        figures['split_min_v'] = min(splits)
    return figures


def line_moved(run, k):
    """First time in the P of cycle k that GND_BL rises or PCH_B falls by a tenth of the supply."""
    stop = run.rises[k + 1] if k + 1 < len(run.rises) else np.inf
    ground = first_crossing(run.time, run.vector('v(xmacro.gnd_bl)'), LINE_EDGE * run.supply, 1,
                            run.rises[k], stop)
    precharge = first_crossing(run.time, run.vector('v(xmacro.pch_b)'), (1 - LINE_EDGE) * run.supply, -1,
                               run.rises[k], stop)
    moved = [t for t in (ground, precharge) if t is not None]
    return min(moved) if moved else None


def handover_figures(run, cycles, answers, ranges):
    errors = 0
    for k, answer in enumerate(answers):
        if answer['kind'] in ('read',):
            errors += run.q_errors(k, answer['q'])
        if answer['kind'] == 'search':
            errors += run.flag_errors(k, answer)
            # MATCH is held through an operation that is not a search
            if k + 1 < len(answers) and answers[k + 1]['kind'] != 'search':
                errors += run.flag_errors(k + 1, answer)
    last = len(answers) - 1
    errors += run.memory_errors(last, answers[last]['memory'])
    return {'errors': errors}


FIGURES = {'search': search_figures, 'read': read_figures,
           'compact': compact_figures, 'handover': handover_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f'usage: check.py {{{",".join(FIGURES)}}}', file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    try:
        words, cycles, ranges = load(name)
        answers = expected(words, cycles)
        run = Run(read_raw(folder / f'{name}.raw'), cycles)
        figures = FIGURES[name](run, cycles, answers, ranges)
    except (MeasureError, ScenarioError) as error:
        print(f'check.py {name}: {error}', file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f'{key} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
