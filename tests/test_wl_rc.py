"""Known-answer tests of the wl_rc bench's measurements, run on straight-line edges."""
import pathlib
import re
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "wl_rc.sp"
VDD = 1.2
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def control_block():
    text = DECK.read_text()
    start = text.index("\n.control\n")
    end = text.index("\n.endc\n", start)
    return text[start + 1:end + len(".endc") + 1]


def ramp(rise_start, rise_ns, fall_start, fall_ns, peak=1.0):
    top = VDD * peak
    return (f"PWL(0 0 {rise_start}n 0 {rise_start + rise_ns}n {top} "
            f"{fall_start}n {top} {fall_start + fall_ns}n 0)")


def bitline(start_ns, mv_per_ps):
    """A bitline falling from VDD at a constant slope, down to 0.2 V."""
    drop = VDD - 0.2
    return f"PWL(0 {VDD} {start_ns}n {VDD} {start_ns + drop / mv_per_ps}n 0.2)"


def run(tmp_path, rwl, near, far, free, ohm=4000, far_bitline=None, free_bitline=None):
    deck = "\n".join([
        "wl_rc measurement test",
        f"VDD vdd 0 {VDD}",
        f"VRWL rwl 0 {rwl}",
        f"VNEAR wl0 0 {near}",
        f"VFAR w0c15 0 {far}",
        f"VFREE wlf0 0 {free}",
        f"VBLFAR blbfar 0 {far_bitline or bitline(1.03, 2.0)}",
        f"VBLFREE blbfree 0 {free_bitline or bitline(1.00, 2.0)}",
        f"VRCHK rchk 0 {VDD}",
        f"RCHK rchk 0 {ohm}",
        control_block(),
        ".end",
        "",
    ])
    (tmp_path / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def crossing(start, length, share):
    return start + length * share


# (RWL, near end, far end, R-free line) as (rise start, rise length, fall start, fall length) in ns
LATE_FAR = ((0.80, 0.10, 2.40, 0.10), (0.78, 0.06, 2.38, 0.08), (0.82, 0.20, 2.42, 0.30),
            (0.79, 0.08, 2.41, 0.04))
EARLY_FAR = ((0.90, 0.10, 2.50, 0.20), (0.70, 0.05, 2.30, 0.05), (0.86, 0.05, 2.45, 0.10),
             (0.88, 0.12, 2.47, 0.16))


@pytest.mark.parametrize("edges", [LATE_FAR, EARLY_FAR], ids=["far_late", "far_early"])
def test_lags_match_straight_edges(tmp_path, edges):
    rwl, near, far, free = edges
    figures, log = run(tmp_path, ramp(*rwl), ramp(*near), ramp(*far), ramp(*free), ohm=4000)

    def rise(edge, share):
        return crossing(edge[0], edge[1], share)

    def fall(edge, share):
        return crossing(edge[2], edge[3], share)

    expected = {
        "wl_far_rise_lag_rwl_50_ps": rise(far, 0.5) - rise(rwl, 0.5),
        "wl_far_rise_lag_rwl_90_ps": rise(far, 0.9) - rise(rwl, 0.9),
        "wl_far_fall_lag_rwl_50_ps": fall(far, 0.5) - fall(rwl, 0.5),
        "wl_far_fall_lag_rwl_90_ps": fall(far, 0.9) - fall(rwl, 0.9),
        "wl_far_rise_lag_near_50_ps": rise(far, 0.5) - rise(near, 0.5),
        "wl_far_rise_lag_near_90_ps": rise(far, 0.9) - rise(near, 0.9),
        "wl_far_fall_lag_near_50_ps": fall(far, 0.5) - fall(near, 0.5),
        "wl_far_fall_lag_near_90_ps": fall(far, 0.9) - fall(near, 0.9),
        "wl_far_rise_lag_free_50_ps": rise(far, 0.5) - rise(free, 0.5),
        "wl_far_rise_lag_free_90_ps": rise(far, 0.9) - rise(free, 0.9),
        "wl_far_fall_lag_free_50_ps": fall(far, 0.5) - fall(free, 0.5),
        "wl_far_fall_lag_free_90_ps": fall(far, 0.9) - fall(free, 0.9),
    }
    for name, value_ns in expected.items():
        assert name in figures, log
        assert figures[name] == pytest.approx(value_ns * 1000, abs=1.0), name
    assert figures["wl_line_ohm"] == pytest.approx(4000, rel=1e-3)


def test_early_far_end_gives_negative_lags(tmp_path):
    rwl, near, far, free = EARLY_FAR
    figures, log = run(tmp_path, ramp(*rwl), ramp(*near), ramp(*far), ramp(*free))
    assert figures["wl_far_rise_lag_rwl_50_ps"] == pytest.approx(-65.0, abs=1.0), log
    assert figures["wl_far_fall_lag_rwl_90_ps"] == pytest.approx(-140.0, abs=1.0), log


@pytest.mark.parametrize("far_start, slope, loss_mv", [(1.03, 2.0, 60.0), (0.99, 2.0, -20.0), (1.00, 1.0, 90.0)])
def test_split_loss_is_read_where_the_free_bitline_is_180_mv_down(tmp_path, far_start, slope, loss_mv):
    rwl, near, far, free = LATE_FAR
    figures, log = run(tmp_path, ramp(*rwl), ramp(*near), ramp(*far), ramp(*free),
                       far_bitline=bitline(far_start, slope), free_bitline=bitline(1.00, 2.0))
    assert figures["wl_far_split_loss_mv"] == pytest.approx(loss_mv, abs=1.0), log


def test_far_end_that_never_reaches_90_percent_gives_no_figures(tmp_path):
    rwl, near, far, free = LATE_FAR
    figures, log = run(tmp_path, ramp(*rwl), ramp(*near), ramp(*far, peak=0.85), ramp(*free))
    assert "wl_far_rise_lag_rwl_90_ps" not in figures
    assert "wl_far_rise_lag_near_90_ps" not in figures
    assert "t_far_rise_90" in log


def test_free_bitline_that_never_falls_180_mv_gives_no_split_loss(tmp_path):
    rwl, near, far, free = LATE_FAR
    figures, log = run(tmp_path, ramp(*rwl), ramp(*near), ramp(*far), ramp(*free),
                       free_bitline=f"PWL(0 {VDD} 3n {VDD - 0.1})")
    assert "wl_far_split_loss_mv" not in figures
    assert "t_free_split" in log
