import logging
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
from cocotb.types import LogicArray

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'tb'))
import traffic  # noqa: E402
from carm_reference import Carm, parse_codes, read_codes  # noqa: E402

PACKAGE = """\
// Command and response codes of the sukmatch controller.
package sukmatch_pkg;

  // COMMANDS
  localparam logic [2:0] CMD_WRITE = 3'd0;
  localparam logic [2:0] CMD_READ = 3'd1;
  localparam logic [2:0] CMD_SEARCH = 3'd2;
  localparam logic [2:0] CMD_TOKEN = 3'd3;
  localparam logic [2:0] CMD_CLEAR = 3'd4;

  // RESPONSES
  localparam logic [2:0] RSP_DATA = 3'd0;
  localparam logic [2:0] RSP_MATCH = 3'd1;
  localparam logic [2:0] RSP_MISS = 3'd2;
  localparam logic [2:0] RSP_PUSHED = 3'd3;
  localparam logic [2:0] RSP_COMPACTED = 3'd4;
  localparam logic [2:0] RSP_FULL = 3'd5;
  localparam logic [2:0] RSP_DONE = 3'd6;
  localparam logic [2:0] RSP_ERROR = 3'd7;

endpackage
"""

C = parse_codes(PACKAGE)
WRITE, READ, SEARCH, TOKEN, CLEAR = (C[n] for n in ('CMD_WRITE', 'CMD_READ', 'CMD_SEARCH',
                                                    'CMD_TOKEN', 'CMD_CLEAR'))


def loaded(words):
    carm = Carm(C)
    for addr, word in enumerate(words):
        carm.apply(WRITE, addr, word, 0)
    return carm


def answers(responses):
    return [(r.kind, r.addr, r.data, r.last, r.count) for r in responses]


# PACKAGE CODES
def test_codes_from_package_text():
    assert [C[n] for n in ('CMD_WRITE', 'CMD_READ', 'CMD_SEARCH', 'CMD_TOKEN', 'CMD_CLEAR')] == \
        [0, 1, 2, 3, 4]
    assert C['RSP_COMPACTED'] == 4 and C['RSP_FULL'] == 5 and C['RSP_ERROR'] == 7


def test_aligned_code_lines_are_read():
    text = PACKAGE.replace('CMD_READ = ', 'CMD_READ    = ').replace("3'd6;", "3'd6;  // no data")
    assert parse_codes(text)['CMD_READ'] == 1 and parse_codes(text)['RSP_DONE'] == 6


@pytest.mark.parametrize('old, new', [
    ("CMD_TOKEN = 3'd3;", "CMD_TOKEN = 3'd3"),
    ("CMD_TOKEN = 3'd3;", "CMD_TOKEN = 3'b011;"),
    ("RSP_FULL = 3'd5;", "RSP_FULL = 3'd9;"),
    ("logic [2:0] RSP_MISS", "logic [3:0] RSP_MISS"),
    ("localparam logic [2:0] RSP_DATA", "localparm logic [2:0] RSP_DATA"),
])
def test_garbled_code_line_fails(old, new):
    assert old in PACKAGE
    with pytest.raises(ValueError, match='cannot read'):
        parse_codes(PACKAGE.replace(old, new))


def test_missing_code_fails():
    text = '\n'.join(line for line in PACKAGE.splitlines() if 'RSP_ERROR' not in line)
    with pytest.raises(ValueError, match='RSP_ERROR'):
        parse_codes(text)


def test_duplicate_and_unknown_codes_fail():
    with pytest.raises(ValueError, match='twice'):
        parse_codes(PACKAGE + "localparam logic [2:0] CMD_READ = 3'd1;\n")
    with pytest.raises(ValueError, match='share'):
        parse_codes(PACKAGE.replace("CMD_CLEAR = 3'd4", "CMD_CLEAR = 3'd3"))
    with pytest.raises(ValueError, match='unknown'):
        parse_codes(PACKAGE + "localparam logic [2:0] CMD_RESET = 3'd5;\n")


def test_codes_of_the_package():
    package = Path(__file__).resolve().parents[1] / 'rtl' / 'sukmatch_pkg.sv'
    assert read_codes(package) == C


def test_missing_package_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_codes(tmp_path / 'sukmatch_pkg.sv')


# CARM
def test_write_read_and_count():
    carm = Carm(C)
    assert answers(carm.apply(WRITE, 5, 0x1c4, 0)) == [(C['RSP_DONE'], 5, 0, 1, 6)]
    assert answers(carm.apply(READ, 5, 0, 0)) == [(C['RSP_DATA'], 5, 0xc4, 1, 6)]
    assert answers(carm.apply(WRITE, 2, 0x31, 0)) == [(C['RSP_DONE'], 2, 0, 1, 6)]


def test_two_match_search_in_priority_order():
    carm = loaded([0x31, 0xa6, 0x5b, 0x26, 0xa6, 0xc4])
    assert answers(carm.apply(SEARCH, 0, 0xa6, 0x00)) == [
        (C['RSP_MATCH'], 1, 0, 0, 6), (C['RSP_MATCH'], 4, 0, 1, 6)]
    assert [r.addr for r in carm.apply(SEARCH, 0, 0x26, 0x80)] == [1, 3, 4]
    assert [r.addr for r in carm.apply(SEARCH, 0, 0x00, 0xff)] == [0, 1, 2, 3, 4, 5]
    assert answers(carm.apply(SEARCH, 0, 0x77, 0x00)) == [(C['RSP_MISS'], 0, 0, 1, 6)]


def test_stale_words_never_match():
    carm = loaded([0x31, 0xa6, 0x5b])
    carm.apply(CLEAR, 9, 0, 0)
    assert carm.count == 0
    assert answers(carm.apply(SEARCH, 0, 0x31, 0)) == [(C['RSP_MISS'], 0, 0, 1, 0)]
    assert answers(carm.apply(READ, 1, 0, 0)) == [(C['RSP_DATA'], 1, 0xa6, 1, 0)]


def test_compact_far_from_top():
    carm = loaded([0x31, 0xa6, 0x5b, 0x26, 0xa6, 0xc4])
    assert answers(carm.apply(TOKEN, 0, 0xa6, 0)) == [(C['RSP_COMPACTED'], 1, 0, 1, 5)]
    assert carm.words[:6] == [0x31, 0xc4, 0x5b, 0x26, 0xa6, 0xc4]


def test_compact_next_to_top_and_on_top():
    carm = loaded([0x31, 0xa6, 0x5b, 0x26, 0x77, 0xc4])
    assert answers(carm.apply(TOKEN, 0, 0x77, 0)) == [(C['RSP_COMPACTED'], 4, 0, 1, 5)]
    assert carm.words[:6] == [0x31, 0xa6, 0x5b, 0x26, 0xc4, 0xc4]
    assert answers(carm.apply(TOKEN, 0, 0xc4, 0)) == [(C['RSP_COMPACTED'], 4, 0, 1, 4)]
    assert carm.words[:6] == [0x31, 0xa6, 0x5b, 0x26, 0xc4, 0xc4]
    assert answers(carm.apply(SEARCH, 0, 0xc4, 0)) == [(C['RSP_MISS'], 0, 0, 1, 4)]


def test_push_stores_the_whole_key():
    carm = loaded([0x31, 0xa6])
    assert answers(carm.apply(TOKEN, 0, 0x77, 0x0f)) == [(C['RSP_PUSHED'], 2, 0, 1, 3)]
    assert carm.words[2] == 0x77


def test_push_into_full_memory():
    carm = loaded(range(0x10, 0x20))
    before = list(carm.words)
    assert answers(carm.apply(TOKEN, 0, 0x77, 0)) == [(C['RSP_FULL'], 0, 0, 1, 16)]
    assert carm.words == before and carm.count == 16
    assert answers(carm.apply(TOKEN, 0, 0x1f, 0)) == [(C['RSP_COMPACTED'], 15, 0, 1, 15)]
    assert answers(carm.apply(TOKEN, 0, 0x77, 0)) == [(C['RSP_PUSHED'], 15, 0, 1, 16)]


def test_unknown_code_changes_nothing():
    carm = loaded([0x31, 0xa6, 0x5b])
    before = list(carm.words)
    for op in (5, 6, 7):
        assert answers(carm.apply(op, 9, 0xaa, 0x55)) == [(C['RSP_ERROR'], 9, 0, 1, 3)]
    assert carm.words == before and carm.count == 3


# TRAFFIC CHECKER
class Port:
    def __init__(self, text):
        self.value = LogicArray(text)


def top(kind=0, addr=0, data=0, last=1, count=0, valid='1'):
    fields = dict(rsp_valid=(valid, 1), rsp_kind=(kind, 3), rsp_addr=(addr, 4),
                  rsp_data=(data, 8), rsp_last=(last, 1), count=(count, 5))
    return SimpleNamespace(**{name: Port(value if isinstance(value, str) else f'{value:0{width}b}')
                              for name, (value, width) in fields.items()})


def checker():
    return traffic.Checker(C, Carm(C), logging.getLogger('traffic'))


def test_token_count_shows_with_its_answer():
    check = checker()
    check.accept(WRITE, 2, 0x31, 0)
    check.accept(TOKEN, 0, 0x77, 0)
    check.sample(top(C['RSP_DONE'], 2, count=3), 1)
    check.sample(top(C['RSP_PUSHED'], 3, count=4), 2)
    assert check.mismatches == 0 and not check.expected

    check = checker()
    check.accept(WRITE, 2, 0x31, 0)
    check.accept(TOKEN, 0, 0x77, 0)
    check.sample(top(C['RSP_DONE'], 2, count=4), 1)
    assert check.mismatches == 1


def test_wrong_or_unknown_fields_are_mismatches():
    check = checker()
    check.accept(WRITE, 2, 0x31, 0)
    check.accept(READ, 2, 0, 0)
    check.sample(top(C['RSP_DONE'], 2, count=3), 1)
    check.sample(top(C['RSP_DATA'], 2, data=0x13, count=3), 2)
    check.sample(top(C['RSP_DONE'], 2, count=3), 3)
    check.sample(top(valid='x'), 4)
    assert check.mismatches == 3


def test_late_response_is_missing():
    check = checker()
    check.accept(SEARCH, 0, 0x31, 0)
    for cycle in range(traffic.RESPONSE_TIMEOUT):
        check.sample(top(valid='0'), cycle)
    assert check.missing == 0
    check.sample(top(valid='0'), traffic.RESPONSE_TIMEOUT)
    assert check.missing == 1 and not check.expected
