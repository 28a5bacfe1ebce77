import re
from collections import namedtuple
from pathlib import Path

WORDS = 16
WORD_MASK = 0xff

COMMANDS = ('CMD_WRITE', 'CMD_READ', 'CMD_SEARCH', 'CMD_TOKEN', 'CMD_CLEAR')
RESPONSES = ('RSP_DATA', 'RSP_MATCH', 'RSP_MISS', 'RSP_PUSHED', 'RSP_COMPACTED',
             'RSP_FULL', 'RSP_DONE', 'RSP_ERROR')

CODE_NAME = re.compile(r'\b(?:CMD|RSP)_\w+')
CODE_LINE = re.compile(r"\s*localparam\s+logic\s+\[2:0\]\s+((?:CMD|RSP)_[A-Z]+)\s*=\s*3'd([0-7])\s*;\s*")

# count is N once the command is carried out
Response = namedtuple('Response', 'kind addr data last count')


# PACKAGE CODES
def parse_codes(text, source='package'):
    """Command and response codes from the text of sukmatch_pkg, by name."""
    codes = {}
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split('//', 1)[0]
        if not CODE_NAME.search(code):
            continue
        found = CODE_LINE.fullmatch(code)
        if not found:
            raise ValueError(f'{source}:{number}: cannot read code line: {line.strip()}')
        name, value = found.group(1), int(found.group(2))
        if name not in COMMANDS + RESPONSES:
            raise ValueError(f'{source}:{number}: unknown code {name}')
        if name in codes:
            raise ValueError(f'{source}:{number}: {name} defined twice')
        codes[name] = value

    missing = [name for name in COMMANDS + RESPONSES if name not in codes]
    if missing:
        raise ValueError(f'{source}: missing codes {", ".join(missing)}')
    for group in (COMMANDS, RESPONSES):
        values = [codes[name] for name in group]
        if len(set(values)) != len(values):
            raise ValueError(f'{source}: two codes share a value in {group[0][:3]}')
    return codes


def read_codes(path):
    path = Path(path)
    return parse_codes(path.read_text(), str(path))


# REFERENCE
class Carm:
    """Words, count and answers of the CARM as the controller drives it."""

    def __init__(self, codes, words=None):
        self.codes = codes
        self.words = list(words) if words is not None else [0] * WORDS
        self.count = 0

    def hits(self, key, mask):
        return [w for w in range(self.count) if (self.words[w] ^ key) & ~mask & WORD_MASK == 0]

    def apply(self, op, addr, data, mask):
        """Carry out one accepted command and return its responses in order."""
        code = self.codes
        addr &= WORDS - 1
        data &= WORD_MASK
        mask &= WORD_MASK

        if op == code['CMD_WRITE']:
            self.words[addr] = data
            self.count = max(self.count, addr + 1)
            return [self.answer('RSP_DONE', addr)]

        if op == code['CMD_READ']:
            return [self.answer('RSP_DATA', addr, self.words[addr])]

        if op == code['CMD_SEARCH']:
            hits = self.hits(data, mask)
            if not hits:
                return [self.answer('RSP_MISS', 0)]
            return [self.answer('RSP_MATCH', w, last=(w == hits[-1])) for w in hits]

        if op == code['CMD_TOKEN']:
            hits = self.hits(data, mask)
            if hits:
                x = hits[0]
                self.words[x] = self.words[self.count - 1]
                self.count -= 1
                return [self.answer('RSP_COMPACTED', x)]
            if self.count < WORDS:
                # The push writes every bit of the key, masked bits included.
                pushed = self.count
                self.words[pushed] = data
                self.count += 1
                return [self.answer('RSP_PUSHED', pushed)]
            return [self.answer('RSP_FULL', 0)]

        if op == code['CMD_CLEAR']:
            self.count = 0
            return [self.answer('RSP_DONE', addr)]

        return [self.answer('RSP_ERROR', addr)]

    def answer(self, name, addr, data=0, last=True):
        return Response(self.codes[name], addr, data, int(last), self.count)
