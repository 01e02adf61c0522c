"""Stimulus and expectation tables of the generated whole-macro testbenches, and the co-simulated
pattern's checks run in ngspice on stand-in waveforms."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_decks  # noqa: E402
from test_measurements import failed, figures, run  # noqa: E402,F401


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
    presets = dict(re.findall(r"\.ic v\(xdut\.xcore\.xarr\.(xr\d+c\d+)_q\)=(\S+)", text))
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


# the co-simulated pattern deck

def pattern_text(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_decks, "HERE", tmp_path)
    gen_decks.pattern(gen_decks.checkerboard, "test", "pattern")
    return (tmp_path / "pattern.sp").read_text()


def instance(text, name):
    """An instance line with its continuation lines, joined."""
    lines = text.split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    joined = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        joined.append(line[1:])
    return " ".join(joined)


def vectors(line):
    return [part.split() for part in re.findall(r"\[([^\]]*)\]", line)]


def test_pattern_deck_runs_the_controller_between_bridges(tmp_path, monkeypatch):
    text = pattern_text(tmp_path, monkeypatch)
    assert '.model controller d_cosim simulation="$ROOT/build/cosim/fb_pattern_top.so" delay=100p' in text
    assert ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p" in text
    assert ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p" in text
    # the truncation tolerance of the other whole-macro benches, which ngspice drops to 1 for XSPICE
    assert re.search(r"^set xtrtol=7\ntran ", text, re.M)

    bits = [f"Q{i}" for i in range(15, -1, -1)]
    bridge_in, logic_in = vectors(instance(text, "ALOGIC_IN"))
    assert bridge_in == ["RSTN", "CLK"] + bits
    inputs, outputs = vectors(instance(text, "ALOGIC"))
    assert inputs == logic_in
    # to_macro {ce, we, addr, d}, then to_checks {full, empty, rd_valid, rd_data}
    pins = ["CE", "WE", "A3", "A2", "A1", "A0"] + [f"D{i}" for i in range(15, -1, -1)]
    checks = ["FULL", "EMPTY", "RVALID"] + [f"R{i}" for i in range(15, -1, -1)]
    assert outputs == [f"{node.lower()}_l" for node in pins + checks]
    assert vectors(instance(text, "ALOGIC_PINS")) == [outputs[:22], [f"S{pin}" for pin in pins]]
    assert vectors(instance(text, "ALOGIC_CHECKS")) == [outputs[22:], checks]

    # every macro input through a kit buffer, none from a PWL source
    for pin in pins:
        assert f"XB{pin} {pin} S{pin} VDDB 0 sg13g2_buf_2" in text
        assert f"Vs{pin} " not in text
    for bit in range(16):
        assert f"XL{bit} Q{bit} VDDB 0 dff_d_input" in text
        assert f"CQ{bit} Q{bit} 0 5f" in text


def test_pattern_deck_counts_32_wordline_starts(tmp_path, monkeypatch):
    text = pattern_text(tmp_path, monkeypatch)
    assert "if abs(wlen_rises - 32) > 0.5" in text
    assert f"let up = (v(xdut.wlen) gt vhalf) * (time lt {gen_decks.rise(33):.2f}n)" in text


def test_pattern_deck_holds_the_hit_and_flag_checks(tmp_path, monkeypatch):
    text = pattern_text(tmp_path, monkeypatch)
    writes, reads = list(range(16)), [16 + k for k in range(16)]
    expect = {k: gen_decks.checkerboard(k) for k in range(16)}
    for lines in (gen_decks.launch_checks(), gen_decks.hit_checks(expect, writes, reads),
                  gen_decks.flag_checks(writes, reads, 33)):
        assert "\n".join(lines) in text
    assert re.search(r"^tran 20p 676\.0n 0 0\.5n$", text, re.M)


# the hit and flag checks on stand-in waveforms: CLK, D and A0 from the controller, Q from the
# macro, the flags and the received word, each a PWL source

VDD = 1.2
LAUNCH = 0.25        # ns after each edge


def waveform(changes, start=0):
    """PWL points for a 0/1 signal that takes each (ns, level) of changes, with 0.1 ns edges."""
    points, level = [(0.0, start)], start
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + 0.1, new)]
            level = new
    return " ".join(f"{t:.3f}n {v * VDD:g}" for t, v in points)


def word_changes(words):
    """{bit: [(ns, level)]} for a list of (ns, word)."""
    return {bit: [(t, (w >> bit) & 1) for t, w in words] for bit in range(16)}


def standin(q_words=None, received=None, valid=None, full=None, empty=None, launch=LAUNCH):
    rise = gen_decks.rise
    hits = [gen_decks.checkerboard(k) for k in range(16)]
    q_words = q_words or [(rise(17 + k) + 2, hits[k]) for k in range(16)]
    received = received or [(rise(18 + k) + LAUNCH, hits[k]) for k in range(16)]
    valid = valid or [(rise(18) + LAUNCH, 1), (rise(34) + LAUNCH, 0)]
    full = full or [(rise(15) + LAUNCH, 1), (rise(16) + LAUNCH, 0)]
    empty = empty or [(1, 1), (rise(0) + LAUNCH, 0), (rise(31) + LAUNCH, 1)]
    clock = [(rise(n) - 0.05, 1) for n in range(35)] + [(rise(n) + 10, 0) for n in range(35)]
    nodes = {"clk": waveform(clock),
             "a0": waveform([(rise(k) + launch, k & 1) for k in range(16)]),
             "rvalid": waveform(valid), "full": waveform(full), "empty": waveform(empty)}
    for prefix, words in (("d", [(rise(k) + launch, hits[k]) for k in range(16)]),
                          ("q", q_words), ("r", received)):
        for bit, changes in word_changes(words).items():
            nodes[f"{prefix}{bit}"] = waveform(changes)
    writes, reads = list(range(16)), [16 + k for k in range(16)]
    tail = (gen_decks.vhalf_lines() + gen_decks.launch_checks()
            + gen_decks.hit_checks({k: hits[k] for k in range(16)}, writes, reads)
            + gen_decks.flag_checks(writes, reads, 33))
    return (["hit and flag checks"] + [f"V{node} {node} 0 PWL({points})" for node, points in nodes.items()]
            + [".control", "tran 20p 676n 0 0.5n"] + tail + [".endc", ".end"])


def test_checks_of_a_clean_run(tmp_path):
    values = figures(run(tmp_path, standin()))
    assert values["bits_read"] == 256
    assert values["bits_correct"] == 256
    assert values["flag_errors"] == 0
    assert values["flag_cycles"] == 34
    for k in range(16):
        assert values[f"hit_written_{k}"] == gen_decks.checkerboard(k)
        assert values[f"hit_received_{k}"] == gen_decks.checkerboard(k)
    # the clock's 50% point is at the edge, the pins' 0.05 ns after the start of their edge
    assert values["launch_min_ps"] == pytest.approx((LAUNCH + 0.05) * 1000, abs=2)
    assert values["launch_max_ps"] == pytest.approx((LAUNCH + 0.05) * 1000, abs=2)


def test_a_slower_launch_reads_as_such(tmp_path):
    values = figures(run(tmp_path, standin(launch=0.6)))
    assert values["launch_min_ps"] == pytest.approx(650, abs=2)


def test_a_bit_wrong_at_the_q_pin_only_is_counted(tmp_path):
    rise = gen_decks.rise
    hits = [gen_decks.checkerboard(k) for k in range(16)]
    # read 5's Q bit 3 settles only after the controller has taken it
    q_words = [(rise(17 + k) + 2, hits[k]) for k in range(16)]
    q_words[5] = (rise(17 + 5) + 2, hits[5] ^ 0x0008)
    q_words.insert(6, (rise(18 + 5) + 1, hits[5]))
    values = figures(run(tmp_path, standin(q_words=q_words)))
    assert values["bits_correct"] == 255
    assert values["hit_received_5"] == hits[5]


def test_a_bit_wrong_in_the_received_word_only_is_counted(tmp_path):
    rise = gen_decks.rise
    hits = [gen_decks.checkerboard(k) for k in range(16)]
    received = [(rise(18 + k) + LAUNCH, hits[k] ^ (0x8000 if k == 9 else 0)) for k in range(16)]
    values = figures(run(tmp_path, standin(received=received)))
    assert values["bits_correct"] == 255
    assert values["hit_received_9"] == hits[9] ^ 0x8000
    assert values["hit_received_8"] == hits[8]


def test_a_word_received_without_rd_valid_is_wrong(tmp_path):
    rise = gen_decks.rise
    # rd_valid drops for read 12 alone
    valid = [(rise(18) + LAUNCH, 1), (rise(30) + LAUNCH, 0), (rise(31) + LAUNCH, 1), (rise(34) + LAUNCH, 0)]
    values = figures(run(tmp_path, standin(valid=valid)))
    assert values["bits_correct"] == 240


@pytest.mark.parametrize("full, empty, errors", [
    # full a cycle early
    ([(gen_decks.rise(14) + LAUNCH, 1), (gen_decks.rise(16) + LAUNCH, 0)], None, 1),
    # full held one cycle after the first read
    ([(gen_decks.rise(15) + LAUNCH, 1), (gen_decks.rise(17) + LAUNCH, 0)], None, 1),
    # empty a cycle late after the sixteenth read, and never high in reset
    (None, [(gen_decks.rise(32) + LAUNCH, 1)], 2),
])
def test_flag_errors_count_cycles(tmp_path, full, empty, errors):
    values = figures(run(tmp_path, standin(full=full, empty=empty)))
    assert values["flag_errors"] == errors
    assert values["bits_correct"] == 256


def test_both_flags_wrong_in_one_cycle_count_once(tmp_path):
    rise = gen_decks.rise
    full = [(rise(15) + LAUNCH, 1), (rise(16) + LAUNCH, 0), (rise(20) + LAUNCH, 1), (rise(21) + LAUNCH, 0)]
    empty = [(1, 1), (rise(0) + LAUNCH, 0), (rise(20) + LAUNCH, 1), (rise(21) + LAUNCH, 0), (rise(31) + LAUNCH, 1)]
    assert figures(run(tmp_path, standin(full=full, empty=empty)))["flag_errors"] == 1


def test_checks_fail_on_a_missing_node(tmp_path):
    lines = [line for line in standin() if not line.startswith("Vr7 ")]
    assert failed(run(tmp_path, lines))


def test_active_deck_probes_the_wordlines_inside_the_core():
    # the wordlines are nets of fb_core, one level below the macro; a probe of a net that does
    # not exist reads 0 V and would count no pulse at all
    text = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "active.sp").read_text()
    for row in range(16):
        assert f"v(xdut.xcore.wl{row})" in text
    assert "v(xdut.wl0)" not in text
