"""Stored words and operation sequences of the macro benches, read from tests/cases."""
import tomllib
from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / 'tests' / 'cases'
NAMES = ('search', 'read', 'compact', 'handover')
WORDS = 16
BITS = 8
ARITY = {'write': 2, 'read': 1, 'search': 2, 'compact': 2, 'nop': 0}


def cell_node(word, bit, side):
    """A storage node of the core inside the macro bench.

    The core is simulated from its extracted netlist, which is flat, so the node
    xrow3/xcell5/q of the schematic is xrow3_xcell5_q there.
    """
    return f'xmacro.xcore.xrow{word}_xcell{bit}_{side}'


def line_node(word):
    return f'xmacro.xcore.xrow{word}_ml'


class ScenarioError(Exception):
    pass


def load(name, folder=CASES):
    """Words, cycles and the cycle ranges that a bench measures, checked for shape."""
    path = Path(folder) / f'{name}.toml'
    try:
        with open(path, 'rb') as handle:
            case = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ScenarioError(f'{path}: {error}') from error
    words = case.get('words')
    if not isinstance(words, list) or len(words) != WORDS or not all(_byte(w) for w in words):
        raise ScenarioError(f'{path}: words must be {WORDS} values from 0 to 255')
    cycles = []
    for number, operation in enumerate(case.get('cycles', [])):
        if (not isinstance(operation, list) or not operation or operation[0] not in ARITY
                or len(operation) != ARITY[operation[0]] + 1):
            raise ScenarioError(f'{path}: cycle {number} is not an operation: {operation!r}')
        kind, *fields = operation
        if kind in ('read', 'write', 'compact') and not 0 <= fields[0] < WORDS:
            raise ScenarioError(f'{path}: cycle {number} has no word {fields[0]}')
        if kind == 'compact' and not 0 <= fields[1] < WORDS:
            raise ScenarioError(f'{path}: cycle {number} has no target word {fields[1]}')
        if kind in ('write', 'search') and not all(_byte(f) for f in fields[-2 if kind == 'search' else -1:]):
            raise ScenarioError(f'{path}: cycle {number} has a value outside a byte')
        cycles.append(tuple(operation))
    if not cycles:
        raise ScenarioError(f'{path}: no cycles')
    ranges = {}
    for key in ('history', 'energy', 'energy_masked'):
        if key in case:
            first, last = case[key]
            if not 0 <= first < last < len(cycles):
                raise ScenarioError(f'{path}: {key} must be two cycles in order')
            ranges[key] = (first, last)
    return list(words), cycles, ranges


def _byte(value):
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= 0xFF


def expected(words, cycles):
    """Word contents and macro answers, cycle by cycle, of a correct macro."""
    memory = list(words)
    answers = []
    for operation in cycles:
        kind = operation[0]
        answer = {'kind': kind}
        if kind == 'write':
            _, address, data = operation
            memory[address] = data
        elif kind == 'read':
            answer['q'] = memory[operation[1]]
        elif kind == 'search':
            _, key, mask = operation
            answer['match'] = [int((word ^ key) & ~mask & 0xFF == 0) for word in memory]
            answer['misses'] = [bin((word ^ key) & ~mask & 0xFF).count('1') for word in memory]
        elif kind == 'compact':
            _, source, target = operation
            memory[target] = memory[source]
            answer['q'] = memory[source]
        answer['memory'] = list(memory)
        answers.append(answer)
    return answers
