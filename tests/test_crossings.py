"""The crossing set, its judging and its reading of run logs, without running a simulation."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402


def crossing(label):
    return next(entry for entry in crossings.CROSSINGS if entry[0] == label)


def test_wires_are_crossed_against_the_devices():
    wired = {entry[1]: entry[2]["wire"] for entry in crossings.CROSSINGS if "wire" in entry[2]}
    assert wired == {"ss_1v08_m40C": 0.5, "ff_1v32_105C": 2, "sf_1v08_m40C": 2}
    for entry in crossings.CROSSINGS:
        if "wire" in entry[2]:
            assert set(entry[4]) <= set(crossings.WIRED)


def test_setup_and_hold_and_the_writes_have_their_crossings():
    # the temperature is named too, or the rows' own two temperatures would be run instead
    assert crossing("ss_1v32_m40C")[1:3] == ("ss_1v08_m40C", {"vdd": 1.32, "temp": -40})
    assert crossing("ff_1v08_105C")[1:3] == ("ff_1v32_105C", {"vdd": 1.08, "temp": 105})
    assert "setup_hold" in crossing("ss_1v32_m40C")[4]
    assert "setup_hold" in crossing("ff_1v08_105C")[4]
    assert crossing("sf_1v32_105C")[1:3] == ("sf_1v08_m40C", {"vdd": 1.32, "temp": 105})
    assert crossing("sf_1v32_105C")[4] == ["active"]


def test_command_carries_every_override():
    line = crossings.command("sf_1v32_105C", "sf_1v08_m40C", {"vdd": 1.32, "temp": 105}, "active")
    text = " ".join(line)
    assert "--corner sf_1v08_m40C" in text
    assert "--at vdd=1.32" in text and "--at temp=105" in text
    assert line[line.index("-j") + 1] == "1"


@pytest.mark.parametrize("setup, hold, good", [(0.64, -0.16, True), (1.2, -0.16, False), (0.64, 0.05, False),
                                               (-0.16, 0.64, False)])
def test_setup_hold_check(setup, hold, good):
    assert crossings.check_setup_hold({"setup_ns": setup, "hold_ns": hold}, None)[2] is good


@pytest.mark.parametrize("pct, good", [(9.9, True), (10.1, False)])
def test_sense_amplifier_write_check(pct, good):
    rule, shown, result = crossings.check_active({"sa_write_max_pct": pct, "sa_write_max_mv": pct * 13.2}, None)
    assert result is good
    assert "mV" in shown


def make_run(work, label, bench, exit_code, log):
    folder = work / label / bench / "spec" / bench / "corner"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (work / label / f"{bench}.exit").write_text(f"{exit_code}\n")


def test_figures_are_read_from_a_good_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    make_run(tmp_path, "x", "setup_hold", 0, "setup_ns = 6.4e-01\nnoise line\nhold_ns = -1.5e-01\n")
    assert crossings.figures_of("x", "setup_hold") == {"setup_ns": 0.64, "hold_ns": -0.15}


@pytest.mark.parametrize("exit_code, log", [(1, "setup_ns = 6.4e-01\nhold_ns = -1.5e-01\n"), (0, "garbled\n"),
                                            (0, "")])
def test_failed_or_garbled_run_gives_no_figures(tmp_path, monkeypatch, exit_code, log):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    make_run(tmp_path, "x", "setup_hold", exit_code, log)
    assert crossings.figures_of("x", "setup_hold") is None


def test_missing_run_is_marked_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    assert crossings.figures_of("x", "setup_hold") is None
    rows, failures = crossings.table(crossings.figures_of)
    assert failures == len(rows)
    assert all(row.endswith("| **failed** |") for row in rows)


def test_page_says_when_the_tree_was_not_clean():
    assert "clean working tree" in crossings.provenance({"commit": "abc1234", "changes": []})
    text = crossings.provenance({"commit": "abc1234", "changes": ["spice/fb_sa.spice"]})
    assert "uncommitted changes" in text and "spice/fb_sa.spice" in text and "no record" in text


@pytest.mark.parametrize("far, good", [(0.8, True), (-0.1, False)])
def test_clock_generator_check_judges_the_far_end(far, good):
    figures = {"nonoverlap_far_ns": far, "nonoverlap_near_ns": 2.5, "phase_high_far_ns": 18.0}
    assert crossings.check_pixcfg_clk(figures, None)[2] is good
    swapped = {"nonoverlap_far_ns": 2.5, "nonoverlap_near_ns": far, "phase_high_far_ns": 18.0}
    assert crossings.check_pixcfg_clk(swapped, None)[2] is True


@pytest.mark.parametrize("write, hold, good", [(300.0, 250.0, True), (-5.0, 250.0, False), (300.0, -5.0, False)])
def test_register_pair_check_needs_both_margins(write, hold, good):
    assert crossings.check_pixcfg_pair({"write_margin_mv": write, "hold_margin_mv": hold}, None)[2] is good


@pytest.mark.parametrize("bits, good", [(8, True), (7, False)])
def test_register_readback_check(bits, good):
    assert crossings.check_pixcfg_one({"bits_read_back": bits, "readback_margin_mv": 500.0}, None)[2] is good
