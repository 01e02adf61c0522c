"""The hit table of a pattern run's log."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hit_table"
sys.path.insert(0, str(ROOT / "tools"))

import hit_table  # noqa: E402


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "hit_table.py"), str(path)],
                          capture_output=True, text=True)


def test_clean_log_gives_every_hit_once():
    result = run_cli(CASES / "clean.log")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.strip().split("\n")
    assert rows[0].split() == ["hit", "written", "received"]
    assert len(rows) == 17
    for k, row in enumerate(rows[1:]):
        word = "0xAAAA" if k % 2 == 0 else "0x5555"
        assert row.split() == [str(k), word, word]


def test_a_changed_word_is_marked_on_its_row_alone():
    hits = hit_table.read_hits(CASES / "changed.log")
    assert hits["received"][7] == 0x5554
    assert hits["written"][7] == 0x5555
    rows = hit_table.table(hits).split("\n")[1:]
    assert rows[7].split() == ["7", "0x5555", "0x5554", "differs"]
    assert [k for k, row in enumerate(rows) if "differs" in row] == [7]


def test_words_read_in_order():
    hits = hit_table.read_hits(CASES / "clean.log")
    assert hits["written"] == [0xAAAA, 0x5555] * 8
    assert hits["received"] == hits["written"]


def test_missing_log_fails():
    result = run_cli(CASES / "nosuch.log")
    assert result.returncode != 0
    assert "nosuch.log" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, says", [
    ("missing.log", "no hit_received line for hit 15"),
    ("garbled_value.log", "not a 16-bit word"),
    ("garbled_empty.log", "not a 16-bit word"),
    ("garbled_range.log", "not a 16-bit word"),
    ("garbled_index.log", "no hit '16'"),
    ("repeated.log", "given twice"),
])
def test_missing_or_garbled_hit_lines_fail(name, says):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert says in result.stderr
    assert result.stdout == ""
    with pytest.raises(hit_table.LogError):
        hit_table.read_hits(CASES / name)
