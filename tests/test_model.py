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
from model import slowest_miss, vectors, wire_loads  # noqa: E402

WORDS = [0x5A, 0xA5] + [0x00] * 13 + [0xDA]
CYCLES = [('nop',), ('search', 0x5A, 0x00)]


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


def test_discharge_time_in_and_below_saturation():
    loads = {'v_trip': 0.9, 'v_stack_sat': 0.5, 'i_stack': 100e-6, 'c_match_line': 20e-15}
    assert extract.discharge_time(1.8, loads, 1) == pytest.approx(20e-15 * 0.9 / 100e-6)
    assert extract.discharge_time(1.8, loads, 2) == pytest.approx(20e-15 * 0.9 / 200e-6)
    low = dict(loads, v_trip=0.25)
    expected = 20e-15 * 1.3 / 100e-6 + 20e-15 * 0.5 / 100e-6 * np.log(2)
    assert extract.discharge_time(1.8, low, 1) == pytest.approx(expected)


# MODEL PRINTOUT
def test_slowest_miss_takes_the_single_bit_miss():
    text = 'fall 1 1 0.5\nfall 1 15 0.83\nfall 1 2 0.6\ndone 2\n'
    assert slowest_miss(text, WORDS, CYCLES) == pytest.approx(0.83)


def test_missing_fall_of_a_miss_fails():
    with pytest.raises(MeasureError):
        slowest_miss('fall 1 1 0.5\ndone 2\n', WORDS, CYCLES)


def test_fall_of_a_full_match_fails():
    with pytest.raises(MeasureError):
        slowest_miss('fall 1 15 0.8\nfall 1 0 0.9\ndone 2\n', WORDS, CYCLES)


def test_run_without_its_end_or_with_garbage_fails():
    with pytest.raises(MeasureError):
        slowest_miss('fall 1 15 0.8\n', WORDS, CYCLES)
    with pytest.raises(MeasureError):
        slowest_miss('fall 1 x 0.8\ndone 2\n', WORDS, CYCLES)


def test_vectors_carry_the_operation_and_key():
    lines = vectors(WORDS, CYCLES).splitlines()
    assert lines[0].split()[0] == '5a' and lines[0].split()[15] == 'da'
    assert lines[1] == '0 0 0000 00 00'
    assert lines[2] == '2 0 0000 5a 00'


# WIRES AND PARAMETERS
def test_wire_loads_of_an_extracted_core():
    text = ('.subckt carm_core bl7 wl0\nX0 a b c d sky130_fd_pr__nfet_01v8\n'
            'C0 bl7 VSS 10f\nC1 bl7 xrow15_ml 2f\nC2 xrow15_ml VSS 5f\nC3 wl0 VSS 12.5f\n.ends\n')
    wires, extracted = wire_loads(text)
    assert extracted
    assert wires == pytest.approx({'bl_ff': 12.0, 'ml_ff': 7.0, 'wl_ff': 12.5})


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
