import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import energy  # noqa: E402
from measure import MeasureError  # noqa: E402

SUBCKT = """.subckt top A Y VDD VSS
xfirst A n1 VDD VSS inverter
+
xsecond n1 Y VDD VSS inverter
cload Y VSS 1f
.ends
"""
BLOCKS = [(r'xfirst', 'first'), (r'xsecond', 'second')]


def test_meter_in_each_listed_supply():
    text = energy.metered(SUBCKT, BLOCKS)
    assert 'xfirst A n1 vdd_first VSS inverter' in text
    assert 'xsecond n1 Y vdd_second VSS inverter' in text
    assert 'rmeter_first VDD vdd_first 0.01' in text and 'rmeter_second VDD vdd_second 0.01' in text
    assert text.index('rmeter_second') < text.index('.ends')


def test_missing_instance_fails():
    with pytest.raises(ValueError):
        energy.metered(SUBCKT, BLOCKS + [(r'xthird', 'third')])


def test_instance_without_supply_fails():
    with pytest.raises(ValueError):
        energy.metered(SUBCKT.replace('n1 VDD VSS inverter\n+', 'n1 VSS inverter\n+'), BLOCKS)


def waves(currents, cycles=4):
    """Clock of 10 ns from a high start, 1.8 V supply, constant block currents in A."""
    time = np.arange(0, (cycles + 0.5) * 10e-9, 5e-12)
    clock = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    data = {'time': time, 'v(clk)': clock, 'v(vddm)': np.full(time.size, 1.8)}
    total = 0.0
    for block, names in energy.meters().items():
        for name in names:
            data[name] = np.full(time.size, currents.get(block, 0.0) / len(names))
        total += currents.get(block, 0.0)
    data['i(vsupply)'] = np.full(time.size, -total)
    return data


def test_block_energy_known_answer():
    # 1 mA into the core and 2 mA shared by the eight line drivers over 10 ns at 1.8 V.
    figures = energy.block_energies(waves({'core': 1e-3, 'prewr': 2e-3}), 1, 2)
    assert figures['core'] == pytest.approx(18e-12, rel=0.01)
    assert figures['prewr'] == pytest.approx(36e-12, rel=0.01)
    assert figures['sense'] == pytest.approx(0.0, abs=1e-15)
    assert figures['total'] == pytest.approx(54e-12, rel=0.01)


def test_missing_meter_fails():
    data = waves({'core': 1e-3})
    del data['i(@r.xmacro.xcolumn3.rmeter_sense[i])']
    with pytest.raises(MeasureError):
        energy.block_energies(data, 1, 2)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        energy.block_energies(waves({'core': 1e-3}, cycles=2), 1, 3)


def test_saved_names_are_device_currents(tmp_path):
    energy.write_netlist(tmp_path)
    saved = (tmp_path / 'energy.save').read_text()
    assert '@r.xmacro.rmeter_core[i]' in saved and 'i(@r' not in saved
    assert saved.count('rmeter_prewr[i]') == 8
