"""Stimulus and expectation tables of the generated whole-macro testbenches."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_decks  # noqa: E402


def pwl_points(line):
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    times = [float(t.rstrip("n")) for t in body[0::2]]
    levels = [0 if v == "0" else 1 for v in body[1::2]]
    return times, levels


def level_at(points, t):
    times, levels = points
    value = levels[0]
    for time, level in zip(times, levels):
        if time <= t:
            value = level
    return value


def test_checkerboard_alternates_by_bit_and_by_word():
    assert gen_decks.checkerboard(0) == 0xAAAA
    assert gen_decks.checkerboard(1) == 0x5555
    assert gen_decks.checkerboard(6) == gen_decks.checkerboard(0)


def test_unique_words_differ_in_every_nibble():
    words = [gen_decks.unique(w) for w in range(16)]
    assert len(set(words)) == 16
    assert gen_decks.unique(0x3) == 0xC3C3
    for a in range(16):
        for b in range(a + 1, 16):
            diff = words[a] ^ words[b]
            assert all((diff >> shift) & 0xF for shift in (0, 4, 8, 12))


def test_aliased_decoder_is_caught_by_unique_data_only():
    # A2 wired to A1: addresses 4 and 0 land on one word (0 -> 0, 4 -> 0 when A1 = 0)
    alias = {w: (w & 0b1011) | ((w & 0b0010) << 1) for w in range(16)}
    checker_blind = all(gen_decks.checkerboard(w) == gen_decks.checkerboard(alias[w]) for w in range(16))
    unique_blind = all(gen_decks.unique(w) == gen_decks.unique(alias[w]) for w in range(16))
    assert checker_blind
    assert not unique_blind


@pytest.mark.parametrize("levels", [[1, 0, 0, 1, 1, 0], [0, 1, 1, 1, 0, 1]])
def test_pwl_level_is_stable_around_each_capturing_edge(levels):
    edges = [gen_decks.rise(n) for n in range(len(levels))]
    points = pwl_points(gen_decks.pwl("s", "S", levels, edges))
    for n, level in enumerate(levels):
        edge = edges[n]
        assert level_at(points, edge - 1.0) == level
        assert level_at(points, edge + 1.0) == level


def test_pattern_presets_the_inverse_of_what_it_writes(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_decks, "HERE", tmp_path)
    gen_decks.pattern(gen_decks.checkerboard, "test", "pattern")
    text = (tmp_path / "pattern.sp").read_text()
    presets = dict(re.findall(r"\.ic v\(xdut\.xarr\.(xr\d+c\d+)_q\)=(\S+)", text))
    assert len(presets) == 256
    for word in range(16):
        for bit in range(16):
            written = (gen_decks.checkerboard(word) >> bit) & 1
            preset = 0 if presets[f"xr{word}c{bit}"] == "0" else 1
            assert preset == 1 - written


def test_pattern_reads_every_bit_once(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_decks, "HERE", tmp_path)
    gen_decks.pattern(gen_decks.checkerboard, "test", "pattern")
    text = (tmp_path / "pattern.sp").read_text()
    assert len(re.findall(r"^let bits_read = bits_read \+ 1$", text, re.M)) == 256


@pytest.mark.parametrize("bench", ["pattern", "access", "standby", "active", "split", "array_standby"])
def test_preset_check_counts_every_preset_node_at_its_level(tmp_path, monkeypatch, bench):
    monkeypatch.setattr(gen_decks, "HERE", tmp_path)
    if bench == "pattern":
        gen_decks.pattern(gen_decks.checkerboard, "test", "pattern")
    else:
        getattr(gen_decks, bench)()
    text = (tmp_path / f"{bench}.sp").read_text()
    presets = {}
    for line in re.findall(r"^\.ic (.*)$", text, re.M):
        for node, level in re.findall(r"v\((\S+?)\)=(\S+)", line):
            presets[node] = 0 if level == "0" else 1
    assert len(presets) == 512
    checks = dict(re.findall(r"^meas tran (p\S+) find v\((\S+?)\) at=", text, re.M))
    assert sorted(checks.values()) == sorted(presets)
    for name, node in checks.items():
        expected = "gt" if presets[node] else "lt"
        assert f"let preset_held = preset_held + ({name} {expected} vhalf)" in text


def test_preset_check_flags_a_node_at_the_wrong_level():
    lines = gen_decks.preset_check({w: 0 for w in range(16)}, 5.0)
    assert "let preset_held = preset_held + (pq_3_7 lt vhalf)" in lines
    assert "let preset_held = preset_held + (pqb_3_7 gt vhalf)" in lines
    assert lines[-1] == "print preset_held"
