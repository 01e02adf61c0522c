"""Known-answer tests of the decks' measurement code, run in ngspice on PWL signals and stand-ins."""
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measurements"
sys.path.insert(0, str(ROOT / "benches"))
import gen_decks  # noqa: E402
import gen_setup_hold  # noqa: E402
import gen_write_slack  # noqa: E402

VDD = 1.2


def run(tmp_path, lines):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "test.sp"
    deck.write_text("\n".join(lines) + "\n")
    return subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)


def failed(result):
    """A run fails by its exit code or by an error line, which also voids a bench's run."""
    text = result.stdout + "\n" + result.stderr
    return result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M) is not None


def figures(result):
    assert not failed(result), result.stdout[-3000:] + result.stderr[-3000:]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def pwl(name, node, points):
    """A PWL source; points are (ns, V)."""
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def step(t, low, high, edge=0.1):
    """Points of a single step from low to high crossing the midpoint at t ns."""
    return [(0, low), (t - edge / 2, low), (t + edge / 2, high)]


# write slack: wordline pulse, flip of the written cell and the slack between them

def write_slack_deck(wordline_points, q_points, qb_points, **nodes):
    names = dict(wordline="wl", q="q", qb="qb", bitline="bl", enable="wen", supply="vdd")
    names.update(nodes)
    return ["write slack measurement",
            f"VDD vdd 0 {VDD}",
            pwl("WL", "wl", wordline_points),
            pwl("Q", "q", q_points),
            pwl("QB", "qb", qb_points),
            pwl("BL", "bl", [(0, VDD), (1.0, VDD), (1.2, 0)]),
            pwl("WEN", "wen", [(0, 0), (1.0, 0), (1.1, VDD)]),
            ".control",
            "tran 10p 4n 0 10p",
            *gen_write_slack.measures(**names),
            ".endc",
            ".end"]


PULSE = [(0, 0), (0.9, 0), (1.1, VDD), (1.5, VDD), (1.7, 0)]      # rises through VDD/2 at 1.0 ns, falls at 1.6 ns


@pytest.mark.parametrize("q_cross, qb_cross", [(1.2, 1.25), (1.3, 1.2)])
def test_write_slack_takes_the_later_storage_node(tmp_path, q_cross, qb_cross):
    result = run(tmp_path, write_slack_deck(PULSE, step(q_cross, 0, VDD, 0.2), step(qb_cross, VDD, 0, 0.2)))
    values = figures(result)
    flip = max(q_cross, qb_cross)
    assert values["wl_pulse_ps"] == pytest.approx(600, abs=1)
    assert values["flip_ps"] == pytest.approx((flip - 1.0) * 1000, abs=1)
    assert values["write_slack_ps"] == pytest.approx((1.6 - flip) * 1000, abs=1)
    assert values["wl_closed"] == 1
    assert values["cell_written"] == 1
    assert values["preset_held"] == 1


@pytest.mark.parametrize("q, qb", [([(0, 0)], [(0, VDD)]),                       # never written
                                   ([(0, VDD)], [(0, 0)])])                      # preset lost
def test_write_slack_of_a_cell_not_flipped_is_clearly_negative(tmp_path, q, qb):
    values = figures(run(tmp_path, write_slack_deck(PULSE, q, qb)))
    assert values["write_slack_ps"] < -3000
    assert values["cell_written"] * values["preset_held"] == 0


def test_write_slack_fails_when_the_wordline_never_falls(tmp_path):
    result = run(tmp_path, write_slack_deck([(0, 0), (0.9, 0), (1.1, VDD)], step(1.2, 0, VDD), step(1.25, VDD, 0)))
    assert failed(result)
    assert "wl_closed = 0" in result.stdout
    assert "write_slack_ps" not in result.stdout


def test_write_slack_fails_when_the_wordline_never_rises(tmp_path):
    result = run(tmp_path, write_slack_deck([(0, 0)], step(1.2, 0, VDD), step(1.25, VDD, 0)))
    assert failed(result)
    assert "write_slack_ps" not in result.stdout


def test_write_slack_fails_on_a_missing_node(tmp_path):
    result = run(tmp_path, write_slack_deck(PULSE, step(1.2, 0, VDD), step(1.25, VDD, 0), q="nosuch"))
    assert failed(result)


def test_write_slack_deck_uses_the_same_measures():
    assert "\n".join(gen_write_slack.measures()) in gen_write_slack.deck()


# setup and hold: bisection on stand-ins of known setup and hold, converted to pin times

PERIOD = 3.2
PIN_DELAY = 150     # ps from the D source to the D pin; the clock pin is the source itself


def setup_hold_deck(rise, fall, skew, delay1, delay2, steps=8, data="q", ends=None, stored=(VDD, 0)):
    """Group d: D into the stand-in flop; group e: EN into two stand-in clock gates. Delays in ps."""
    half = PERIOD / 2
    rises = [round(2 + PERIOD * k, 1) for k in range(18)]
    edges_d, edges_e = rises[0:8], rises[8:16]
    searches = (gen_setup_hold.group("d", "d", edges_d, 1, data=data)
                + gen_setup_hold.group("e", "en", edges_e, 9, clocks=["g1", "g2"]))
    if ends:
        searches = [s._replace(**ends.get(s.name, {})) for s in searches]
    index = {s.name: i for i, s in enumerate(searches)}
    waves = {"d": (0, gen_setup_hold.pattern(edges_d, index, "d", half)),
             "en": (0, gen_setup_hold.pattern(edges_e, index, "e", half))}
    clock = ["0 0"]
    for r in rises:
        clock += [f"{r}n 0", f"{r + 0.1:g}n {VDD}", f"{r + half:g}n {VDD}", f"{r + half + 0.1:g}n 0"]
    lines = ["setup and hold search",
             f".include {CASES / 'standin_flop.sp'}",
             f".include {CASES / 'standin_gate.sp'}",
             f".include {CASES / 'delay_line.sp'}",
             f"VDD vdd 0 {VDD}",
             "VCK clk 0 PWL(" + " ".join(clock) + ")",
             "VD sd 0 PWL(0 0)",
             f"Xd sd d delay_line vdd={VDD} td={PIN_DELAY}p",
             "VEN en 0 PWL(0 0)",
             f"Xf d clk q standin_flop rise={rise}p fall={fall}p skew={skew}p",
             f"Xg1 en clk g1 standin_gate delay={delay1}p",
             f"Xg2 en clk g2 standin_gate delay={delay2}p",
             "Vdead qdead 0 0",
             f"VPA pa 0 {stored[0]}",
             f"VPB pb 0 {stored[1]}",
             # A 100 GHz sine on an RC keeps the time steps near 1 ps, so the stand-ins sample on
             # time and their RC delay lines keep their delays to within 1 ps; the TMAX of the
             # bench's transient is 0.5 ns.
             "VFS fs 0 SIN(0 1 100G)",
             "RFS fs fc 1k",
             "CFS fc 0 1f",
             ".option method=gear"]
    control = gen_setup_hold.search_control(searches, waves, steps, rises[-1] + 3,
                                            presets=[("pa", 1), ("pb", 0)], preset_at="1e-9")
    control += gen_setup_hold.pin_times(searches, [("d", "d"), ("e", "e")])
    for i, s in enumerate(searches):
        control += [f"let pin_{s.name} = pin[{i}]", f"echo \"pin_{s.name} = $&pin_{s.name}\""]
    for name in ("setup_d_ns", "hold_d_ns", "setup_e_ns", "hold_e_ns", "preset_held"):
        control.append(f"echo \"{name} = $&{name}\"")
    return lines + control + [".endc", ".end"]


def close(found_ns, true_ps):
    """A found setup or hold sits on the safe side of the true one, within the search's 4 ps steps
    and the stand-ins' few ps of latching."""
    return true_ps - 2 <= found_ns * 1000 <= true_ps + 10


@pytest.mark.parametrize("rise, fall, delay1, delay2", [(300, 100, 150, 250), (100, 300, 250, 150)])
def test_setup_hold_search_finds_the_known_window(tmp_path, rise, fall, delay1, delay2):
    skew = 200
    values = figures(run(tmp_path, setup_hold_deck(rise, fall, skew, delay1, delay2)))

    # every search in pin time: setup counts before CLK (-pin), hold after it (pin)
    assert close(-values["pin_d_sr"], rise - skew)
    assert close(-values["pin_d_sf"], fall - skew)
    assert close(values["pin_d_hr"], skew - fall)
    assert close(values["pin_d_hf"], skew - rise)
    slow, fast = max(delay1, delay2), min(delay1, delay2)
    assert close(-values["pin_e_sr"], slow)
    assert close(-values["pin_e_sf"], slow)
    assert close(values["pin_e_hr"], -fast)
    assert close(values["pin_e_hf"], -fast)

    # each figure is the worse edge: here 100 ps of setup and hold for D, 250 ps and -150 ps for EN
    assert close(values["setup_d_ns"], max(rise, fall) - skew)
    assert close(values["hold_d_ns"], skew - min(rise, fall))
    assert close(values["setup_e_ns"], slow)
    assert close(values["hold_e_ns"], -fast)
    assert values["preset_held"] == 2


def test_setup_hold_preset_count_sees_a_node_off_its_preset(tmp_path):
    values = figures(run(tmp_path, setup_hold_deck(300, 100, 200, 150, 250, steps=0, stored=(VDD, VDD))))
    assert values["preset_held"] == 1


def test_setup_hold_fails_when_an_output_never_moves(tmp_path):
    result = run(tmp_path, setup_hold_deck(300, 100, 200, 150, 250, steps=0, data="qdead"))
    assert failed(result)
    assert "the output does not move at the good end" in result.stdout
    assert "setup_d_ns" not in result.stdout


def test_setup_hold_fails_when_a_search_passes_at_its_bad_end(tmp_path):
    ends = {"e_hr": {"bad": 0.2}}
    result = run(tmp_path, setup_hold_deck(300, 100, 200, 150, 250, steps=0, ends=ends))
    assert failed(result)
    assert "a search passes at its bad end" in result.stdout


def test_setup_hold_deck_checks_both_clocks_of_every_ce_search():
    text = gen_setup_hold.deck()
    for tag in ("sr", "hr"):
        assert f"meas tran vp_c_{tag}_0 find v(xctrl.cyc)" in text
        assert f"meas tran vp_c_{tag}_1 find v(xctrl.gckd)" in text
        assert f"let ok = (vp_c_{tag}_0 gt vhalf) * (vp_c_{tag}_1 gt vhalf)" in text
    for tag in ("sf", "hf"):
        assert f"let ok = (vp_c_{tag}_0 lt 0.1 * vhigh) * (vp_c_{tag}_1 lt 0.1 * vhigh)" in text
    tests, _ = gen_setup_hold.bench_searches()
    for i, s in enumerate(tests):
        if s.pin in ("a0", "d0", "we", "ce"):
            assert "\n".join(gen_setup_hold.capture_check(i, s)) in text
    assert 'echo "preset_held = $&preset_held"' in text


# whole-macro benches: wordline pulses, SA outputs in writes, RBL at each wordline start

CYCLES = [(0, 0, 0, 0), (1, 1, 5, 0), (1, 0, 5, 0), (0, 0, 0, 0)]    # windows from 30, 50 and 70 ns


def pulse(start, end, level=VDD):
    return [(start - 0.05, 0), (start + 0.05, level), (end - 0.05, level), (end + 0.05, 0)]


def macro_deck(nodes, tail, stop=92):
    """A stand-in for the macro: xdut's inner nodes are PWL sources; CLK is high at 15 ns for vhigh."""
    inner = [".subckt dut_nodes vdd"]
    for name, points in nodes.items():
        points = points or [(0, 0)]
        inner.append(pwl(name, name, [(0, points[0][1])] + points))
    inner.append(".ends dut_nodes")
    return (["macro measurement", ".param vdd=1.2", f"VDD vdd 0 {VDD}", pwl("CLK", "clk", [(0, 0)] + pulse(10, 20))]
            + inner + ["Xdut vdd dut_nodes"] + gen_decks.wordline_probes("xdut")
            + [".control", f"tran 20p {stop}n 0 0.5n"] + gen_decks.vhalf_lines() + tail + [".endc", ".end"])


def wordlines(pulses):
    lines = {f"wl{r}": [] for r in range(16)}
    for row, start, end in pulses:
        lines[f"wl{row}"] += pulse(start, end)
    return lines


@pytest.mark.parametrize("pulses, expect", [
    # one pulse in the write, two in the read, one in the idle cycle
    ([(5, 31, 32), (10, 51, 52), (10, 55, 56), (3, 71, 72)], (1, 2, 1, 1)),
    # two in the write (the first two wordlines overlap, so they count once), one in the read, none idle
    ([(2, 31, 33), (7, 32, 34), (2, 40, 41), (10, 51, 52)], (1, 2, 0, 2)),
])
def test_wordline_pulses_are_counted_per_cycle(tmp_path, pulses, expect):
    values = figures(run(tmp_path, macro_deck(wordlines(pulses), gen_decks.pulse_checks(CYCLES))))
    fewest, most, idle, overlap = expect
    assert values["wl_pulses_min"] == fewest
    assert values["wl_pulses_max"] == most
    assert values["wl_pulses_idle"] == idle
    assert values["wl_overlap_max"] == overlap


@pytest.mark.parametrize("sq, sqb", [(0.100, 0.040), (0.040, 0.100)])
def test_sa_write_max_is_the_higher_output_in_writes_only(tmp_path, sq, sqb):
    nodes = wordlines([])
    # the write cycle's small excursions, then a full read on the same output in the next cycle
    nodes["sq0"] = pulse(35, 37, sq) + (pulse(55, 60) if sq > sqb else [])
    nodes["sqb0"] = pulse(36, 38, sqb) + (pulse(55, 60) if sqb > sq else [])
    tail = gen_decks.sa_write_checks(CYCLES, ["xdut.sq0", "xdut.sqb0"])
    values = figures(run(tmp_path, macro_deck(nodes, tail)))
    assert values["sa_write_max_mv"] == pytest.approx(100, abs=0.5)
    assert values["sa_write_max_pct"] == pytest.approx(100 / 1200 * 100, abs=0.05)


def test_sa_write_max_fails_on_a_missing_output(tmp_path):
    nodes = wordlines([])
    nodes["sq0"] = pulse(35, 37, 0.1)
    tail = gen_decks.sa_write_checks(CYCLES, ["xdut.sq0", "xdut.nosuch"])
    assert failed(run(tmp_path, macro_deck(nodes, tail)))


def test_sa_write_max_needs_a_write_cycle():
    with pytest.raises(ValueError):
        gen_decks.sa_write_checks([(0, 0, 0, 0), (1, 0, 5, 0)], ["xdut.sq0"])


def rbl_deck(levels, count, until=85):
    """WLEN rises at 31, 51 and 71 ns, and once more at 91 ns, after the bench's last cycle; RBL sits
    at levels[k] (V below VDD, negative above) around the k-th rise, and 0.2 V low at the last."""
    nodes = wordlines([])
    nodes["wlen"] = pulse(31, 33) + pulse(51, 53) + pulse(71, 73) + pulse(91, 93)
    rbl = []
    for k, drop in enumerate(list(levels) + [0.2]):
        start = 25 + 20 * k
        rbl += [(start, VDD - drop), (start + 15, VDD - drop)]
    nodes["rbl"] = rbl
    return macro_deck(nodes, gen_decks.rbl_drop(count, until, rbl="xdut.rbl", wlen="xdut.wlen"), stop=100)


@pytest.mark.parametrize("drops, worst", [((-0.015, 0.030, 0.010), 30),
                                          ((0.030, -0.015, 0.010), 30),
                                          ((-0.015, -0.013, -0.017), -13)])
def test_rbl_drop_is_the_signed_worst(tmp_path, drops, worst):
    values = figures(run(tmp_path, rbl_deck(drops, 3)))
    assert values["rbl_drop_at_wlen_mv"] == pytest.approx(worst, abs=0.5)


def test_rbl_drop_fails_on_a_missing_wordline_start(tmp_path):
    result = run(tmp_path, rbl_deck((0.0, 0.0, 0.0), 4))
    assert failed(result)
    assert "rbl_drop_at_wlen_mv" not in result.stdout


def test_rbl_drop_counts_a_rise_past_the_window(tmp_path):
    result = run(tmp_path, rbl_deck((0.0, 0.0, 0.0), 3, until=100))
    assert failed(result)
    assert "rbl_drop_at_wlen_mv" not in result.stdout


def test_pattern_deck_uses_the_signed_drop(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_decks, "HERE", tmp_path)
    gen_decks.pattern(gen_decks.checkerboard, "test", "pattern")
    drop = gen_decks.rbl_drop(32, gen_decks.rise(33), held_inputs=False)
    assert "\n".join(drop) in (tmp_path / "pattern.sp").read_text()


# split: the smaller of the two reads at SAE

def split_deck(read0, read1, sae=True, sq14=VDD, dip15=0.0, dip14=0.0, iso_at=1.8, latch=(0.3, 0.25)):
    """SAE passes VDD/10 at 1.92 ns and VDD/2 at 2.0 ns; column 15 reads 0 (BL15 low) and column 14
    reads 1 (BLB14 low). A dip lowers a high bitline further between 1.95 and 2.0 ns, during SAE's rise.
    ISO rises in 0.1 ns from iso_at (ns); the latch nodes of columns 15 and 14 split by latch (V)
    from 1.6 ns on."""
    def bitline(level, dip=0.0):
        return [(0, VDD), (0.6, VDD), (1.6, level), (1.95, level), (2.0, level - dip)]
    low15, low14 = VDD - 0.1 - read0, VDD - 0.05 - read1
    core = [".subckt core_nodes",
            pwl("WL0", "wl0", step(0.5, 0, VDD)),
            pwl("RBL", "rbl", [(0, VDD), (0.55, VDD), (1.0, 0.3)]),
            pwl("BL15", "bl15", bitline(low15)),
            pwl("BLB15", "blb15", bitline(VDD - 0.1, dip15)),
            pwl("BL14", "bl14", bitline(VDD - 0.05, dip14)),
            pwl("BLB14", "blb14", bitline(low14)),
            "Xcol15 latch_read0",
            "Xcol14 latch_read1",
            ".ends core_nodes"]
    slices = [".subckt latch_read0",
              pwl("SBL", "xsa_sbl", [(0, VDD), (1.0, VDD), (1.6, VDD - latch[0])]),
              f"VSBLB xsa_sblb 0 {VDD}",
              ".ends latch_read0",
              ".subckt latch_read1",
              f"VSBL xsa_sbl 0 {VDD}",
              pwl("SBLB", "xsa_sblb", [(0, VDD), (1.0, VDD), (1.6, VDD - latch[1])]),
              ".ends latch_read1"]
    return ["split measurement",
            f"VDD vdd 0 {VDD}",
            pwl("CYC", "cyc", step(0.3, 0, VDD)),
            pwl("RWL", "rwl", step(0.52, 0, VDD)),
            pwl("SAE", "sae", step(2.0, 0, VDD, 0.2) if sae else [(0, 0)]),
            pwl("ISO", "iso", step(iso_at + 0.05, 0, VDD, 0.1)),
            pwl("DET", "det", step(1.0, 0, VDD)),
            pwl("SQB15", "sqb15", step(2.3, 0, VDD)),
            pwl("SQ14", "sq14", step(2.3, 0, sq14)),
            *slices,
            *core,
            "Xcore core_nodes",
            ".control",
            "tran 5p 3.6n 0 20p",
            "meas tran vhigh find v(cyc) at=3.3n",
            "let vhalf = vhigh / 2",
            *gen_decks.split_measures(),
            ".endc",
            ".end"]


@pytest.mark.parametrize("read0, read1", [(0.700, 0.550), (0.550, 0.700)])
def test_split_is_the_smaller_read(tmp_path, read0, read1):
    values = figures(run(tmp_path, split_deck(read0, read1)))
    assert values["split_read0_mv"] == pytest.approx(read0 * 1000, abs=0.5)
    assert values["split_read1_mv"] == pytest.approx(read1 * 1000, abs=0.5)
    assert values["bl_split_mv"] == pytest.approx(550, abs=0.5)
    assert values["sa_resolved"] == 2
    assert values["droop_at_sae_mv"] == pytest.approx(100, abs=0.5)
    assert values["t_wl_to_sae_ps"] == pytest.approx(1500, abs=1)


def test_split_droop_is_read_from_the_nodes(tmp_path):
    values = figures(run(tmp_path, split_deck(0.7, 0.55)))
    assert values["droop_during_sae_mv"] == pytest.approx(0, abs=0.5)
    assert values["droop_share_pct"] == pytest.approx(100 / 800 * 100, rel=0.01)


@pytest.mark.parametrize("dip15, dip14", [(0.030, 0.010), (0.010, 0.030)])
def test_split_droop_during_sae_is_the_larger_dip(tmp_path, dip15, dip14):
    values = figures(run(tmp_path, split_deck(0.7, 0.55, dip15=dip15, dip14=dip14)))
    assert values["droop_during_sae_mv"] == pytest.approx(30, abs=0.5)
    assert values["droop_at_sae_mv"] == pytest.approx(100 + dip15 * 1000, abs=0.5)


def test_split_counts_a_read_that_does_not_resolve(tmp_path):
    assert figures(run(tmp_path, split_deck(0.7, 0.55, sq14=0)))["sa_resolved"] == 1


def test_split_isolation_margin_and_latch_split(tmp_path):
    # ISO from 1.8 to 1.9 ns passes VDD - 0.4 V at 1.8667 ns, well before SAE passes 0.3 V
    # (1.95 ns), where it is at VDD; the latch nodes split 300 and 250 mV
    values = figures(run(tmp_path, split_deck(0.7, 0.55)))
    assert values["iso_margin_mv"] == pytest.approx(400, abs=0.5)
    assert values["latch_split_read0_mv"] == pytest.approx(300, abs=0.5)
    assert values["latch_split_read1_mv"] == pytest.approx(250, abs=0.5)
    assert values["latch_split_mv"] == pytest.approx(250, abs=0.5)
    assert values["t_iso_to_sae_ps"] == pytest.approx(2000 - 1866.7, abs=1)


def test_split_isolation_margin_goes_negative_when_iso_is_late(tmp_path):
    # ISO from 1.9 to 2.0 ns is at 0.6 V when SAE passes 0.3 V at 1.95 ns
    values = figures(run(tmp_path, split_deck(0.7, 0.55, iso_at=1.9)))
    assert values["iso_margin_mv"] == pytest.approx(600 - 800, abs=1)


def test_split_fails_when_sae_never_rises(tmp_path):
    result = run(tmp_path, split_deck(0.7, 0.55, sae=False))
    assert failed(result)
    assert "bl_split_mv" not in result.stdout


# write margin: the smaller of the two directions, on the bench's own deck with a stand-in cell

def wm_deck(bl_flip_mv, blb_flip_mv, preset=True):
    """The wm deck with fb_bitcell replaced by sources: Q falls where the BL ramp passes bl_flip_mv,
    and rises again where the BLB ramp passes blb_flip_mv (None: that write never flips it)."""
    ramp = 5000 / VDD
    q = [(0, VDD if preset else 0)]
    if bl_flip_mv is not None:
        t = 10 + (VDD - bl_flip_mv / 1000) * ramp
        q += [(t, VDD), (t + 1, 0)]
        if blb_flip_mv is not None:
            t = 5200 + (VDD - blb_flip_mv / 1000) * ramp
            q += [(t, 0), (t + 1, VDD)]
    qb = [(time, VDD - level) for time, level in q]
    cell = [".subckt fb_bitcell bl blb wl vdd vss",
            pwl("Q", "qs", q), "RQ qs q 1",
            pwl("QB", "qbs", qb), "RQB qbs qb 1",
            ".ends fb_bitcell"]
    text = (ROOT / "benches" / "wm.sp").read_text()
    assert ".include ../spice/fb_bitcell.spice" in text
    return text.replace(".include ../spice/fb_bitcell.spice", "\n".join(cell)).split("\n")


@pytest.mark.parametrize("bl, blb", [(240, 300), (300, 240)])
def test_write_margin_is_the_smaller_direction(tmp_path, bl, blb):
    values = figures(run(tmp_path, wm_deck(bl, blb)))
    assert values["write_margin_bl_mv"] == pytest.approx(bl, abs=1)
    assert values["write_margin_blb_mv"] == pytest.approx(blb, abs=1)
    assert values["write_margin_mv"] == pytest.approx(240, abs=1)


def test_write_margin_of_a_cell_that_never_flips_is_zero(tmp_path):
    values = figures(run(tmp_path, wm_deck(None, None)))
    assert values["write_margin_bl_mv"] == 0
    assert values["write_margin_blb_mv"] == 0
    assert values["write_margin_mv"] == 0


def test_write_margin_fails_when_the_preset_is_lost(tmp_path):
    result = run(tmp_path, wm_deck(240, 300, preset=False))
    assert failed(result)
    assert "write_margin_mv" not in result.stdout
