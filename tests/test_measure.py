import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import check  # noqa: E402
from measure import MeasureError, clock_edges, crossings, energy, first_crossing, mean, read_raw  # noqa: E402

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
def read_waves(delays, splits=(0.6, 0.6)):
    """Two reads, 0x00 then 0x01; bit 0 rises delays after the fall of cycle 1.

    STROBE rises 0.8 ns after each fall, and BLB3 has fallen by splits[k] there,
    more than any other line.
    """
    waves = {'time': TIME, 'v(clk)': clock(3), 'v(vddm)': np.full(TIME.size, SUPPLY)}
    fall1 = START + PERIOD + PERIOD / 2 + 25e-12
    waves['v(q0)'] = ramp([(0, 0), (fall1 + delays, 0), (fall1 + delays + 100e-12, SUPPLY)])
    for bit in range(1, 8):
        waves[f'v(q{bit})'] = np.zeros(TIME.size)
    strobe, low = [(0, 0)], [(0, SUPPLY)]
    for k, split in enumerate(splits):
        fall = START + k * PERIOD + PERIOD / 2 + 25e-12
        strobe += [(fall + 0.775e-9, 0), (fall + 0.825e-9, SUPPLY), (fall + 1.5e-9, SUPPLY), (fall + 1.55e-9, 0)]
        low += [(fall, SUPPLY), (fall + 0.8e-9, SUPPLY - split), (fall + 2e-9, SUPPLY - split), (fall + 2.1e-9, SUPPLY)]
    waves['v(xmacro.strobe)'] = ramp(strobe)
    for bit in range(8):
        waves[f'v(xmacro.bl{bit})'] = np.full(TIME.size, SUPPLY)
        waves[f'v(xmacro.blb{bit})'] = ramp(low) if bit == 3 else np.full(TIME.size, SUPPLY - 1.0)
    return waves


def test_read_access_known_answer():
    cycles = [('read', 0), ('read', 1)]
    answers = [{'kind': 'read', 'q': 0x00}, {'kind': 'read', 'q': 0x01}]
    run = check.Run(read_waves(1.0e-9), cycles)
    figures = check.read_figures(run, cycles, answers, {})
    assert figures['errors'] == 0
    assert figures['access_ns'] == pytest.approx(1.05, abs=0.01)


@pytest.mark.parametrize('splits', [(0.4, 0.9), (0.9, 0.4)])
def test_read_split_is_the_least_in_either_order(splits):
    cycles = [('read', 0), ('read', 1)]
    answers = [{'kind': 'read', 'q': 0x00}, {'kind': 'read', 'q': 0x01}]
    figures = check.read_figures(check.Run(read_waves(1.0e-9, splits), cycles), cycles, answers, {})
    assert figures['split_min_v'] == pytest.approx(0.4, abs=0.005)


def test_read_without_a_strobe_is_an_error():
    cycles = [('read', 0), ('read', 1)]
    answers = [{'kind': 'read', 'q': 0x00}, {'kind': 'read', 'q': 0x01}]
    waves = read_waves(1.0e-9)
    waves['v(xmacro.strobe)'] = np.zeros(TIME.size)
    figures = check.read_figures(check.Run(waves, cycles), cycles, answers, {})
    assert figures['errors'] == 2 and 'split_min_v' not in figures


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


# MATCH HELD THROUGH A READ
def handover_waves(drop):
    """A search that matches word 0 only, then a read of 0x00; MATCH0 falls 2 ns into the read if drop."""
    waves = {'time': TIME, 'v(clk)': clock(3), 'v(vddm)': np.full(TIME.size, SUPPLY)}
    read_start = START + PERIOD
    waves['v(match0)'] = ramp([(0, SUPPLY), (read_start + 2e-9, SUPPLY), (read_start + 2.1e-9, 0 if drop else SUPPLY)])
    for word in range(1, 16):
        waves[f'v(match{word})'] = np.zeros(TIME.size)
    for bit in range(8):
        waves[f'v(q{bit})'] = np.zeros(TIME.size)
        for word in range(16):
            waves[f'v({check.cell_node(word, bit, "q")})'] = np.zeros(TIME.size)
    return waves


@pytest.mark.parametrize('drop, errors', [(False, 0), (True, 1)])
def test_handover_counts_a_flag_lost_in_the_next_read(drop, errors):
    words = [0] * 16
    cycles = [('search', 0, 0), ('read', 3)]
    answers = check.expected(words, cycles)
    answers[0]['match'] = [1] + [0] * 15
    run = check.Run(handover_waves(drop), cycles)
    assert check.handover_figures(run, cycles, answers, {})['errors'] == errors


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
    # PCH_B passes 0.9 VDD 0.46 ns after the rise; GND_BL stays low
    waves['v(xmacro.pch_b)'] = ramp([(0, SUPPLY), (rise + 0.45e-9, SUPPLY), (rise + 0.55e-9, 0)])
    waves['v(xmacro.gnd_bl)'] = np.zeros(TIME.size)
    return waves


@pytest.mark.parametrize('closing', [0.3e-9, -0.2e-9])
def test_compact_word_line_guard_known_answer(closing):
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    figures = check.compact_figures(check.Run(compact_waves(closing), cycles), cycles, answers, {})
    assert figures['errors'] == 0
    assert figures['wlx_guard_ns'] == pytest.approx(0.46 - closing * 1e9, abs=0.005)
    assert figures['d1_margin_ns'] > 0
    assert figures['split_min_v'] == pytest.approx(SUPPLY, abs=0.01)


def test_compact_guard_takes_the_first_line_to_move():
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    waves = compact_waves(0.1e-9)
    rise = START + PERIOD + 25e-12
    # GND_BL passes 0.1 VDD 0.3 ns after the rise, ahead of PCH_B
    waves['v(xmacro.gnd_bl)'] = ramp([(0, 0), (rise + 0.25e-9, 0), (rise + 0.35e-9, SUPPLY * 0.2)])
    figures = check.compact_figures(check.Run(waves, cycles), cycles, answers, {})
    assert figures['wlx_guard_ns'] == pytest.approx(0.2, abs=0.005)


def test_compact_guard_without_a_line_edge_is_an_error():
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    waves = compact_waves(0.3e-9)
    waves['v(xmacro.pch_b)'] = np.full(TIME.size, SUPPLY)
    figures = check.compact_figures(check.Run(waves, cycles), cycles, answers, {})
    assert figures['errors'] == 1 and 'wlx_guard_ns' not in figures


def test_compact_word_line_never_opened_is_an_error():
    cycles = [('compact', 1, 0)]
    answers = [{'kind': 'compact', 'q': 0, 'memory': [0] * 16}]
    waves = compact_waves(0.3e-9)
    waves['v(xmacro.wl0)'] = np.zeros(TIME.size)
    figures = check.compact_figures(check.Run(waves, cycles), cycles, answers, {})
    assert figures['errors'] == 1 and 'wlx_guard_ns' not in figures


# POWER-UP
def test_mean_of_a_step():
    values = ramp([(0, 0), (10e-9, 0), (10.001e-9, 2.0)])
    assert mean(TIME, values, 5e-9, 15e-9) == pytest.approx(1.0, abs=0.001)
    with pytest.raises(MeasureError):
        mean(TIME, values, 50e-9, 70e-9)


def powerup_waves(held, idle):
    """CLK low for 20 ns, then two cycles, then low; held and idle supply currents in A."""
    rise = 21e-9
    points = [(0, 0)]
    for k in range(3):
        start = rise + k * PERIOD
        points += [(start, 0), (start + 50e-12, SUPPLY), (start + PERIOD / 2, SUPPLY), (start + PERIOD / 2 + 50e-12, 0)]
    last_fall = rise + 2 * PERIOD + PERIOD / 2
    current = ramp([(0, -held), (rise - 1e-9, -held), (rise - 0.9e-9, -1e-3), (last_fall + 0.5e-9, -1e-3),
                    (last_fall + 0.6e-9, -idle)])
    waves = {'time': TIME, 'v(clk)': ramp(points), 'v(vddm)': np.full(TIME.size, SUPPLY), 'i(vsupply)': current}
    for bit in range(8):
        waves[f'v(q{bit})'] = np.zeros(TIME.size)
    for word in range(16):
        waves[f'v(match{word})'] = np.full(TIME.size, SUPPLY if word == 3 else 0.0)
        for bit in range(8):
            waves[f'v(xmacro.xcore.xrow{word}_xcell{bit}_q)'] = np.zeros(TIME.size)
    return waves


@pytest.mark.parametrize('held, idle', [(1e-6, 2e-6), (4e-6, 2e-6)])
def test_powerup_current_known_answer(held, idle):
    cycles = [('write', 3, 0x00), ('search', 0x00, 0x00)]
    answers = [{'kind': 'write', 'memory': [0xFF] * 16}, {'kind': 'search', 'match': [0] * 16, 'memory': [0xFF] * 16}]
    answers[0]['memory'][3] = answers[1]['memory'][3] = 0x00
    answers[1]['match'][3] = 1
    run = check.Run(powerup_waves(held, idle), cycles)
    figures = check.powerup_figures(run, cycles, answers)
    assert figures['held_low_ua'] == pytest.approx(held * 1e6, rel=0.01)
    assert figures['idle_ua'] == pytest.approx(idle * 1e6, rel=0.01)
    assert figures['powerup_ratio'] == pytest.approx(held / idle, rel=0.02)
    # only the written word is judged, and it is right
    assert figures['powerup_errors'] == 0


def test_powerup_wrong_written_word_counts():
    cycles = [('write', 3, 0x01), ('search', 0x01, 0x00)]
    answers = [{'kind': 'write', 'memory': [0] * 16}, {'kind': 'search', 'match': [0] * 16, 'memory': [0] * 16}]
    answers[0]['memory'][3] = answers[1]['memory'][3] = 0x01
    answers[1]['match'][3] = 1
    figures = check.powerup_figures(check.Run(powerup_waves(1e-6, 1e-6), cycles), cycles, answers)
    assert figures['powerup_errors'] == 1


def test_powerup_without_idle_current_fails():
    cycles = [('write', 3, 0x00), ('search', 0x00, 0x00)]
    answers = [{'kind': 'write', 'memory': [0] * 16}, {'kind': 'search', 'match': [1] * 16, 'memory': [0] * 16}]
    with pytest.raises(MeasureError):
        check.powerup_figures(check.Run(powerup_waves(1e-6, 0.0), cycles), cycles, answers)
