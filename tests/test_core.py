import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import core  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* extracted
.subckt carm_core BL0 BLB0 WL15 VDD VSS
+ MATCH15
C1 xrow0_xcell0_q VSS 1.0f
C2 xrow0_xcell0_q xrow0_xcell0_qb 0.5f
C3 xrow0_xcell0_qb VSS 1.1f
C4 BL0 VSS 20f
C5 BLB0 VSS 1.9e-14
C6 xrow15_ml VSS 10f
C7 WL15 BL0 0.002p
.ends
"""


def test_capacitance_sums_every_capacitor_on_a_net():
    total = core.capacitance(core.subcircuit(NETLIST, 'carm_core'))
    assert total['xrow0_xcell0_q'] == pytest.approx(1.5e-15)
    assert total['xrow0_xcell0_qb'] == pytest.approx(1.6e-15)
    assert total['bl0'] == pytest.approx(22e-15)


def test_balance_in_both_orders():
    figures = core.balance(NETLIST)
    assert figures['q_qb_ratio'] == pytest.approx(1.5 / 1.6)
    assert figures['bl_blb_ratio'] == pytest.approx(22 / 19)
    assert figures['ml_ff'] == pytest.approx(10) and figures['wl_ff'] == pytest.approx(2)
    swapped = core.balance(NETLIST.replace('xrow0_xcell0_qb', 'swap').replace('xrow0_xcell0_q ', 'xrow0_xcell0_qb ')
                           .replace('swap', 'xrow0_xcell0_q'))
    assert swapped['q_qb_ratio'] == pytest.approx(1.6 / 1.5)


def test_missing_net_fails():
    with pytest.raises(MeasureError):
        core.balance(NETLIST.replace('xrow15_ml', 'other'))


def test_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        core.balance(NETLIST.replace('1.0f', 'one'))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        core.subcircuit(NETLIST, 'carm_row')


def waves(fall, match_low=1.8):
    time = np.arange(0, 9e-9, 5e-12)
    edge = core.EDGE + 0.1e-9
    return {'time': time, 'v(vdd)': np.full(time.size, 1.8),
            'v(sen)': np.interp(time, [0, edge - 0.05e-9, edge + 0.05e-9], [0, 0, 1.8]),
            'v(match15)': np.interp(time, [0, edge + fall - 0.05e-9, edge + fall + 0.05e-9], [1.8, 1.8, 0]),
            'v(match0)': np.interp(time, [0, 4e-9, 4.1e-9], [1.8, 1.8, match_low]),
            'v(xcore.xrow15_ml)': np.interp(time, [0, 4e-9, 5e-9], [1.8, 1.8, 0.0]),
            'v(xcore.xrow0_ml)': np.full(time.size, 1.8)}


def test_search_time_known_answer():
    figures = core.search_figures(waves(0.7e-9), True)
    assert figures['time_ns'] == pytest.approx(0.7, abs=0.005)
    assert figures['match_vdd'] == pytest.approx(1.0) and figures['miss_vdd'] == pytest.approx(0.0, abs=1e-6)
    assert figures['errors'] == 0


def test_dipping_match_is_an_error():
    assert core.search_figures(waves(0.7e-9, match_low=0.5), True)['errors'] == 1


def test_miss_that_never_falls_fails():
    data = waves(0.7e-9)
    data['v(match15)'] = np.full(data['time'].size, 1.8)
    with pytest.raises(MeasureError):
        core.search_figures(data, True)


def test_control_steps_are_complements_with_edges():
    assert core.steps([(0, 0), (1e-9, 1)], 2e-9) == 'pwl(0 {vdd} 1e-09 {vdd} 1.05e-09 0 2e-09 0)'
