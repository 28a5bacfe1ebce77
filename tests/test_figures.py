import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402
from scenarios import expected, load  # noqa: E402
from test_measure import SUPPLY, TIME, clock, ramp, write_raw  # noqa: E402


def write_table(folder, rows):
    (folder / 'spec').mkdir(parents=True, exist_ok=True)
    lines = ['row,where,value,unit,netlist'] + [f'{row},{where},{value},ns,schematic' for row, where, value in rows]
    path = folder / 'spec' / 'values.csv'
    path.write_text('\n'.join(lines) + '\n')
    return path


# PRINTED FIGURES
def test_printed_figures_reads_named_values(tmp_path):
    log = tmp_path / 'run.log'
    log.write_text('No. of Data Rows : 3800\nsupply              =  1.800000e+00\nsplit_v = 0.525108\nerrors = 0\n')
    assert figures.printed_figures(log, ['supply', 'split_v']) == {'supply': 1.8, 'split_v': 0.525108}


def test_printed_figures_fails_on_missing_garbled_or_repeated(tmp_path):
    log = tmp_path / 'run.log'
    with pytest.raises(FigureError, match='No such file'):
        figures.printed_figures(log, ['errors'])
    log.write_text('errors = nan\n')
    with pytest.raises(FigureError, match='no errors'):
        figures.printed_figures(log, ['errors'])
    log.write_text('errors = 0\nerrors = 1\n')
    with pytest.raises(FigureError, match='twice'):
        figures.printed_figures(log, ['errors'])


# SIGNOFF TABLES AND REPORT
def test_one_value_of_a_row(tmp_path):
    table = write_table(tmp_path, [('search_time', 'ss_cold temp=85', 1.52), ('search_time_2ns', 'ss_cold temp=85', 1.52)])
    assert figures.one_value(table, 'search_time') == 1.52


def test_row_values_fail_on_missing_row_garbled_value_or_no_table(tmp_path):
    table = write_table(tmp_path, [('miss_level', 'tt', 2e-6)])
    with pytest.raises(FigureError, match='no search_time'):
        figures.row_values(table, 'search_time')
    table = write_table(tmp_path, [('search_time', 'tt', 'fast')])
    with pytest.raises(FigureError, match='fast'):
        figures.row_values(table, 'search_time')
    table.write_text('no table here\n')
    with pytest.raises(FigureError, match='not a table'):
        figures.row_values(table, 'search_time')
    table = write_table(tmp_path, [('search_time', 'tt', 1.0), ('search_time', 'ss_cold', 1.6)])
    with pytest.raises(FigureError, match='2 values'):
        figures.one_value(table, 'search_time')


def report(folder, worst, corners):
    write_table(folder, [('search_time', corner, value) for corner, value in corners.items()])
    path = folder / 'report.json'
    path.write_text(json.dumps({'name': 'sukmatch', 'verdict': 'OPEN', 'figures': {'spec.search_time': worst},
                                'checks': {'spec': {'status': 'pass'}}}))
    return path


def test_report_corners_by_corner(tmp_path):
    times = {'tt': 1.02, 'ss_cold': 1.60, 'ff_hot': 0.763, 'sf_cold': 1.33, 'fs_hot': 1.27}
    values, verdict = figures.report_corners(report(tmp_path, 1.60, times), 'search_time')
    assert values == times and verdict == 'OPEN'


def test_report_corners_fail_on_stale_table_missing_corner_or_garbled_report(tmp_path):
    times = {'tt': 1.02, 'ss_cold': 1.60, 'ff_hot': 0.763, 'sf_cold': 1.33, 'fs_hot': 1.27}
    with pytest.raises(FigureError, match='its table has 1.6'):
        figures.report_corners(report(tmp_path, 0.80, times), 'search_time')
    del times['fs_hot']
    with pytest.raises(FigureError, match='no value at fs_hot'):
        figures.report_corners(report(tmp_path, 1.60, times), 'search_time')
    (tmp_path / 'report.json').write_text('{"figures": ')
    with pytest.raises(FigureError, match='not JSON'):
        figures.report_corners(tmp_path / 'report.json', 'search_time')
    with pytest.raises(FigureError, match='No such file'):
        figures.report_corners(tmp_path / 'none' / 'report.json', 'search_time')


# SENSE SAMPLES AND ENERGY
def write_sample(folder, number, out_one, outb_one, out_zero, outb_zero):
    run = folder / f'sf_cold_sample_{number}'
    run.mkdir(parents=True)
    (run / 'run.log').write_text(f'out_one = {out_one}\noutb_one = {outb_one}\nout_zero = {out_zero}\n'
                                 f'outb_zero = {outb_zero}\nline_split_v = 0.1\nerrors = 0\n')


def test_sense_splits_are_signed_by_polarity(tmp_path):
    write_sample(tmp_path, 1, 1.35, 0.82, 0.87, 1.50)
    write_sample(tmp_path, 2, 0.90, 1.10, 0.87, 1.50)
    samples = figures.sense_samples(tmp_path, 'sf_cold', 2)
    assert samples[0]['split_one'] == pytest.approx(0.53)
    assert samples[0]['split_zero'] == pytest.approx(0.63)
    assert samples[1]['split_one'] == pytest.approx(-0.20)


def test_sense_samples_fail_when_one_is_missing(tmp_path):
    write_sample(tmp_path, 1, 1.35, 0.82, 0.87, 1.50)
    with pytest.raises(FigureError, match='sample_2'):
        figures.sense_samples(tmp_path, 'sf_cold', 2)


ENERGY = {'timing': 1.17, 'replica': 0.02, 'decoder': 0.03, 'wordline': 0.02, 'core': 2.70,
          'prewr': 1.78, 'sense': 0.02, 'unmetered': 0.01}


def test_energy_parts_add_to_the_total(tmp_path):
    log = tmp_path / 'post.log'
    log.write_text(''.join(f'{name}_pj = {value}\n' for name, value in ENERGY.items()) + 'total_pj = 5.75\n')
    parts, total = figures.energy_parts(log)
    assert parts['core'] == 2.70 and total == 5.75


def test_energy_parts_fail_when_they_do_not_add_up_or_a_block_is_missing(tmp_path):
    log = tmp_path / 'post.log'
    log.write_text(''.join(f'{name}_pj = {value}\n' for name, value in ENERGY.items()) + 'total_pj = 11.5\n')
    with pytest.raises(FigureError, match='add to'):
        figures.energy_parts(log)
    log.write_text('core_pj = 2.70\ntotal_pj = 2.70\n')
    with pytest.raises(FigureError, match='timing_pj'):
        figures.energy_parts(log)


def test_limits_come_from_the_specification():
    assert figures.limit('search_time', 'max') == 3.0
    assert figures.limit('search_energy', 'max') == 6.0
    with pytest.raises(FigureError):
        figures.limit('search_time', 'min')


# CYCLES OF THE CASES
def test_cycles_chosen_from_the_cases():
    words, cycles, _ = load('search')
    assert figures.search_cycle(expected(words, cycles)) == (2, 0, 15)
    words, cycles, _ = load('read')
    assert figures.read_cycle(expected(words, cycles)) == 3
    words, cycles, _ = load('compact')
    assert figures.compact_cycle(words, cycles, expected(words, cycles)) == (0, 15, 14, 0x55)


def test_cycles_fail_when_the_case_has_none():
    words = [0] * 16
    cycles = [('read', 0), ('read', 1)]
    with pytest.raises(FigureError):
        figures.read_cycle(expected(words, cycles))
    with pytest.raises(FigureError):
        figures.search_cycle(expected(words, [('search', 0xFF, 0)]))
    with pytest.raises(FigureError):
        figures.compact_cycle(words, [('compact', 1, 0)], expected(words, [('compact', 1, 0)]))


# WAVES
def test_delay_from_clock_fall(tmp_path):
    # Cycle 1 falls at 16 ns (plus the 25 ps to the clock's 50% point), and the
    # flag falls through 50% 1.2 ns after that.
    fall = 16.025e-9
    flag = ramp([(0, SUPPLY), (fall + 1.1e-9, SUPPLY), (fall + 1.3e-9, 0)])
    raw = tmp_path / 'search.raw'
    write_raw(raw, {'time': TIME, 'v(clk)': clock(4), 'v(vddm)': np.full(TIME.size, SUPPLY), 'v(match15)': flag})
    waves = figures.Waves(raw, 3)
    assert waves.delay('v(match15)', -1, 1) == pytest.approx(1.2e-9, abs=2e-12)
    with pytest.raises(FigureError, match='does not cross'):
        waves.delay('v(match15)', +1, 1)
    with pytest.raises(FigureError, match='not saved'):
        waves['v(match0)']


def test_waves_fail_on_a_garbled_raw_file(tmp_path):
    raw = tmp_path / 'search.raw'
    raw.write_text('Title: test\nNo. Variables: 3\n')
    with pytest.raises(FigureError):
        figures.Waves(raw, 3)
    with pytest.raises(FigureError):
        figures.Waves(tmp_path / 'missing.raw', 3)
