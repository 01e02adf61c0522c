"""Known-answer tests of the flow script's report parsing."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


# slack reports
def test_slack_known_values():
    assert run_flow.parse_worst_slack(CASES / "slack_slow.rpt") == {"setup": 6.6713, "hold": 0.3378}


def test_slack_lines_in_either_order():
    assert run_flow.parse_worst_slack(CASES / "slack_swapped_lines.rpt") == {
        "setup": 6.6713, "hold": 0.3378}


def test_negative_slack_keeps_its_sign():
    assert run_flow.parse_worst_slack(CASES / "slack_negative.rpt") == {
        "setup": -0.25, "hold": -0.015}


@pytest.mark.parametrize("name", [
    "slack_garbled_number.rpt", "slack_garbled_line.rpt", "slack_no_hold.rpt",
    "slack_no_path.rpt", "no_such_report.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        run_flow.parse_worst_slack(CASES / name)


# worst of the corners
@pytest.mark.parametrize("per_corner, answer", [
    ({"slow": 0.3378, "fast": 0.1419}, ("fast", 0.1419)),
    ({"fast": 0.1419, "slow": 0.3378}, ("fast", 0.1419)),
    ({"slow": 0.1419, "fast": 0.3378}, ("slow", 0.1419)),
    ({"fast": 0.3378, "slow": 0.1419}, ("slow", 0.1419)),
    ({"slow": -0.25, "fast": 0.1}, ("slow", -0.25)),
    ({"fast": 0.1, "slow": -0.25}, ("slow", -0.25)),
])
def test_worst_corner(per_corner, answer):
    assert run_flow.worst(per_corner) == answer


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        run_flow.worst({})


def test_worst_slack_from_two_reports():
    slow = run_flow.parse_worst_slack(CASES / "slack_slow.rpt")
    fast = run_flow.parse_worst_slack(CASES / "slack_fast.rpt")
    assert run_flow.worst({"slow": slow["setup"], "fast": fast["setup"]}) == ("slow", 6.6713)
    assert run_flow.worst({"slow": slow["hold"], "fast": fast["hold"]}) == ("fast", 0.1419)


# route violations
def test_route_log_takes_the_last_iteration():
    assert run_flow.parse_route_log(CASES / "route_clean.log") == 0
    assert run_flow.parse_route_log(CASES / "route_two_left.log") == 2


@pytest.mark.parametrize("name", [
    "route_no_count.log", "route_garbled_count.log", "route_unfinished.log", "no_such_route.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(FlowError):
        run_flow.parse_route_log(CASES / name)


def test_drc_report_entries():
    assert run_flow.count_drc_report(CASES / "drc_clean.rpt") == 0
    assert run_flow.count_drc_report(CASES / "drc_two.rpt") == 2


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "no_such_drc.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(FlowError):
        run_flow.count_drc_report(CASES / name)


def test_route_violations_log_and_report_agree():
    assert run_flow.route_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0
    assert run_flow.route_violations(CASES / "route_two_left.log", CASES / "drc_two.rpt") == 2


@pytest.mark.parametrize("log, report", [
    ("route_clean.log", "drc_two.rpt"), ("route_two_left.log", "drc_clean.rpt"),
    ("route_clean.log", "no_such_drc.rpt")])
def test_route_violations_disagreeing_or_missing_fails(log, report):
    with pytest.raises(FlowError):
        run_flow.route_violations(CASES / log, CASES / report)


# area and cells
def test_design_report():
    assert run_flow.parse_design_report(CASES / "design.rpt") == {
        "core_area_um2": 9812.28, "cell_count": 307}


@pytest.mark.parametrize("name", ["design_garbled.rpt", "slack_slow.rpt", "no_such_design.rpt"])
def test_bad_design_report_fails(name):
    with pytest.raises(FlowError):
        run_flow.parse_design_report(CASES / name)


# run-time copies of the platform's scripts
TRACKS = "\n".join([
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42",
    "make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48",
    "make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42",
    "make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48",
    "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
    ""])
FASTROUTE = "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05\n"


def fake_platform(tmp_path, monkeypatch, tracks=TRACKS, fastroute=FASTROUTE):
    platform = tmp_path / "flow" / "platforms" / "ihp-sg13g2"
    platform.mkdir(parents=True)
    (platform / "make_tracks.tcl").write_text(tracks)
    (platform / "fastroute.tcl").write_text(fastroute)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return tmp_path / "copies"


def test_platform_copies(tmp_path, monkeypatch):
    copies = fake_platform(tmp_path, monkeypatch)
    run_flow.platform_copies(copies)
    tracks = (copies / "make_tracks.tcl").read_text().splitlines()
    for number in range(1, 6):
        assert (f"make_tracks Metal{number} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
                in tracks)
    assert "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28" in tracks
    assert (copies / "fastroute.tcl").read_text().rstrip().endswith("$::env(MAX_ROUTING_LAYER) 0.3")


def test_platform_copies_without_a_layer_fail(tmp_path, monkeypatch):
    copies = fake_platform(tmp_path, monkeypatch, tracks=TRACKS.replace("Metal4", "Metal9"))
    with pytest.raises(FlowError):
        run_flow.platform_copies(copies)


def test_platform_copies_without_adjustment_fail(tmp_path, monkeypatch):
    copies = fake_platform(tmp_path, monkeypatch, fastroute="set_routing_layers -signal Metal2-Metal5\n")
    with pytest.raises(FlowError):
        run_flow.platform_copies(copies)


# cores
@pytest.mark.parametrize("text", ["0", "-1", "two", "2.5"])
def test_bad_core_count_fails(text, monkeypatch):
    monkeypatch.setenv("NUM_CORES", text)
    with pytest.raises(FlowError):
        run_flow.num_cores()


def test_core_count_default_and_cap(monkeypatch):
    monkeypatch.delenv("NUM_CORES", raising=False)
    assert run_flow.num_cores() == min(2, len(run_flow.os.sched_getaffinity(0)))
    monkeypatch.setenv("NUM_CORES", "")
    assert run_flow.num_cores() == min(2, len(run_flow.os.sched_getaffinity(0)))
    monkeypatch.setenv("NUM_CORES", "100000")
    assert run_flow.num_cores() == len(run_flow.os.sched_getaffinity(0))
