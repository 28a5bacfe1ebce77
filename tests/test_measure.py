import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import check  # noqa: E402
from measure import MeasureError, clock_edges, crossings, energy, first_crossing, read_raw  # noqa: E402

SUPPLY = 1.8
PERIOD = 10e-9
START = 1e-9
TIME = np.arange(0, 60e-9, 5e-12)


def ramp(points):
    """Piecewise-linear wave through (time, value) points, held at both ends."""
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def clock(cycles):
    points = [(0, 0)]
    for k in range(cycles + 2):
        rise = START + k * PERIOD
        points += [(rise, 0), (rise + 50e-12, SUPPLY), (rise + PERIOD / 2, SUPPLY), (rise + PERIOD / 2 + 50e-12, 0)]
    return ramp(points)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ['Title: test', 'Plotname: Transient Analysis', 'Flags: real',
             f'No. Variables: {len(names)}', f'No. Points: {points}', 'Variables:']
    lines += [f'\t{k}\t{name}\tvoltage' for k, name in enumerate(names)]
    lines.append('Values:')
    for p in range(points):
        lines.append(f' {p}\t{vectors[names[0]][p]:.9e}')
        lines += [f'\t{vectors[name][p]:.9e}' for name in names[1:]]
    path.write_text('\n'.join(lines) + '\n')


# CROSSINGS AND ENERGY
def test_ramp_crosses_half_at_known_time():
    wave = ramp([(0, 0), (1e-9, 1.0)])
    assert crossings(TIME, wave, 0.5, +1) == pytest.approx([0.5e-9], abs=1e-15)
    assert crossings(TIME, wave, 0.5, -1).size == 0


def test_first_crossing_respects_window_and_edge():
    wave = ramp([(0, 0), (1e-9, 1.0), (2e-9, 1.0), (3e-9, 0.0)])
    assert first_crossing(TIME, wave, 0.5, -1, 0) == pytest.approx(2.5e-9, abs=1e-15)
    assert first_crossing(TIME, wave, 0.5, +1, 1e-9) is None


def test_energy_of_constant_current():
    current = np.full(TIME.size, -1e-3)
    voltage = np.full(TIME.size, SUPPLY)
    assert energy(TIME, current, voltage, 10e-9, 12e-9) == pytest.approx(3.6e-12, rel=1e-6)


def test_clock_starting_high_opens_a_cycle_at_zero():
    started_high = np.where(TIME < START + PERIOD / 2, SUPPLY, clock(4))
    rises, falls = clock_edges(TIME, started_high, SUPPLY)
    assert rises[0] == 0
    assert rises[1] == pytest.approx(START + PERIOD + 25e-12, abs=5e-12)
    assert falls[0] == pytest.approx(START + PERIOD / 2 + 25e-12, abs=5e-12)


# RAW FILES
def test_raw_file_round_trip(tmp_path):
    write_raw(tmp_path / 'a.raw', {'time': TIME[:5], 'v(x)': np.arange(5.0)})
    waves = read_raw(tmp_path / 'a.raw')
    assert waves['v(x)'] == pytest.approx([0, 1, 2, 3, 4])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / 'none.raw')


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / 'bad.raw'
    write_raw(path, {'time': TIME[:5], 'v(x)': np.arange(5.0)})
    path.write_text(path.read_text().replace('Values:', 'Valeurs:'))
    with pytest.raises(MeasureError):
        read_raw(path)
    write_raw(path, {'time': TIME[:5], 'v(x)': np.arange(5.0)})
    path.write_text('\n'.join(path.read_text().splitlines()[:-3]) + '\n')
    with pytest.raises(MeasureError):
        read_raw(path)


# READ ACCESS
def read_waves(delays):
    """Two reads, 0x00 then 0xFF on bit 0 only; bit 0 rises delays[k] after the fall of cycle k."""
    waves = {'time': TIME, 'v(clk)': clock(3), 'v(vddm)': np.full(TIME.size, SUPPLY)}
    fall1 = START + PERIOD + PERIOD / 2 + 25e-12
    waves['v(q0)'] = ramp([(0, 0), (fall1 + delays, 0), (fall1 + delays + 100e-12, SUPPLY)])
    for bit in range(1, 8):
        waves[f'v(q{bit})'] = np.zeros(TIME.size)
    return waves


def test_read_access_known_answer():
    cycles = [('read', 0), ('read', 1)]
    answers = [{'kind': 'read', 'q': 0x00}, {'kind': 'read', 'q': 0x01}]
    run = check.Run(read_waves(1.0e-9), cycles)
    figures = check.read_figures(run, cycles, answers, {})
    assert figures['errors'] == 0
    assert figures['access_ns'] == pytest.approx(1.05, abs=0.01)


def test_read_access_swapped_edge_is_an_error():
    cycles = [('read', 0), ('read', 1)]
    answers = [{'kind': 'read', 'q': 0x01}, {'kind': 'read', 'q': 0x00}]
    figures = check.read_figures(check.Run(read_waves(1.0e-9), cycles), cycles, answers, {})
    assert figures['errors'] > 0


# SEARCH WORST CASE
def search_waves(first, second):
    """Two searches; word 1 misses by one bit and falls first then second after each fall."""
    waves = {'time': TIME, 'v(clk)': clock(3), 'v(vddm)': np.full(TIME.size, SUPPLY),
             'i(vsupply)': np.full(TIME.size, -1e-4)}
    points = [(0, 0)]
    for k, delay in enumerate((first, second)):
        rise = START + k * PERIOD
        fall = rise + PERIOD / 2 + 25e-12
        points += [(rise + 2.9e-9, 0), (rise + 3e-9, SUPPLY), (fall + delay - 50e-12, SUPPLY),
                   (fall + delay + 50e-12, 0)]
    waves['v(match1)'] = ramp(points)
    waves['v(xmacro.xcore.xrow1_ml)'] = waves['v(match1)'] * 0.1
    waves['v(match0)'] = np.full(TIME.size, SUPPLY)
    waves['v(xmacro.xcore.xrow0_ml)'] = np.full(TIME.size, 0.95 * SUPPLY)
    for word in range(2, 16):
        waves[f'v(match{word})'] = np.zeros(TIME.size)
        waves[f'v(xmacro.xcore.xrow{word}_ml)'] = np.zeros(TIME.size)
    return waves


def search_answers():
    answer = {'kind': 'search', 'match': [1] + [0] * 15, 'misses': [0, 1] + [4] * 14}
    return [answer, dict(answer)]


@pytest.mark.parametrize('first, second', [(0.4e-9, 0.8e-9), (0.8e-9, 0.4e-9)])
def test_search_time_is_the_worst_in_either_order(first, second):
    cycles = [('search', 0, 0), ('search', 0, 0)]
    run = check.Run(search_waves(first, second), cycles)
    ranges = {'energy': (0, 1), 'history': (0, 1), 'energy_masked': (1, 1)}
    figures = check.search_figures(run, cycles, search_answers(), ranges)
    assert figures['errors'] == 0
    assert figures['time_ns'] == pytest.approx(0.8, abs=0.01)
    assert figures['history_pct'] == pytest.approx(abs(first - second) / second * 100, rel=0.02)
    assert figures['match_vdd'] == pytest.approx(0.95, abs=1e-3)
    assert figures['energy_pj'] == pytest.approx(1e-4 * SUPPLY * PERIOD * 1e12, rel=0.01)
    assert figures['energy_masked_pj'] == pytest.approx(1e-4 * SUPPLY * PERIOD * 1e12, rel=0.01)


def test_search_without_the_miss_has_no_time():
    cycles = [('search', 0, 0), ('search', 0, 0)]
    waves = search_waves(0.4e-9, 0.4e-9)
    waves['v(match1)'] = np.full(TIME.size, SUPPLY)
    figures = check.search_figures(check.Run(waves, cycles), cycles, search_answers(), {'energy': (0, 1)})
    assert 'time_ns' not in figures
    assert figures['errors'] >= 2


def test_missing_vector_fails():
    cycles = [('read', 0), ('read', 1)]
    waves = read_waves(1e-9)
    del waves['v(q3)']
    with pytest.raises(MeasureError):
        check.read_figures(check.Run(waves, cycles), cycles, [{'kind': 'read', 'q': 0}] * 2, {})


# COMPACT WORD-LINE CLOSING
def compact_waves(closing):
    """One compact of word 1 into word 0, all words 0; WL(0) is below 10% closing after the next rise."""
    waves = {'time': TIME, 'v(clk)': clock(2), 'v(vddm)': np.full(TIME.size, SUPPLY)}
    fall = START + PERIOD / 2 + 25e-12
    rise = START + PERIOD + 25e-12
    waves['v(xmacro.strobe)'] = ramp([(0, 0), (fall + 1e-9, 0), (fall + 1.05e-9, SUPPLY)])
    for bit in range(8):
        waves[f'v(xmacro.bl{bit})'] = np.full(TIME.size, SUPPLY)
        waves[f'v(xmacro.blb{bit})'] = ramp([(0, SUPPLY), (fall + 0.3e-9, SUPPLY), (fall + 0.7e-9, 0)])
    for word in range(16):
        waves[f'v(xmacro.wl{word})'] = np.zeros(TIME.size)
        for bit in range(8):
            waves[f'v(xmacro.xcore.xrow{word}_xcell{bit}_q)'] = np.zeros(TIME.size)
    # falls from 100% to 10% over 0.09 ns, ending at the rise plus closing
    waves['v(xmacro.wl0)'] = ramp([(0, 0), (fall + 1.5e-9, 0), (fall + 1.6e-9, SUPPLY),
                                   (rise + closing - 0.09e-9, SUPPLY), (rise + closing + 0.01e-9, 0)])
    return waves


@pytest.mark.parametrize('closing', [0.3e-9, -0.2e-9])
def test_compact_word_line_closing_known_answer(closing):
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    figures = check.compact_figures(check.Run(compact_waves(closing), cycles), cycles, answers, {})
    assert figures['errors'] == 0
    assert figures['wlx_closed_ns'] == pytest.approx(-closing * 1e9, abs=0.005)
    assert figures['d1_margin_ns'] > 0


def test_compact_word_line_never_opened_is_an_error():
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    waves = compact_waves(0.3e-9)
    waves['v(xmacro.wl0)'] = np.zeros(TIME.size)
    figures = check.compact_figures(check.Run(waves, cycles), cycles, answers, {})
    assert figures['errors'] == 1 and 'wlx_closed_ns' not in figures
