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
    """Words, cycles, and the cycle ranges and start that a bench measures, checked for shape."""
    path = Path(folder) / f'{name}.toml'
    if not name or Path(name).name != name:
        raise ScenarioError(f'{path}: {name!r} is not a case name')
    try:
        with open(path, 'rb') as handle:
            case = tomllib.load(handle)
    except FileNotFoundError as error:
        raise ScenarioError(f'{path}: no such case file') from error
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ScenarioError(f'{path}: {error}') from error
    words = case.get('words')
    if not isinstance(words, list) or len(words) != WORDS or not all(_byte(w) for w in words):
        raise ScenarioError(f'{path}: words must be {WORDS} values from 0 to 255')

    # operations
    operations = case.get('cycles', [])
    if not isinstance(operations, list):
        raise ScenarioError(f'{path}: cycles must be a list of operations')
    cycles = []
    for number, operation in enumerate(operations):
        if (not isinstance(operation, list) or not operation or not isinstance(operation[0], str)
                or operation[0] not in ARITY or len(operation) != ARITY[operation[0]] + 1):
            raise ScenarioError(f'{path}: cycle {number} is not an operation: {operation!r}')
        kind, *fields = operation
        if kind in ('read', 'write', 'compact') and not _within(fields[0], WORDS):
            raise ScenarioError(f'{path}: cycle {number} has no word {fields[0]!r}')
        if kind == 'compact' and not _within(fields[1], WORDS):
            raise ScenarioError(f'{path}: cycle {number} has no target word {fields[1]!r}')
        if kind in ('write', 'search') and not all(_byte(f) for f in fields[-2 if kind == 'search' else -1:]):
            raise ScenarioError(f'{path}: cycle {number} has a value outside a byte')
        cycles.append(tuple(operation))
    if not cycles:
        raise ScenarioError(f'{path}: no cycles')

    # measured cycle ranges
    ranges = {}
    for key in ('history', 'energy', 'energy_masked'):
        if key in case:
            span = case[key]
            if (not isinstance(span, list) or len(span) != 2
                    or not all(_within(k, len(cycles)) for k in span) or span[0] >= span[1]):
                raise ScenarioError(f'{path}: {key} must be two cycles in order')
            ranges[key] = tuple(span)

    # power-up start
    if 'powerup' in case:
        if not isinstance(case['powerup'], bool):
            raise ScenarioError(f'{path}: powerup must be true or false')
        ranges['powerup'] = case['powerup']
    return list(words), cycles, ranges


def _within(value, limit):
    # Refuse floats and booleans, which Python would otherwise compare as numbers.
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value < limit


def _byte(value):
    return _within(value, 0x100)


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
