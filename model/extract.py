"""Parameters of the real-number macro model from block runs at one corner."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
from measure import MeasureError, first_crossing, read_raw, sample  # noqa: E402
from stimulus import clock, sources  # noqa: E402

BITS = 8
WORDS = 16
ROW_WORD = 0xDA        # misses the key 0x5A in bit 7 only, as word 15 of the search case
KEY = 0x5A
CHARGE = 20e-6         # test current of the capacitance runs, A
MATCH_LOAD = 10e-15    # controller input and wire on MATCH, as in the macro benches
ONSET_DROP = 0.02      # fall below its peak that marks the stack onset of a match line, V

# Cycles of the path run: a read of word 0, a search, the same search with
# every column masked, and a compact of word 0 onto itself, which raises DW.
PATH_CYCLES = [('read', 0), ('search', KEY, 0x00), ('search', KEY, 0xFF), ('compact', 0, 0)]

def step():
    """The test current, off in the DC sweeps and on from 0.1 ns."""
    return f'pwl(0 0 0.1n 0 0.11n {CHARGE})'


def ic(cell, one):
    return (f'.ic v({cell}.q)={{{"vdd" if one else "0"}}} '
            f'v({cell}.qb)={{{"0" if one else "vdd"}}}')


# CAPACITANCE AND DC RUN
# Each line is charged from a known current with everything on it idle, and
# C = I dt / dV over the middle of the swing. The DC sweep gives the flag's
# trip, and the same transient the stack and read currents.
def load_deck(header, netlist, wires, supply):
    lines = ['model block runs: line capacitance, stack and cell current, flag trip',
             f'.include {header}', f'.include {netlist}', '.option num_threads=1 klu',
             'vsupply vdd 0 {vdd}', 'vlow low 0 0']

    # column: 16 cells on the bit-line pair, then the same with its periphery
    for name, periphery in (('cells', False), ('column', True)):
        for word in range(WORDS):
            cell = f'x{name}{word}'
            lines.append(f'{cell} {name}_bl {name}_blb low vdd vdd 0 carm_cell')
            lines.append(ic(cell, word % 2))
        lines.append(f'c{name}_wire {name}_bl 0 {wires["bl_ff"]:.4g}f')
        lines.append(f'c{name}_wire_b {name}_blb 0 {wires["bl_ff"]:.4g}f')
        lines.append(f'i{name} 0 {name}_bl {step()}')
        lines.append(f'.ic v({name}_bl)=0')
        lines.append(f'v{name}_blb {name}_blb 0 0')
        if periphery:
            # idle: precharge off, lines not grounded, drivers and sense disabled
            lines.append(f'x{name}_prewr {name}_bl {name}_blb low low low vdd low low low low low vdd 0 carm_prewr')
            lines.append(f'x{name}_sense {name}_bl {name}_blb low low {name}_q {name}_wback vdd 0 carm_sense')

    # row: 8 cells on a match line with its sense, lines grounded, flag open
    for bit in range(BITS):
        lines.append(f'xrow{bit} low low low row_ml vdd 0 carm_cell')
        lines.append(ic(f'xrow{bit}', (ROW_WORD >> bit) & 1))
    lines += ['xrow_sense row_ml vdd vdd row_match vdd 0 carm_mlsense',
              f'crow_wire row_ml 0 {wires["ml_ff"]:.4g}f', f'crow_match row_match 0 {MATCH_LOAD:.4g}',
              f'irow row_ml 0 {step()}', '.ic v(row_ml)={vdd} v(row_match)={vdd}']

    # word line: 8 access pairs on lines held at VDD
    for bit in range(BITS):
        lines.append(f'xword{bit} vdd vdd word_wl vdd vdd 0 carm_cell')
        lines.append(ic(f'xword{bit}', bit % 2))
    # The word line touches only gates, so 1 GOhm gives it a DC level; it
    # takes 2 nA of the test current.
    lines += [f'cword_wire word_wl 0 {wires["wl_ff"]:.4g}f', f'iword 0 word_wl {step()}', '.ic v(word_wl)=0',
              'rword word_wl 0 1g']

    # One mismatched stack (q = 1, BLB high) with its match line ramped from
    # VDD to ground, and one cell's read current into a bit line at VDD. Both
    # cells take their state from .ic in the transient, since a DC sweep can
    # settle them either way.
    lines += ['xstack low vdd low stack_ml vdd 0 carm_cell', ic('xstack', 1),
              'vstack stack_ml 0 pwl(0 {vdd} 0.2n {vdd} 5n 0)',
              'xread read_bl vdd vdd vdd vdd 0 carm_cell', ic('xread', 0), 'vread read_bl 0 {vdd}',
              'xtrip trip_ml vdd vdd trip_match vdd 0 carm_mlsense', 'vtrip trip_ml 0 {vdd}']

    lines += ['.control', 'set num_threads=1', 'set filetype=ascii',
              f'dc vtrip 0 {supply:.4g} 0.01', 'write load_trip.raw v(trip_ml) v(trip_match) v(vdd)',
              'tran 10p 5n', 'write load_charge.raw v(vdd) v(cells_bl) v(column_bl) v(row_ml) v(word_wl) '
              'v(stack_ml) i(vstack) i(vread)',
              'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def charged(time, volts, supply, current, low=0.2, high=0.8):
    """Capacitance from the time that a known current takes across the middle of the swing."""
    direction = +1 if volts[-1] > volts[0] else -1
    levels = (low, high) if direction > 0 else (high, low)
    start = first_crossing(time, volts, levels[0] * supply, direction, 0.0)
    stop = first_crossing(time, volts, levels[1] * supply, direction, 0.0)
    if start is None or stop is None:
        raise MeasureError('a charged line never crossed its levels')
    return current * (stop - start) / ((high - low) * supply)


def stack_figures(waves, start=0.2e-9, read_at=1e-9):
    """Saturated stack current and the level where saturation ends, from the ramped match line."""
    time = waves['time']
    supply = float(waves['v(vdd)'][0])
    ramp = time >= start
    volts, current = waves['v(stack_ml)'][ramp][::-1], -waves['i(vstack)'][ramp][::-1]
    if (volts.size < 3 or np.any(np.diff(volts) < 0)
            or volts[0] > 0.05 * supply or volts[-1] < 0.99 * supply):
        raise MeasureError('the stack sweep is not a falling ramp from VDD to ground')
    saturated = float(np.interp(supply, volts, current))
    if saturated <= 0:
        raise MeasureError('the mismatched stack draws no current')
    # conductance at the bottom of the line sets where saturation ends
    low = 0.1
    slope = float(np.interp(low, volts, current)) / low
    if slope <= 0:
        raise MeasureError('the stack conducts nothing near ground')
    read = -float(sample(time, waves['i(vread)'], read_at))
    if read <= 0:
        raise MeasureError('the read cell draws no current from its bit line')
    return {'i_stack': saturated, 'v_stack_sat': saturated / slope, 'i_cell': read, 'vdd': supply}


def trip_level(waves):
    supply = float(waves['v(vdd)'][0])
    volts, match = waves['v(trip_ml)'], waves['v(trip_match)']
    level = first_crossing(volts, match, supply / 2, +1, 0.0)
    if level is None:
        raise MeasureError('the open flag never switches over the match-line sweep')
    return level


def load_parameters(folder):
    waves = read_raw(folder / 'load_charge.raw')
    figures = stack_figures(waves)
    figures['v_trip'] = trip_level(read_raw(folder / 'load_trip.raw'))
    time, supply = waves['time'], figures['vdd']
    figures['c_line_cells'] = charged(time, waves['v(cells_bl)'], supply, CHARGE)
    figures['c_bit_line'] = charged(time, waves['v(column_bl)'], supply, CHARGE)
    # the match line is discharged from VDD across the upper half, where it trips
    figures['c_match_line'] = charged(time, waves['v(row_ml)'], supply, CHARGE, 0.45, 0.95)
    figures['c_word_line'] = charged(time, waves['v(word_wl)'], supply, CHARGE)
    return figures


# PATH RUN
# carm_timing and carm_replica with their wire loads, the decoder with all 16
# word-line drivers, the eight column drivers on lumped lines, one read cell
# and sense in column 7, and word 15 as a real row among all 16 match senses.
def path_deck(header, netlist, wires, loads):
    lines = ['model block runs: timing, column drivers, one row and one read cell',
             f'.include {header}', f'.include {netlist}', f'.include {ROOT}/spice/carm_macro_loads.sp',
             '.option num_threads=1 klu',
             '.param tclk=10n t0=1n tin=0.3n tedge=100p',
             'vsupply vdd 0 {vdd}', 'vlow low 0 0']
    lines += clock(PATH_CYCLES) + sources(PATH_CYCLES)
    lines += ['xtiming clk op_rd op_wr op_sr op_cp rst_b rwl_low rbl_ready inlat rpch_b pch_b gnd_bl pchml_b flagen sen',
              '+ wlen sae strobe wde selwb dw vdd 0 carm_timing',
              'xreplica wlen dw rpch_b rwl_low rbl_ready rwl rbl vdd 0 carm_replica',
              'xloads rwl rbl pch_b gnd_bl sen wde selwb sae strobe wlen dw inlat pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 0',
              '+ carm_macro_loads']

    # DECODE
    # The 15 idle word-line drivers give WLEN, DW and INLAT the load of the
    # macro. PA1 and PB1 stay low in every cycle here, so their extra load is
    # harmless.
    lines += ['xpredec a0 a1 a2 a3 inlat pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 carm_predec',
              'xwldrv0 pa0 pb0 xsel0 wlen dw inlat wl0 vdd 0 carm_wldrv',
              f'cwl0 wl0 0 {loads["c_word_line"] * 7 / 8:.4g}']
    lines += [f'xwldrv_idle{k} pa1 pb1 low wlen dw inlat wl_idle{k} vdd 0 carm_wldrv' for k in range(1, WORDS)]

    # COLUMNS
    for bit in range(BITS):
        # the lumped line stands for the cells that are not drawn here
        share = (WORDS - (2 if bit == BITS - 1 else 1)) / WORDS
        wback = 'wback7' if bit == BITS - 1 else 'low'
        lines.append(f'xprewr{bit} bl{bit} blb{bit} d{bit} m{bit} {wback} pch_b gnd_bl sen wde selwb inlat vdd 0 carm_prewr')
        lines.append(f'cbl{bit} bl{bit} 0 {loads["c_line_cells"] * share:.4g}')
        lines.append(f'cblb{bit} blb{bit} 0 {loads["c_line_cells"] * share:.4g}')
        lines.append(f'xrow{bit} bl{bit} blb{bit} low ml vdd 0 carm_cell')
        lines.append(ic(f'xrow{bit}', (ROW_WORD >> bit) & 1))
    lines += ['xread bl7 blb7 wl0 vdd vdd 0 carm_cell', ic('xread', 1),
              'xsense bl7 blb7 sae strobe q7 wback7 vdd 0 carm_sense', 'cq7 q7 0 10f',
              '.ic v(xsense.held)=0 v(xsense.held_b)={vdd}']

    # MATCH LINES
    # Word 15's line and sense, and the other 15 senses on match lines of the
    # measured capacitance, so that PCHML_B and FLAGEN carry the load of the
    # macro.
    lines += ['xmlsense ml pchml_b flagen match vdd 0 carm_mlsense',
              f'cmatch match 0 {MATCH_LOAD:.4g}', '.ic v(ml)=0 v(match)=0']
    for k in range(1, WORDS):
        lines += [f'xmlsense_idle{k} idle_ml{k} pchml_b flagen idle_match{k} vdd 0 carm_mlsense',
                  f'cidle_ml{k} idle_ml{k} 0 {loads["c_match_line"]:.4g}', f'.ic v(idle_ml{k})=0']

    # The extracted wire couples the match line to the search lines and to
    # PCHML_B and FLAGEN, whose edges kick it, so those parts go to the same
    # nets here and only the rest to ground.
    coupled = wires.get('ml_coupling_ff', {})
    for net, value in sorted(coupled.items()):
        lines.append(f'cml_{net} ml {net} {value:.4g}f')
    lines.append(f'cml_wire ml 0 {wires["ml_ff"] - sum(coupled.values()):.4g}f')
    for net in ('pchml_b', 'flagen'):
        lines.append(f'c{net}_wire {net} 0 {wires[f"{net}_ff"] - coupled.get(net, 0.0):.4g}f')

    saved = ['v(vdd)', 'v(clk)', 'v(sen)', 'v(wl0)', 'v(strobe)', 'v(q7)', 'v(dw)', 'v(ml)', 'v(match)',
             'v(pchml_b)', 'v(flagen)']
    saved += [f'v({line}{bit})' for bit in range(BITS) for line in ('bl', 'blb')]
    stop = 1e-9 + len(PATH_CYCLES) * 10e-9 + 0.5e-9
    lines += ['.control', 'set num_threads=1', 'save ' + ' '.join(saved), f'tran 20p {stop:.4g}',
              'set filetype=ascii', 'write path.raw', 'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def path_parameters(waves, loads):
    time = waves['time']
    supply = float(sample(time, waves['v(vdd)'], 0.5e-9))
    half = supply / 2
    figures = {}

    def crossing(name, direction, after, before=float('inf'), level=half):
        found = first_crossing(time, waves[name], level, direction, after, before)
        if found is None:
            raise MeasureError(f'{name} never crosses {level:.3g} V after {after * 1e9:.3g} ns')
        return found

    falls = [crossing('v(clk)', -1, 1e-9 + k * 10e-9) for k in range(len(PATH_CYCLES))]
    rises = [crossing('v(clk)', +1, 1e-9 + k * 10e-9 + 1e-9) for k in range(len(PATH_CYCLES))]
    read, search, masked, compact = falls

    # read
    word_line = crossing('v(wl0)', +1, read)
    strobe = crossing('v(strobe)', +1, read)
    figures['t_word_line'] = word_line - read
    figures['t_strobe'] = strobe - read
    figures['t_sense'] = crossing('v(q7)', +1, strobe) - strobe

    # search: SEN, then the line that the key raises in each column
    enable = crossing('v(sen)', +1, search)
    figures['t_search_enable'] = enable - search
    lines = []
    for bit in range(BITS):
        rising = f'v(bl{bit})' if (KEY >> bit) & 1 else f'v(blb{bit})'
        lines.append(crossing(rising, +1, enable))
    latest = max(lines)
    figures['t_search_line'] = latest - enable

    # match line of the row: stack onset, trip and flag
    trip = crossing('v(ml)', -1, search, level=loads['v_trip'])
    onset, top, peak = stack_onset(time, waves['v(ml)'], search, trip)
    figures['t_stack_on'] = onset - latest
    figures['t_flag'] = crossing('v(match)', -1, trip) - trip
    figures['t_flag_open'] = crossing('v(match)', +1, rises[0]) - rises[0]

    # The masked search raises no search line, so its line shows the kick of
    # the precharge release alone. It is read as long after the clock fall as
    # the searched line's peak, since at the fast corners the release is still
    # under way there. The rest of the peak comes from the eight search lines.
    figures['v_kick_release'] = masked_kick(time, waves['v(ml)'], masked, rises[2], top - search, loads['v_trip'])
    figures['v_kick_lines'] = peak - sample(time, waves['v(ml)'], search) - figures['v_kick_release']
    figures['v_onset'] = ONSET_DROP

    figures['t_delayed_write'] = crossing('v(dw)', +1, compact) - compact
    return figures


def stack_onset(time, line, start, trip, drop=ONSET_DROP):
    """Time where a kicked match line has first fallen drop below its peak, the peak's time and level."""
    inside = np.nonzero((time >= start) & (time <= trip))[0]
    if inside.size < 2:
        raise MeasureError('no match-line samples between the clock fall and the trip')
    top = inside[np.argmax(line[inside])]
    peak = float(line[top])
    onset = first_crossing(time, line, peak - drop, -1, time[top], trip)
    if onset is None:
        raise MeasureError('the match line never falls from its peak before it trips')
    return onset, float(time[top]), peak


def masked_kick(time, line, start, stop, delay, trip):
    """Rise of a match line above its precharged level, delay after the clock fall of a fully masked search."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or not 0 <= delay < stop - start:
        raise MeasureError('no match-line samples in the masked search')
    if line[inside].min() < trip:
        raise MeasureError('the match line of a fully masked search falls to its trip level')
    return sample(time, line, start + delay) - sample(time, line, start)


def run(deck_text, name, folder):
    (folder / f'{name}.sp').write_text(deck_text)
    done = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=folder, capture_output=True, text=True)
    (folder / f'{name}.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f'ngspice exited with {done.returncode} on {name}.sp, see {name}.log')


def block_parameters(header, netlist, wires, supply, folder):
    """Every model parameter, in SI units, from the two block runs."""
    folder = Path(folder)
    run(load_deck(header, netlist, wires, supply), 'load', folder)
    loads = load_parameters(folder)
    run(path_deck(header, netlist, wires, loads), 'path', folder)
    figures = path_parameters(read_raw(folder / 'path.raw'), loads)
    return {**loads, **figures}
