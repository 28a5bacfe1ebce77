import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import crossings  # noqa: E402

PLAIN = """cell_rw tt: supply=1.8, t_wl=1.4379e-09, write_ns=0.12394, write_errors=0, read_bl_drop_mv=1479.7
Not a sign-off. Schematic of carm_cell; runs in build/signoff/blocks.sim.cell_rw/spec
"""
MISMATCH = """write ff_hot vdd=1.62 mismatch: supply=1.62, margin_vdd=0.27405..0.41302(sigma 0.0329), errors=0
row write_margin, met on the schematic: 0.2394672 VDD (at least 0.1) at ff_hot vdd=1.62, 3sigma of 30 samples
"""
MISSED = """sense ss_cold temp=85.0 mismatch: 1 of 30 runs failed: the measure t_q_rise found nothing
row sense_latch, not measured: 1 of 30 runs gave no value: at ss_cold temp=85.0 sample 22
"""


def test_plain_bench_figures():
    result = crossings.parse_output(PLAIN, 'cell_rw')
    assert result.figures['write_ns'] == pytest.approx(0.12394)
    assert result.figures['t_wl'] == pytest.approx(1.4379e-9)
    assert result.misses == []


def test_errors_figure_is_a_miss():
    result = crossings.parse_output(PLAIN.replace('write_errors=0', 'write_errors=2'), 'cell_rw')
    assert result.misses == ['write_errors = 2']


def test_mismatch_row():
    result = crossings.parse_output(MISMATCH, 'write')
    assert result.rows[0][:2] == ('write_margin', 'met on the schematic')
    assert result.rows[0][3] == 'ff_hot vdd=1.62'
    assert result.figures['margin_vdd'] == pytest.approx(0.27405)
    assert result.misses == []


def test_unmeasured_row_is_a_miss():
    result = crossings.parse_output(MISSED, 'sense')
    assert any('sense_latch' in miss for miss in result.misses)


@pytest.mark.parametrize('text', ['', 'Traceback (most recent call last):\n', 'other tt: a=1\n'])
def test_no_figure_is_a_problem(text):
    result = crossings.parse_output(text, 'cell_rw')
    assert result.problems and result.misses


def test_missing_table_figure_is_a_miss():
    run = crossings.Run('carm_cell', crossings.BLOCKS, 'cell_rw', 0, ('write_ns', 'hold_ns'))
    result = crossings.parse_output(PLAIN, 'cell_rw')
    text = crossings.cell(run, result, crossings.CROSSINGS[0])
    assert 'write_ns 0.124' in text and 'miss: missing hold_ns' in text


def test_conditions_of_rows_and_crossings():
    assert crossings.condition('0 bits (at most 0) at ss_cold temp=85.0 sample 22') == 'ss_cold temp=85'
    assert crossings.condition('378 mV (at least 120) at ss_cold, 3sigma of 30 samples') == 'ss_cold'
    assert [crossings.wanted(c) for c in crossings.CROSSINGS] == [
        'ss_cold temp=85', 'ff_hot vdd=1.62', 'ff_hot temp=-40', 'ss_cold', 'ff_hot']


def test_row_at_its_own_setting_is_left_out_of_the_cell():
    text = MISMATCH + 'row write_hot, met on the schematic: 0.2 VDD (at least 0.1) at ff_hot vdd=1.62 temp=85\n'
    run = crossings.Run('carm_cell', crossings.MACRO, 'write', 30, ())
    shown = crossings.cell(run, crossings.parse_output(text, 'write'), crossings.CROSSINGS[1])
    assert 'write_margin' in shown and 'write_hot' not in shown
