"""Stored words and operation sequences of the macro benches."""

KEY = 0x5A

# SEARCH
# Word 15 misses KEY in bit 7 only and word 14 misses its complement in bit 7 only,
# so every search has one full match and one single-bit miss.
SEARCH_WORDS = [KEY, KEY ^ 0xFF, 0x00, 0x0F, 0xFF, 0xF0, 0x33, 0xCC,
                0x3C, 0xC3, 0x66, 0x99, 0x11, 0x88, (KEY ^ 0xFF) ^ 0x80, KEY ^ 0x80]

SEARCH_CYCLES = ([('write', 3, 0x0F), ('read', 3), ('search', KEY, 0x00), ('search', KEY, 0x80)]
                 + [('search', KEY if k % 2 == 0 else KEY ^ 0xFF, 0x00) for k in range(8)])

# The third search repeats the first after one in which both test words matched.
HISTORY = (2, 4)
ENERGY_CYCLES = range(4, 12)

# READ
READ_WORDS = [0x55, 0xAA] + [0x00] * 13 + [0x55]

READ_CYCLES = [('read', 0), ('read', 1), ('read', 15), ('read', 1)]

# COMPACT
# Pairs of (N-1, X): alternating, all-ones and all-zeros data, first with X next to
# N-1, then far from it.
COMPACT_WORDS = [0x00, 0xFF, 0xAA, 0x55, 0x0F, 0xF0, 0x00, 0x00,
                 0x33, 0xCC, 0x00, 0x00, 0xFF, 0x00, 0x55, 0xAA]

COMPACT_CYCLES = [('compact', 15, 14), ('compact', 1, 0), ('compact', 6, 5),
                  ('compact', 12, 2), ('compact', 3, 13), ('compact', 10, 4),
                  ('read', 14), ('read', 0)]

# HANDOVER
# Each of READ, WRITE and COMPACT is followed by a SEARCH, which grounds every line
# while the earlier word line may still be open; the words are read back at the end.
HANDOVER_WORDS = [0x96, 0x69, 0x00, 0xFF, 0x3C, 0xC3, 0x5A, 0xA5,
                  0x0F, 0xF0, 0x33, 0xCC, 0x55, 0xAA, 0x81, 0x7E]

HANDOVER_CYCLES = [('read', 0), ('search', 0x00, 0x00),
                   ('write', 1, 0xA5), ('search', 0xFF, 0x00),
                   ('compact', 5, 4), ('search', 0x0F, 0xF0),
                   ('read', 0), ('read', 1), ('read', 4), ('read', 5)]

SCENARIOS = {
    'search': (SEARCH_WORDS, SEARCH_CYCLES),
    'read': (READ_WORDS, READ_CYCLES),
    'compact': (COMPACT_WORDS, COMPACT_CYCLES),
    'handover': (HANDOVER_WORDS, HANDOVER_CYCLES),
}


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
