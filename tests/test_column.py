import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import column  # noqa: E402
from measure import MeasureError  # noqa: E402


def netlist(prewr_bl, prewr_blb, sense_bl, sense_blb):
    return f"""* extracted
.subckt carm_prewr BL BLB D M WBACK PCH_B GND_BL SEN WDE SELWB INLAT VDD VSS
Cw0 BL VSS {prewr_bl}f
Cw1 BLB VSS {prewr_blb}f
Cw2 D VSS 2f
.ends
.subckt carm_sense BL BLB SAE STROBE Q WBACK VDD VSS
Cw0 BL BLB 1f
Cw1 BL VSS {sense_bl - 1}f
Cw2 BLB VSS {sense_blb - 1}f
.ends
"""


@pytest.mark.parametrize('lines, balance', [((6.0, 6.1, 4.0, 4.0), 1.0), ((6.1, 6.0, 4.0, 4.0), 1.0),
                                            ((6.0, 6.0, 4.0, 4.2), 2.0)])
def test_balance_of_the_column_in_both_orders(lines, balance):
    figures = column.line_loads(netlist(*lines))
    assert figures['bl_ff'] == pytest.approx(lines[0] + lines[2])
    assert figures['blb_ff'] == pytest.approx(lines[1] + lines[3])
    assert figures['sense_bl_ff'] == pytest.approx(lines[2])
    assert figures['balance_pct'] == pytest.approx(balance)


def test_schematic_column_fails():
    text = netlist(6, 6, 4, 4).replace('Cw0 BL VSS 6f\nCw1 BLB VSS 6f\n', 'XM1 BL PCH_B VDD VDD pfet\n')
    with pytest.raises(MeasureError):
        column.line_loads(text)


def test_missing_block_fails():
    text = netlist(6, 6, 4, 4).split('.subckt carm_sense')[0]
    with pytest.raises(MeasureError):
        column.line_loads(text)
