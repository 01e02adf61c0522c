"""The configuration register's testbench tables and their measurements, run in ngspice on PWL signals."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_pixcfg  # noqa: E402
from test_measurements import failed, figures, pwl, run  # noqa: E402

VDD = 1.2


def deck(sources, lines, stop=60):
    return ["pixcfg measurement",
            f"VDD vdd 0 {VDD}",
            *[pwl(name, node, points) for name, node, points in sources],
            ".control",
            f"tran 10p {stop}n 0 10p",
            *gen_pixcfg.vhalf_lines(),
            *lines,
            ".endc",
            ".end"]


# stimulus and expectation tables

def test_prbs7_is_maximal_length():
    bits = gen_pixcfg.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_window_differs_from_its_own_shift():
    bits = gen_pixcfg.prbs7(32)
    assert sum(bits) == 16
    assert sum(a != b for a, b in zip(bits, bits[1:])) == 16
    assert sum(a != b for a, b in zip(bits[:8], bits[1:9])) >= 4


def test_first_bit_in_ends_in_the_last_stage_of_the_last_pixel():
    bits = list(range(16))
    final = gen_pixcfg.loaded_bits(bits, 2)
    assert final[1][7] == 0
    assert final[0][0] == 15
    assert final[1][0] == 7
    assert final[0][7] == 8


def test_stop_delays_only_the_cycles_after_it():
    times = gen_pixcfg.rises(4, stop_after=1, stop=100.0)
    assert times[:2] == [20.0, 70.0]
    assert times[2:] == [220.0, 270.0, 320.0]


def test_sin_changes_only_while_phi2_is_high():
    times = gen_pixcfg.rises(4)
    points = gen_pixcfg.data_pwl([1, 0, 0, 1], times)
    changes = [t for t, _ in points[1:]]
    assert changes == [55.0, 55.5, 155.0, 155.5]
    for t in changes[::2]:
        cycle = max(n for n, rise in enumerate(times) if rise <= t)
        assert times[cycle] + gen_pixcfg.PERIOD / 2 < t < times[cycle + 1]


def test_gated_levels_hold_mask_high_and_the_rest_low():
    nodes = dict(gen_pixcfg.output_nodes([[1] * 8, [0] * 8], gated=True))
    assert nodes["MASK0"] == nodes["MASK1"] == 1
    assert sum(nodes.values()) == 2
    loaded = dict(gen_pixcfg.output_nodes([[1, 0, 1, 0, 0, 0, 0, 1], [0] * 8]))
    assert loaded["CMON0"] == 1 and loaded["AMON0"] == 0 and loaded["TRIM30"] == 1 and loaded["MASK1"] == 0


def test_wire_carries_the_column_estimate():
    wire = gen_pixcfg.column_wire()
    resistors = [line for line in wire if line.startswith("R")]
    gates = [line for line in wire if line.startswith("CG")]
    assert len(resistors) == 64 and len(gates) == 60
    assert resistors[-1].split()[1:3] == ["T63", "T64"]
    assert 64 * gen_pixcfg.SECTION_OHM == pytest.approx(4000 / 0.3 * 0.103, rel=0.01)


# measurements

@pytest.mark.parametrize("first, second", [(0.9, VDD), (VDD, 0.9)])
def test_readback_counts_bits_and_keeps_the_smallest_margin(tmp_path, first, second):
    signal = [(0, first), (19, first), (20, 0), (29, 0), (30, second)]
    samples = [(10, 1), (25, 0), (40, 1)]
    values = figures(run(tmp_path, deck([("S", "sout", signal)], gen_pixcfg.readback_checks("sout", samples))))
    assert values["bits_read_back"] == 3
    assert values["readback_margin_mv"] == pytest.approx(300, abs=1)


def test_readback_margin_is_negative_on_a_wrong_bit(tmp_path):
    signal = [(0, 0), (29, 0), (30, VDD)]
    samples = [(10, 1), (40, 1)]
    values = figures(run(tmp_path, deck([("S", "sout", signal)], gen_pixcfg.readback_checks("sout", samples))))
    assert values["bits_read_back"] == 1
    assert values["readback_margin_mv"] == pytest.approx(-600, abs=1)


def test_readback_fails_on_a_missing_node(tmp_path):
    result = run(tmp_path, deck([("S", "sout", [(0, 0)])], gen_pixcfg.readback_checks("nosuch", [(10, 1)])))
    assert failed(result)


@pytest.mark.parametrize("order", [0, 1])
def test_levels_judge_each_output_inside_the_window(tmp_path, order):
    high = [(0, VDD), (30, VDD), (31, 1.0), (32, VDD), (50, VDD), (51, 0.3)]   # dips 200 mV in the window
    low = [(0, 0.05), (50, 0.05), (51, VDD)]                                   # 50 mV, rises after it
    sources = [("A", "a", high), ("B", "b", low)]
    nodes = [("a", 1), ("b", 0)]
    if order:
        sources, nodes = sources[::-1], nodes[::-1]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.level_checks(nodes, 10, 45))))
    assert values["outputs_correct"] == 1
    assert values["output_worst_mv"] == pytest.approx(200, abs=1)


def test_levels_count_every_output_right(tmp_path):
    sources = [("A", "a", [(0, VDD)]), ("B", "b", [(0, 0)])]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.level_checks([("a", 1), ("b", 0)], 10, 45))))
    assert values["outputs_correct"] == 2
    assert values["output_worst_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("order", [0, 1])
def test_quiet_outputs_are_judged_in_every_window(tmp_path, order):
    low = [(0, 0), (40, 0), (40.5, 0.3), (41, 0)]                 # 300 mV in the second window
    high = [(0, VDD), (12, VDD), (12.5, 1.1), (13, VDD)]          # 100 mV dip, under 10% of VDD
    outside = [(0, 0), (25, 0), (25.5, VDD), (26, 0)]             # a full swing between the windows
    sources = [("L", "l", low), ("H", "h", high), ("O", "o", outside)]
    nodes = [("l", 0), ("h", 1), ("o", 0)]
    if order:
        sources, nodes = sources[::-1], nodes[::-1]
    windows = [(5, 20), (35, 50)]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.quiet_checks(nodes, windows))))
    assert values["outputs_moved"] == 1
    assert values["load_excursion_mv"] == pytest.approx(300, abs=2)


def phases(gaps):
    """PHI2 falls through 0.2 V at 10 + 20k ns and PHI1 rises through it gap ns later. The edges take
    0.2 ns, so a fall passes 0.2 V five sixths of the way down and a rise a sixth of the way up."""
    fall, rise = [(0, VDD)], [(0, 0)]
    for k, gap in enumerate(gaps):
        t = 10 + 20 * k
        fall += [(t - 5 / 6 * 0.2, VDD), (t + 1 / 6 * 0.2, 0), (t + 8, 0), (t + 8.2, VDD)]
        rise += [(t + gap - 1 / 6 * 0.2, 0), (t + gap + 5 / 6 * 0.2, VDD), (t + gap + 6, VDD), (t + gap + 6.2, 0)]
    return fall, rise


@pytest.mark.parametrize("gaps", [(2.0, 0.5), (0.5, 2.0)])
def test_nonoverlap_is_the_smallest_gap(tmp_path, gaps):
    fall, rise = phases(gaps)
    edges = [(10 + 20 * k - 2, "two", "one") for k in range(len(gaps))]
    sources = [("TWO", "two", fall), ("ONE", "one", rise)]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.nonoverlap_checks(edges, "gap_ns"))))
    assert values["gap_ns"] == pytest.approx(0.5, abs=0.01)


def test_nonoverlap_is_negative_when_the_phases_overlap(tmp_path):
    fall, rise = phases((2.0, -0.3))
    edges = [(10 + 20 * k - 2, "two", "one") for k in range(2)]
    sources = [("TWO", "two", fall), ("ONE", "one", rise)]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.nonoverlap_checks(edges, "gap_ns"))))
    assert values["gap_ns"] == pytest.approx(-0.3, abs=0.01)


def test_nonoverlap_fails_when_a_phase_never_falls(tmp_path):
    sources = [("TWO", "two", [(0, VDD)]), ("ONE", "one", [(0, 0), (12, 0), (12.2, VDD)])]
    result = run(tmp_path, deck(sources, gen_pixcfg.nonoverlap_checks([(8, "two", "one")], "gap_ns")))
    assert failed(result)


@pytest.mark.parametrize("widths", [(10, 8), (8, 10)])
def test_high_time_is_the_shortest_pulse_above_90_percent(tmp_path, widths):
    points = [(0, 0)]
    for k, width in enumerate(widths):
        t = 5 + 25 * k
        points += [(t, 0), (t + 1, VDD), (t + 1 + width, VDD), (t + 2 + width, 0)]
    pulses = [(5 + 25 * k - 1, "p") for k in range(len(widths))]
    values = figures(run(tmp_path, deck([("P", "p", points)], gen_pixcfg.high_time_checks(pulses, "high_ns"))))
    # 90% is crossed 0.1 ns before the top of the rise and 0.1 ns after the start of the fall
    assert values["high_ns"] == pytest.approx(8.2, abs=0.01)


def test_preset_count_sees_a_node_off_its_preset(tmp_path):
    sources = [("A", "a", [(0, VDD)]), ("B", "b", [(0, 0)]), ("C", "c", [(0, VDD)])]
    values = figures(run(tmp_path, deck(sources, gen_pixcfg.preset_check([("a", 1), ("b", 0), ("c", 0)], 5))))
    assert values["preset_held"] == 2


def test_chain_deck_reads_every_bit_of_the_pattern():
    text = (pathlib.Path(gen_pixcfg.__file__).parent / "pixcfg_chain.sp").read_text()
    assert text.count("meas tran rb") == 32
    assert text.count(" fb_pixcfg\n") == 4
    assert "XP3 SIN3 SIN4 PHI1_64 PHI2_64" in text
    assert 'echo "preset_held = $&preset_held"' in text
