import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
sys.path.insert(0, str(ROOT / 'model'))

import extract  # noqa: E402
import parameters  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import (check_case, comparison, latest_falls, latest_split, model_printout, model_times,  # noqa: E402
                   split_time, vectors, wire_loads)
from scenarios import expected  # noqa: E402

# Against the key 0x5A with the low nibble masked: words 0 and 1 match, word
# 15 misses one bit, words 3 and 14 two, word 13 four and the rest three.
WORDS = [0x5A, 0x55, 0x2E, 0x00] + [0x2E] * 9 + [0xA5, 0x9A, 0xDA]
CYCLES = [('search', 0x5A, 0x0F), ('read', 15)]
ANSWERS = expected(WORDS, CYCLES)


# CAPACITANCE BY CHARGE
def test_charged_line_gives_its_capacitance():
    time = np.linspace(0, 5e-9, 5001)
    volts = np.clip(20e-6 * time / 40e-15, 0, 1.8)
    assert extract.charged(time, volts, 1.8, 20e-6) == pytest.approx(40e-15, rel=1e-3)


def test_discharged_line_gives_its_capacitance():
    time = np.linspace(0, 5e-9, 5001)
    volts = np.clip(1.8 - 20e-6 * time / 25e-15, 0, 1.8)
    assert extract.charged(time, volts, 1.8, 20e-6, 0.45, 0.95) == pytest.approx(25e-15, rel=1e-3)


def test_line_that_never_charges_fails():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        extract.charged(time, np.full(101, 0.1), 1.8, 20e-6)


# STACK, TRIP
def ramp_waves(current_of, read=50e-6):
    time = np.linspace(0, 5e-9, 501)
    volts = np.where(time < 0.2e-9, 1.8, 1.8 * (5e-9 - time) / 4.8e-9)
    return {'time': time, 'v(stack_ml)': volts, 'i(vstack)': -current_of(volts),
            'i(vread)': np.full(501, -read), 'v(vdd)': np.full(501, 1.8)}


def test_stack_current_saturation_level_and_read_current():
    figures = extract.stack_figures(ramp_waves(lambda v: 100e-6 * np.minimum(v / 0.5, 1.0)))
    assert figures['i_stack'] == pytest.approx(100e-6)
    assert figures['v_stack_sat'] == pytest.approx(0.5, rel=1e-3)
    assert figures['i_cell'] == pytest.approx(50e-6)


def test_stack_with_the_wrong_sign_or_a_dead_cell_fails():
    with pytest.raises(MeasureError):
        extract.stack_figures(ramp_waves(lambda v: -1e-4 * v))
    with pytest.raises(MeasureError):
        extract.stack_figures(ramp_waves(lambda v: 1e-4 * np.minimum(v / 0.5, 1.0), read=-1e-6))


def test_stack_sweep_that_is_not_a_ramp_fails():
    waves = ramp_waves(lambda v: 1e-4 * v)
    waves['v(stack_ml)'] = np.full(501, 1.8)
    with pytest.raises(MeasureError):
        extract.stack_figures(waves)


def test_trip_level_of_the_flag():
    volts = np.linspace(0, 1.8, 181)
    match = np.where(volts > 0.8, 1.8, 0.0)
    waves = {'v(trip_ml)': volts, 'v(trip_match)': match, 'v(vdd)': np.full(181, 1.8)}
    assert extract.trip_level(waves) == pytest.approx(0.8, abs=0.011)


# STACK ONSET AND KICK
def kicked_line():
    """1.8 V to 1 ns, up to 1.85 V at 1.2 ns, then down at 2 V/ns."""
    time = np.linspace(0, 3e-9, 3001)
    volts = np.interp(time, [0, 1e-9, 1.2e-9, 2.2e-9], [1.8, 1.8, 1.85, -0.15])
    return time, volts


def test_stack_onset_is_the_first_drop_below_the_peak():
    time, volts = kicked_line()
    onset, top, peak = extract.stack_onset(time, volts, 0.5e-9, 1.675e-9)
    assert onset == pytest.approx(1.21e-9, abs=1e-13)
    assert top == pytest.approx(1.2e-9)
    assert peak == pytest.approx(1.85)


def test_line_that_never_falls_from_its_peak_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasureError):
        extract.stack_onset(time, np.interp(time, [0, 1e-9, 3e-9], [1.8, 1.8, 1.9]), 0.5e-9, 2e-9)


def test_masked_kick_at_the_peak_delay():
    time = np.linspace(0, 3e-9, 3001)
    volts = np.interp(time, [0, 1e-9, 1.5e-9], [1.8, 1.8, 1.86])
    assert extract.masked_kick(time, volts, 1e-9, 3e-9, 0.25e-9, 0.9) == pytest.approx(0.03, abs=1e-6)
    assert extract.masked_kick(time, volts, 1e-9, 3e-9, 1e-9, 0.9) == pytest.approx(0.06, abs=1e-6)


def test_masked_line_that_falls_or_a_delay_outside_the_cycle_fails():
    time, volts = kicked_line()
    with pytest.raises(MeasureError):
        extract.masked_kick(time, volts, 0.5e-9, 3e-9, 0.7e-9, 0.9)
    flat = np.full(time.size, 1.8)
    with pytest.raises(MeasureError):
        extract.masked_kick(time, flat, 0.5e-9, 3e-9, 3e-9, 0.9)


# BIT-LINE SPLIT
def split_lines():
    """Both lines at 1.8 V, BLB falling at 1 V/ns from 1 ns."""
    time = np.linspace(0, 3e-9, 3001)
    return time, np.full(time.size, 1.8), np.interp(time, [0, 1e-9, 2e-9], [1.8, 1.8, 0.8])


def test_split_of_a_stored_one_known_answer():
    time, bl, blb = split_lines()
    assert split_time(time, bl, blb, 1, 0.5e-9, 3e-9) == pytest.approx(1.1e-9, abs=1e-13)
    assert split_time(time, blb, bl, 0, 0.5e-9, 3e-9) == pytest.approx(1.1e-9, abs=1e-13)


def test_split_the_wrong_way_or_outside_the_window_fails():
    time, bl, blb = split_lines()
    with pytest.raises(MeasureError):
        split_time(time, bl, blb, 0, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        split_time(time, bl, blb, 1, 0.5e-9, 1.05e-9)


# MODEL PRINTOUT AND WORST TIMES
def falls(two_bit=(0.90, 0.93)):
    times = {(0, word): 0.88 for word in range(2, 13)}
    times.update({(0, 3): two_bit[0], (0, 14): two_bit[1], (0, 13): 0.85, (0, 15): 1.01})
    return times


@pytest.mark.parametrize('two_bit', [(0.90, 0.93), (0.93, 0.90)])
def test_latest_falls_take_the_worst_of_each_count_in_either_order(two_bit):
    assert latest_falls(falls(two_bit), ANSWERS, 'model') == pytest.approx({1: 1.01, 2: 0.93, 4: 0.85})


def test_missing_fall_of_a_miss_fails():
    times = falls()
    del times[0, 7]
    with pytest.raises(MeasureError):
        latest_falls(times, ANSWERS, 'model')


def test_fall_of_a_match_through_the_mask_fails():
    with pytest.raises(MeasureError):
        latest_falls({**falls(), (0, 1): 0.9}, ANSWERS, 'model')


def test_case_without_a_four_bit_miss_fails():
    answers = expected([0x5A] * 15 + [0xDA], CYCLES)
    with pytest.raises(MeasureError):
        latest_falls({(0, 15): 1.0}, answers, 'model')


@pytest.mark.parametrize('splits', [{1: 0.50, 3: 0.54}, {1: 0.54, 3: 0.50}])
def test_latest_split_in_either_order(splits):
    answers = expected(WORDS, CYCLES + [('nop',), ('read', 14)])
    assert latest_split(splits, answers, 'model') == pytest.approx(0.54)


def test_missing_split_fails():
    with pytest.raises(MeasureError):
        latest_split({}, ANSWERS, 'model')


def test_printout_gives_falls_and_splits():
    text = 'fall -1 0 0.0000\nfall 0 15 1.0100\nsplit 1 0.5030\ndone 2\n'
    assert model_printout(text) == ({(-1, 0): 0.0, (0, 15): 1.01}, {1: 0.503})


def test_run_without_its_end_or_with_garbage_fails():
    for text in ('fall 0 15 0.8\n', 'fall 0 x 0.8\ndone 2\n', 'split 1\ndone 2\n',
                 'fall 0 15 0.8 9\ndone 2\n', 'error word 3 missing\ndone 2\n'):
        with pytest.raises(MeasureError):
            model_printout(text)


def test_comparison_known_answer():
    figures = comparison({1: 1.1, 2: 0.9, 4: 0.8}, 0.45, {1: 1.0, 2: 1.0, 4: 0.8}, 0.5)
    assert figures['search_error_pct'] == pytest.approx(10.0)
    assert figures['miss2_error_pct'] == pytest.approx(10.0)
    assert figures['miss4_error_pct'] == pytest.approx(0.0)
    assert figures['split_error_pct'] == pytest.approx(10.0)
    assert figures['miss1_model_ns'] == 1.1 and figures['split_transistor_ns'] == 0.5


def test_comparison_with_no_time_fails():
    with pytest.raises(MeasureError):
        comparison({1: 1.0, 2: 0.9, 4: 0.8}, 0.45, {1: 1.0, 2: 0.0, 4: 0.8}, 0.5)


def test_case_needs_a_masked_match_a_mixed_read_and_each_count():
    check_case(WORDS, CYCLES)
    with pytest.raises(MeasureError):
        check_case(WORDS[:1] + [0x2E] + WORDS[2:], CYCLES)
    with pytest.raises(MeasureError):
        check_case(WORDS, CYCLES[:1])
    with pytest.raises(MeasureError):
        check_case(WORDS, [CYCLES[0], ('read', 3)])
    with pytest.raises(MeasureError):
        check_case(WORDS[:13] + [0x2E] + WORDS[14:], CYCLES)


# MODEL EQUATIONS
def test_model_times_known_answer(tmp_path):
    # Saturation below the trip keeps each line's fall linear, so a line falls
    # from 1.8 + 0.04 + 0.4 * 4 / 8 - 0.02 = 2.02 V at 0.5 mV/ps a stack. The
    # 5 ps integration step may add up to one step.
    values = {'vdd': 1.8, 't_search_enable': 0.2e-9, 't_search_line': 0.2e-9, 't_stack_on': 0.05e-9,
              'v_kick_release': 0.04, 'v_kick_lines': 0.4, 'v_onset': 0.02, 'c_match_line': 20e-15,
              'i_stack': 100e-6, 'v_stack_sat': 0.2, 'v_trip': 0.91, 't_flag': 0.15e-9, 't_flag_open': 2e-9,
              't_word_line': 0.4e-9, 'i_cell': 100e-6, 'c_bit_line': 40e-15, 't_strobe': 1e-9, 't_sense': 0.2e-9,
              't_delayed_write': 1.5e-9}
    parameters.write(values, tmp_path)
    misses, split = model_times(tmp_path, WORDS, CYCLES)
    for count in (1, 2, 4):
        fall = 0.45 + 1.11 * 20e-15 / (count * 100e-6) * 1e9 + 0.15
        assert fall <= misses[count] <= fall + 0.0051
    assert split == pytest.approx(0.4 + 0.1 * 40e-15 / 100e-6 * 1e9, abs=1e-4)


def test_vectors_carry_the_operation_and_key():
    lines = vectors(WORDS, CYCLES).splitlines()
    assert lines[0].split()[0] == '5a' and lines[0].split()[15] == 'da'
    assert lines[1] == '2 0 0000 5a 0f'
    assert lines[2] == '8 f 0000 5a 0f'


# WIRES AND PARAMETERS
def test_wire_loads_of_an_extracted_core():
    text = ('.subckt carm_core bl7 wl0\nX0 a b c d sky130_fd_pr__nfet_01v8\n'
            'C0 bl7 VSS 10f\nC1 BL7 xrow15_ml 2f\nC2 xrow15_ml VSS 5f\nC3 wl0 VSS 12.5f\n'
            'C4 PCHML_B xrow15_ml 0.2f\nC5 xrow15_ml PCHML_B 0.1f\nC6 FLAGEN VSS 30f\nC7 xrow14_ml PCHML_B 0.3f\n.ends\n')
    wires, extracted = wire_loads(text)
    assert extracted
    coupled = wires.pop('ml_coupling_ff')
    assert wires == pytest.approx({'bl_ff': 12.0, 'ml_ff': 7.3, 'wl_ff': 12.5, 'pchml_b_ff': 0.6, 'flagen_ff': 30.0})
    assert coupled == pytest.approx({'bl7': 2.0, 'pchml_b': 0.3})


def test_extracted_core_without_a_net_fails():
    with pytest.raises(MeasureError):
        wire_loads('.subckt carm_core bl7\nC0 bl7 VSS 10f\n.ends\n')


def test_parameter_include_and_record(tmp_path):
    parameters.write({'vdd': 1.62, 'i_stack': 8.1e-5}, tmp_path)
    text = (tmp_path / 'model_parameters.svh').read_text()
    assert text == '  .vdd(1.620000e+00)\n, .i_stack(8.100000e-05)\n'
    assert parameters.read(tmp_path / 'model_parameters.json') == {'vdd': 1.62, 'i_stack': 8.1e-5}


def test_unknown_or_garbled_parameter_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.include_text({'c_match': 1e-15})
    with pytest.raises(parameters.ParameterError):
        parameters.include_text({'vdd': 'high'})
    (tmp_path / 'bad.json').write_text('{"vdd": 1.8')
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / 'bad.json')
    (tmp_path / 'nan.json').write_text(json.dumps({'vdd': float('nan')}))
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / 'nan.json')
