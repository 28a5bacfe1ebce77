#!/usr/bin/env python3
"""Bit-line balance of the drawn column from its capacitance-only extraction."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import capacitance, subcircuit  # noqa: E402
from measure import MeasureError  # noqa: E402

BLOCKS = {'carm_prewr': 'prewr', 'carm_sense': 'sense'}


def line_loads(text):
    """Wire capacitance on BL and BLB of each column block, and of the column, in fF.

    A block without extracted capacitors on its lines is its schematic, which holds
    no wire, so it fails rather than giving a balance of zero against zero.
    """
    figures = {}
    for block, short in BLOCKS.items():
        total = capacitance(subcircuit(text, block))
        for line in ('bl', 'blb'):
            if total.get(line, 0.0) <= 0.0:
                raise MeasureError(f'{block} has no extracted capacitance on {line.upper()}')
            figures[f'{short}_{line}_ff'] = total[line] * 1e15
    for line in ('bl', 'blb'):
        figures[f'{line}_ff'] = sum(figures[f'{short}_{line}_ff'] for short in BLOCKS.values())
    figures['balance_pct'] = abs(figures['bl_ff'] - figures['blb_ff']) / min(figures['bl_ff'], figures['blb_ff']) * 100
    return figures


def main():
    try:
        text = Path(os.environ['SIGNOFF_NETLIST']).read_text()
        figures = line_loads(text)
    except (KeyError, OSError, MeasureError) as error:
        print(f'column.py: {error}', file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f'{key} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
