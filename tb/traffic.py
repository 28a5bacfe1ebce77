import json
import os
import random
from collections import Counter, deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from carm_reference import COMMANDS, WORDS, Carm, read_codes

CLOCK_NS = 10
RESPONSE_TIMEOUT = 24  # cycles without an answer while one is owed
READY_TIMEOUT = 64     # cycles a command may wait on cmd_ready
REPORTED = 20          # mismatches written to the log

POOL = (0x00, 0xff, 0x5a, 0xa5, 0x31, 0x26, 0xa6, 0x0f)

COVERAGE = ('write', 'read', 'clear', 'unknown',
            'search_miss', 'search_single', 'search_multi',
            'search_mask_none', 'search_mask_msb', 'search_mask_full', 'search_mask_other',
            'compact_far', 'compact_next', 'compact_top',
            'push', 'push_masked', 'full', 'fill')


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f'{name} is not set')
    return value


def level(handle):
    """Integer value of a port, or None while any bit is X or Z."""
    value = handle.value
    return int(value) if value.is_resolvable else None


# STIMULUS
class Traffic:
    """Random commands steered by the reference's words and count."""

    def __init__(self, codes, carm, seed):
        self.code = codes
        self.carm = carm
        self.rng = random.Random(seed)
        self.filling = True
        self.full_tries = 0
        self.low_mark = 0
        self.unknown = [op for op in range(8) if op not in
                        [codes[name] for name in COMMANDS]]

        # Every word gets a known value first, whatever the macro held at start.
        self.preload = deque((codes['CMD_WRITE'], w, self.rng.randrange(256), 0)
                             for w in range(WORDS))
        self.preload.append((codes['CMD_CLEAR'], 0, 0, 0))

    def gap(self):
        return self.rng.choice((1, 2, 3)) if self.rng.random() < 0.15 else 0

    def command(self):
        if self.preload:
            return self.preload.popleft()

        rng = self.rng
        code = self.code
        n = self.carm.count

        # Fill to 16 words and try a few pushes there, then drain to a low mark
        if self.filling and n == WORDS:
            if self.full_tries == 0:
                self.filling = False
                self.low_mark = rng.randrange(6)
            else:
                self.full_tries -= 1
        elif not self.filling and n <= self.low_mark:
            self.filling = True
            self.full_tries = rng.randrange(2, 8)

        r = rng.random()
        if r < 0.03:
            return rng.choice(self.unknown), rng.randrange(16), rng.randrange(256), rng.randrange(256)
        if r < (0.035 if self.filling else 0.05):
            self.filling = True
            return code['CMD_CLEAR'], rng.randrange(16), 0, 0
        if r < 0.15:
            return code['CMD_READ'], self.address(0.7), 0, 0
        if r < 0.27:
            if self.filling and n < WORDS and rng.random() < 0.7:
                addr = n
            else:
                addr = self.address(0.8)
            return code['CMD_WRITE'], addr, self.value(), 0
        if r < 0.47:
            return code['CMD_SEARCH'], 0, self.search_key(), self.mask(0.35, 0.2, 0.15, 0.15)
        return self.token()

    def address(self, inside):
        n = self.carm.count
        if n and self.rng.random() < inside:
            return self.rng.randrange(n)
        return self.rng.randrange(16)

    def value(self):
        return self.rng.choice(POOL) if self.rng.random() < 0.4 else self.rng.randrange(256)

    def search_key(self):
        r = self.rng.random()
        if self.carm.count and r < 0.55:
            return self.carm.words[self.rng.randrange(self.carm.count)]
        return self.value()

    def mask(self, none, msb, full, bit):
        """Mask drawn as none, MSB only, full, one bit or random, by these shares."""
        r = self.rng.random()
        if r < none:
            return 0x00
        if r < none + msb:
            return 0x80
        if r < none + msb + full:
            return 0xff
        if r < none + msb + full + bit:
            return 1 << self.rng.randrange(8)
        return self.rng.randrange(256)

    def token(self):
        rng = self.rng
        n = self.carm.count
        hit = rng.random() < (0.25 if self.filling else 0.85)
        if n and hit:
            r = rng.random()
            if r < 0.3 or n == 1:
                x = n - 1
            elif r < 0.6:
                x = n - 2
            else:
                x = rng.randrange(n)
            return self.code['CMD_TOKEN'], 0, self.carm.words[x], self.mask(0.75, 0.1, 0.05, 0.1)

        return self.code['CMD_TOKEN'], 0, rng.randrange(256), self.mask(0.8, 0.1, 0.0, 0.0)


# CHECKER
class Checker:
    """Expected responses in order, with the count each one must carry."""

    def __init__(self, codes, carm, log):
        self.code = codes
        self.carm = carm
        self.log = log
        self.expected = deque()
        self.coverage = Counter({name: 0 for name in COVERAGE})
        self.commands = 0
        self.mismatches = 0
        self.missing = 0
        self.messages = []
        self.visible_count = 0
        self.waiting = 0

    def note(self, text):
        if len(self.messages) < REPORTED:
            self.messages.append(text)
            self.log.error(text)

    def accept(self, op, addr, data, mask):
        code = self.code
        before = self.carm.count
        responses = self.carm.apply(op, addr, data, mask)
        self.commands += 1

        # A token changes count with its answer, everything else on acceptance.
        token = op == code['CMD_TOKEN']
        for response in responses:
            self.expected.append((response, token, (op, addr, data, mask)))
        if not token:
            self.visible_count = self.carm.count

        self.cover(op, mask, before, responses)

    def cover(self, op, mask, before, responses):
        code = self.code
        cover = self.coverage
        kind = responses[0].kind
        if op == code['CMD_WRITE']:
            cover['write'] += 1
        elif op == code['CMD_READ']:
            cover['read'] += 1
        elif op == code['CMD_CLEAR']:
            cover['clear'] += 1
        elif op == code['CMD_SEARCH']:
            if kind == code['RSP_MISS']:
                cover['search_miss'] += 1
            elif len(responses) == 1:
                cover['search_single'] += 1
            else:
                cover['search_multi'] += 1
            masks = {0x00: 'search_mask_none', 0x80: 'search_mask_msb', 0xff: 'search_mask_full'}
            cover[masks.get(mask, 'search_mask_other')] += 1
        elif op == code['CMD_TOKEN']:
            if kind == code['RSP_COMPACTED']:
                x = responses[0].addr
                cover['compact_top' if x == before - 1 else
                      'compact_next' if x == before - 2 else 'compact_far'] += 1
            elif kind == code['RSP_PUSHED']:
                cover['push'] += 1
                if mask:
                    cover['push_masked'] += 1
            else:
                cover['full'] += 1
        else:
            cover['unknown'] += 1

        if before < WORDS and self.carm.count == WORDS:
            cover['fill'] += 1

    def sample(self, dut, now):
        valid = level(dut.rsp_valid)
        if valid == 0:
            if self.expected:
                self.waiting += 1
                if self.waiting > RESPONSE_TIMEOUT:
                    self.note(f'{now}: {len(self.expected)} responses never came')
                    self.missing += len(self.expected)
                    self.expected.clear()
                    self.waiting = 0
            return

        self.waiting = 0
        got = tuple(level(port) for port in
                    (dut.rsp_kind, dut.rsp_addr, dut.rsp_data, dut.rsp_last, dut.count))
        if valid is None:
            self.mismatches += 1
            self.note(f'{now}: rsp_valid unknown')
            return
        if not self.expected:
            self.mismatches += 1
            self.note(f'{now}: response {got} with none owed')
            return

        response, token, command = self.expected.popleft()
        if token:
            self.visible_count = response.count
        want = response._replace(count=self.visible_count)
        if got != tuple(want):
            self.mismatches += 1
            self.note(f'{now}: command {command}: response {got}, expected {tuple(want)} '
                      '(kind, addr, data, last, count)')

    def final_count(self, dut, now):
        count = level(dut.count)
        if count != self.carm.count:
            self.mismatches += 1
            self.note(f'{now}: count {count} at the end, expected {self.carm.count}')


# TEST
@cocotb.test()
async def random_traffic(dut):
    total = int(setting('TRAFFIC_COMMANDS'))
    seed = int(setting('TRAFFIC_SEED'))
    summary = setting('TRAFFIC_SUMMARY')
    codes = read_codes(setting('TRAFFIC_PACKAGE'))

    carm = Carm(codes)
    traffic = Traffic(codes, carm, seed)
    checker = Checker(codes, carm, dut._log)
    stalls = 0

    Clock(dut.clk, CLOCK_NS, unit='ns', impl='gpi').start()
    dut.rst_n.value = 0
    dut.cmd_valid.value = 0
    dut.cmd_op.value = 0
    dut.cmd_addr.value = 0
    dut.cmd_data.value = 0
    dut.cmd_mask.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # Commands and responses are both handled at the falling edge, where every
    # controller output is settled. A command on the port at a rising edge with
    # cmd_ready high was accepted at that edge.
    offered = None
    ready = False
    held = 0
    gap = traffic.gap()
    cycle = 0
    tail = 0
    while True:
        await FallingEdge(dut.clk)
        cycle += 1

        if offered is not None and ready:
            checker.accept(*offered)
            offered = None
            gap = traffic.gap()
        checker.sample(dut, cycle)

        if offered is None and checker.commands < total:
            if gap:
                gap -= 1
                dut.cmd_valid.value = 0
            else:
                offered = traffic.command()
                held = 0
                op, addr, data, mask = offered
                dut.cmd_op.value = op
                dut.cmd_addr.value = addr
                dut.cmd_data.value = data
                dut.cmd_mask.value = mask
                dut.cmd_valid.value = 1
        elif offered is None:
            dut.cmd_valid.value = 0
        else:
            held += 1
            if held > READY_TIMEOUT:
                stalls += 1
                checker.note(f'{cycle}: command {offered} never accepted')
                break

        ready = level(dut.cmd_ready) == 1

        # Stop a few cycles after the last answer, to catch any extra response
        if checker.commands == total and not checker.expected:
            tail += 1
            if tail > 8:
                break

    checker.final_count(dut, cycle)
    errors = checker.mismatches + checker.missing + len(checker.expected) + stalls
    coverage = dict(checker.coverage)
    for name in COVERAGE:
        dut._log.info('%s = %d', name, coverage[name])
    dut._log.info('commands %d, mismatches %d, missing %d, cycles %d',
                  checker.commands, checker.mismatches, checker.missing, cycle)

    with open(summary, 'w') as file:
        json.dump({'seed': seed, 'commands': checker.commands, 'cycles': cycle,
                   'errors': errors, 'mismatches': checker.mismatches,
                   'missing': checker.missing + len(checker.expected), 'stalls': stalls,
                   'coverage': coverage, 'messages': checker.messages}, file, indent=1)

    assert errors == 0, f'{errors} traffic errors'
