#!/usr/bin/env python3
"""Writes the preload (.ic), pin sources and saved vectors of a macro bench from its case."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from scenarios import BITS, CASES, NAMES, WORDS, ScenarioError, cell_node, line_node, load  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PINS = (['op_rd', 'op_wr', 'op_sr', 'op_cp'] + [f'a{i}' for i in range(4)]
        + [f'xsel{r}' for r in range(WORDS)] + [f'd{i}' for i in range(BITS)]
        + [f'm{i}' for i in range(BITS)])


def preload(words, node=cell_node):
    """.ic lines that store the words, node(word, bit, side) naming each storage node."""
    lines = []
    for word, value in enumerate(words):
        for bit in range(BITS):
            one = (value >> bit) & 1
            lines.append(f'.ic v({node(word, bit, "q")})={{{"vdd" if one else "0"}}} '
                         f'v({node(word, bit, "qb")})={{{"0" if one else "vdd"}}}')
    return lines


def pin_levels(operation):
    """Pin values that an operation sets; pins it leaves out keep their last value."""
    kind = operation[0]
    levels = {'op_rd': 0, 'op_wr': 0, 'op_sr': 0, 'op_cp': 0}
    if kind == 'write':
        _, address, data = operation
        levels.update(op_wr=1, **bus('a', address, 4), **bus('d', data, BITS), **bus('m', 0, BITS))
    elif kind == 'read':
        levels.update(op_rd=1, **bus('a', operation[1], 4))
    elif kind == 'search':
        _, key, mask = operation
        levels.update(op_sr=1, **bus('d', key, BITS), **bus('m', mask, BITS))
    elif kind == 'compact':
        _, source, target = operation
        levels.update(op_cp=1, **bus('a', source, 4), **bus('xsel', 1 << target, WORDS))
    elif kind != 'nop':
        raise ValueError(f'unknown operation {kind}')
    return levels


def bus(name, value, width):
    return {f'{name}{i}': (value >> i) & 1 for i in range(width)}


def clock(cycles, powerup=False):
    """The bench clock through 500 Ohm, with its first rising edge at t0.

    It starts high, so the input latches are open at the operating point. A
    power-up case holds it low from the start instead, and stops it low after
    the sense instant of its last cycle.
    """
    if powerup:
        pulse = f'pulse(0 {{vdd}} {{t0}} 50p 50p {{tclk/2-50p}} {{tclk}} {len(cycles) + 1})'
    else:
        pulse = 'pulse({vdd} 0 {t0+tclk/2} 50p 50p {tclk/2-50p} {tclk})'
    return [f'vclock s_clk 0 {pulse}', 'rclock s_clk clk 500']


def reset(powerup=False):
    """RST_B through 1 kOhm, asserted until 1 ns before the first rising edge in a power-up case."""
    level = 'pwl(0 0 {t0-1n} 0 {t0-1n+tedge} {vdd})' if powerup else '{vdd}'
    return [f'v_rst_b s_rst_b 0 {level}', 'r_rst_b s_rst_b rst_b 1k']


def latched_worst():
    """.ic lines for the state that the macro powers up in with CLK low.

    Every op latch is set and every XSEL latch holds a one, the worst case. The
    other latches and the floating lines get a definite state too, since an
    operating point with the clock low otherwise has to find one for each.
    """
    lines = [f'.ic v(xmacro.xtiming.{op}_b)=0 v(xmacro.xtiming.{op})={{vdd}}' for op in ('rd', 'wr', 'sr', 'cp')]
    lines += [f'.ic v(xmacro.xwldrv{r}.xsel_q)={{vdd}} v(xmacro.xwldrv{r}.xsel_qb)=0' for r in range(WORDS)]
    lines += [f'.ic v(xmacro.xpredec.a{i}_q)=0 v(xmacro.xpredec.a{i}_qb)={{vdd}}' for i in range(4)]
    for i in range(BITS):
        column = f'xmacro.xcolumn{i}'
        lines.append(f'.ic v({column}.xprewr.d_q)=0 v({column}.xprewr.d_qb)={{vdd}} '
                     f'v({column}.xprewr.m_q)=0 v({column}.xprewr.m_qb)={{vdd}}')
        lines.append(f'.ic v({column}.xsense.held)=0 v({column}.xsense.held_b)={{vdd}} '
                     f'v(xmacro.bl{i})={{vdd}} v(xmacro.blb{i})={{vdd}}')
    lines += [f'.ic v({line_node(r)})=0' for r in range(WORDS)]
    return lines


def sources(cycles, powerup=False):
    """One PWL source and a 1 kOhm source resistance a pin, switching tin after each rising edge."""
    state = {pin: 0 for pin in PINS}
    changes = {pin: [] for pin in PINS}
    for k, operation in enumerate(list(cycles) + [('nop',)]):
        for pin, level in pin_levels(operation).items():
            if level != state[pin]:
                changes[pin].append((k, level))
                state[pin] = level
    lines = []
    for pin in PINS:
        if not changes[pin]:
            lines.append(f'v_{pin} s_{pin} 0 0')
        else:
            points = ['0 0']
            for k, level in changes[pin]:
                start = f'{{t0+{k}*tclk+tin}}'
                end = f'{{t0+{k}*tclk+tin+tedge}}'
                points.append(f'{start} {{{"0" if level else "vdd"}}} {end} {{{"vdd" if level else "0"}}}')
            lines.append(f'v_{pin} s_{pin} 0 pwl(' + ' '.join(points) + ')')
        lines.append(f'r_{pin} s_{pin} {pin} 1k')
    return lines + reset(powerup)


def saved(name):
    """Only the vectors that check.py and the datasheet plots read, to keep the raw file small."""
    other = name not in NAMES  # a case of no bench keeps its match lines and stored bits
    vectors = ['v(clk)', 'v(vddm)', 'i(vsupply)'] + [f'v(q{i})' for i in range(BITS)] \
        + [f'v(match{r})' for r in range(WORDS)]
    if name == 'search' or other:
        vectors += [f'v({line_node(r)})' for r in range(WORDS)]
    if name in ('read', 'compact'):
        vectors += ['v(xmacro.strobe)'] + [f'v(xmacro.{line}{i})' for i in range(BITS) for line in ('bl', 'blb')]
        vectors += [f'v(xmacro.wl{r})' for r in range(WORDS)]
    if name == 'compact':
        vectors += ['v(xmacro.gnd_bl)', 'v(xmacro.pch_b)']
    if name in ('read', 'compact', 'handover') or other:
        vectors += [f'v({cell_node(word, bit, "q")})' for word in range(WORDS) for bit in range(BITS)]
    return ['.save ' + ' '.join(vectors[k:k + 6]) for k in range(0, len(vectors), 6)]


def write(name, outdir, folder=CASES):
    words, cycles, ranges = load(name, folder)
    powerup = ranges.get('powerup', False)
    case = Path(folder).resolve() / f'{name}.toml'
    if case.is_relative_to(ROOT):
        case = case.relative_to(ROOT)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    header = [f'* generated by benches/stimulus.py from {case}']
    initial = preload(words) + (latched_worst() if powerup else [])
    (outdir / f'{name}.ic').write_text('\n'.join(header + initial) + '\n')
    stimulus = clock(cycles, powerup) + sources(cycles, powerup)
    (outdir / f'{name}.stim').write_text('\n'.join(header + stimulus) + '\n')
    (outdir / f'{name}.save').write_text('\n'.join(header + saved(name)) + '\n')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: stimulus.py CASE OUTDIR (reads tests/cases/CASE.toml)')
    try:
        write(sys.argv[1], sys.argv[2])
    except (ScenarioError, OSError) as error:
        sys.exit(f'stimulus.py: {error}')
