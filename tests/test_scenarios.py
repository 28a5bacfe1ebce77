import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import scenarios  # noqa: E402

WORDS = 'words = [' + ', '.join(['0x00'] * 16) + ']\n'


def write_case(folder, text):
    (folder / 'case.toml').write_text(text)


def test_cases_load():
    for name in scenarios.NAMES:
        words, cycles, ranges = scenarios.load(name)
        assert len(words) == 16 and cycles


def test_search_case_holds_its_ranges():
    _, cycles, ranges = scenarios.load('search')
    for key in ('energy', 'energy_masked'):
        first, last = ranges[key]
        assert all(cycles[k][0] == 'search' for k in range(first, last + 1))
    first, again = ranges['history']
    assert cycles[first] == cycles[again]


def test_expected_answers():
    words = [0x5A, 0xDA] + [0x00] * 14
    cycles = [('search', 0x5A, 0x00), ('compact', 1, 0), ('read', 0), ('search', 0x5A, 0x80)]
    answers = scenarios.expected(words, cycles)
    assert answers[0]['match'][:2] == [1, 0] and answers[0]['misses'][1] == 1
    assert answers[1]['memory'][0] == 0xDA and answers[2]['q'] == 0xDA
    assert answers[3]['match'][:2] == [1, 1]


@pytest.mark.parametrize('text', [
    '',
    'words = [1, 2]\ncycles = [["read", 0]]\n',
    WORDS + 'cycles = []\n',
    WORDS + 'cycles = [["read"]]\n',
    WORDS + 'cycles = [["read", 16]]\n',
    WORDS + 'cycles = [["jump", 0]]\n',
    WORDS + 'cycles = [["write", 0, 256]]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nenergy = [1, 0]\n',
    WORDS + 'cycles = [["read", 0' + '\n',
    WORDS + 'cycles = 3\n',
    WORDS + 'cycles = [[["read"], 0]]\n',
    WORDS + 'cycles = [[{kind = "read"}, 0]]\n',
    WORDS + 'cycles = [["read", "3"]]\n',
    WORDS + 'cycles = [["read", 3.0]]\n',
    WORDS + 'cycles = [["read", true]]\n',
    WORDS + 'cycles = [["write", "3", 0]]\n',
    WORDS + 'cycles = [["write", 3.5, 0]]\n',
    WORDS + 'cycles = [["compact", 1, "0"]]\n',
    WORDS + 'cycles = [["compact", 1, 0.0]]\n',
    WORDS + 'cycles = [["compact", 1, false]]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1], ["read", 2]]\nhistory = [0, 1, 2]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nhistory = [0]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nhistory = 1\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nhistory = "01"\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nenergy = ["0", "1"]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nenergy = [0.0, 1.0]\n',
    WORDS + 'cycles = [["read", 0], ["read", 1]]\nenergy_masked = [false, true]\n',
])
def test_garbled_case_fails(tmp_path, text):
    write_case(tmp_path, text)
    with pytest.raises(scenarios.ScenarioError) as caught:
        scenarios.load('case', tmp_path)
    message = str(caught.value)
    assert message.startswith(f'{tmp_path / "case.toml"}: ') and '\n' not in message


def test_case_outside_utf8_fails(tmp_path):
    (tmp_path / 'case.toml').write_bytes(b'words = [0xff]\n# \xff\n')
    with pytest.raises(scenarios.ScenarioError):
        scenarios.load('case', tmp_path)


def test_missing_case_fails(tmp_path):
    with pytest.raises(scenarios.ScenarioError):
        scenarios.load('case', tmp_path)
