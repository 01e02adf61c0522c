import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import flare_bank_model as fbm  # noqa: E402
import run_model  # noqa: E402

VDD = 1.2


def constant_path():
    cell, replica, leakage = fbm.load_sweeps(CASES / "constant_cell.txt",
                                             CASES / "constant_replica.txt",
                                             CASES / "constant_leak.txt")
    (wordline, replica_wordline), bitline, droop, replica_line, _ = fbm.load_column(
        CASES / "constant_column.txt", VDD, 1.1e-9, 2.3e-9)
    return fbm.ReadPath(cell, replica, leakage, bitline, replica_line, droop, wordline,
                        replica_wordline)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "flare_bank_model.py"),
                           *map(str, arguments)], capture_output=True, text=True)


def cli_figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout,
                                                               re.M)}


def ngspice(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True)


# ---------------------------------------------------------------- known answers

def test_constant_current_column_split_is_current_time_over_capacitance():
    # 50 uA into the 20 fF that the ramp file carries: the split grows by 2.5 mV/ps from the
    # wordline's 50% point, 0.5 V after 200 ps, while the high bitline stays at VDD
    path = constant_path()
    assert path.bitline.capacitance(1.2, 1.0) == pytest.approx(20e-15, rel=1e-6)
    split, low = path.split(0.2e-9, 0.8e-9)
    t_wl = path.wordline.crossing(VDD / 2)
    assert t_wl == pytest.approx(0.3005e-9, abs=1e-15)
    assert split(t_wl + 200e-12) == pytest.approx(50e-6 * 200e-12 / 20e-15, rel=2e-3)
    assert split(t_wl + 100e-12) == pytest.approx(0.25, rel=2e-3)
    assert low(t_wl + 200e-12) == pytest.approx(VDD - 0.5, rel=2e-3)


def test_isolated_bitline_goes_on_from_its_voltage_on_the_isolated_curve():
    # 50 uA into 20 fF until ISO at 100 ps past the wordline's 50% point (1.2 V to 0.95 V),
    # then into the 10 fF of the isolated curve: 5 mV/ps from there on, and the droop frozen
    path = constant_path()
    t_wl = path.wordline.crossing(VDD / 2)
    volts = np.linspace(VDD, 0.0, 50)
    path.isolated = fbm.ChargeCurve(volts, (VDD - volts) * 10e-15)
    path.isolation = t_wl + 100e-12
    split, low = path.split(0.2e-9, 0.8e-9)
    assert low(t_wl + 100e-12) == pytest.approx(VDD - 0.25, rel=2e-3)
    assert low(t_wl + 150e-12) == pytest.approx(VDD - 0.5, rel=4e-3)


def test_constant_current_replica_interval_is_capacitance_swing_over_current():
    # four cells of 25 uA into the 24 fF of the RBL ramp: 0.6 V down takes 144 ps from RWL's
    # 50% point, which comes 10 ps after WL's
    path = constant_path()
    assert path.replica_line.capacitance(1.2, 1.0) == pytest.approx(24e-15, rel=1e-6)
    rbl = path.rbl(0.2e-9, 0.8e-9)
    t_rwl = path.replica_wordline.crossing(VDD / 2)
    assert t_rwl == pytest.approx(0.3105e-9, abs=1e-15)
    interval = rbl.crossing(VDD - 0.6, rising=False) - t_rwl
    assert interval == pytest.approx(24e-15 * 0.6 / (4 * 25e-6), rel=2e-3)


def test_weak_cell_as_wordline_shift():
    # the current of the case is proportional to the gate, so a shift of VDD/4 takes a quarter
    path = constant_path()
    path.gate_shift = VDD / 4
    split, _ = path.split(0.2e-9, 0.8e-9)
    t_wl = path.wordline.crossing(VDD / 2)
    assert split(t_wl + 200e-12) == pytest.approx(0.75 * 0.5, rel=5e-3)


def test_gaussian_tail_against_known_probability():
    # mean 100 mV, sigma 10 mV: the 40 mV floor is 6 sigma down
    samples = 0.100 + 0.010 * np.linspace(-1.7, 1.7, 41) / np.linspace(-1.7, 1.7, 41).std(ddof=1)
    assert fbm.log_below(samples, 0.040) == pytest.approx(math.log(stats.norm.cdf(-6.0)), rel=1e-9)


def test_union_of_two_margins_against_the_bivariate_normal():
    # P(min(X, Y) < f) = 1 - P(X >= f, Y >= f), at a level where scipy's bivariate CDF is exact
    mean1, sigma1, mean2, sigma2, rho, floor = 1.0, 1.0, 1.5, 0.5, 0.4, 0.2
    both_above = stats.multivariate_normal(
        mean=[-mean1, -mean2], cov=[[sigma1 ** 2, rho * sigma1 * sigma2],
                                    [rho * sigma1 * sigma2, sigma2 ** 2]]).cdf([-floor, -floor])
    expected = 1.0 - both_above
    assert math.exp(fbm.log_union(mean1, sigma1, mean2, sigma2, rho, floor)) == \
        pytest.approx(expected, rel=1e-4)


def test_macro_yield_of_256_bits():
    assert fbm.macro_yield_pct(math.log(1e-3)) == pytest.approx(100 * 0.999 ** 256, rel=1e-12)
    assert fbm.macro_yield_pct(math.log(3.9e-6)) == pytest.approx(99.9, abs=0.001)


# ---------------------------------------------------------------- the worse of two, either order

@pytest.mark.parametrize("name", ["snm_lobe0_worse.txt", "snm_lobe1_worse.txt"])
def test_unequal_snm_lobes_either_order(name):
    # lobe at 100 +- 10 mV against the 40 mV floor: 6 sigma; the other lobe at 200 mV adds nothing
    figures = cli_figures(run_cli("--snm", CASES / name, "--wm", CASES / "wm_bl_worse.txt"))
    assert figures["snm_fail_log10"] == pytest.approx(math.log10(stats.norm.cdf(-6.0)), abs=1e-7)


@pytest.mark.parametrize("name", ["wm_bl_worse.txt", "wm_blb_worse.txt"])
def test_unequal_write_directions_either_order(name):
    # direction at 210 +- 12 mV against the 150 mV floor: 5 sigma; the other at 320 mV adds nothing
    figures = cli_figures(run_cli("--snm", CASES / "snm_lobe0_worse.txt", "--wm", CASES / name))
    assert figures["write_fail_log10"] == pytest.approx(math.log10(stats.norm.cdf(-5.0)),
                                                        abs=1e-7)
    assert figures["margin_fail_log10"] == pytest.approx(
        math.log10(stats.norm.cdf(-5.0) + stats.norm.cdf(-6.0)), abs=1e-7)


def test_band_is_wider_than_the_fit_on_both_sides():
    figures = cli_figures(run_cli("--snm", CASES / "snm_lobe0_worse.txt",
                                  "--wm", CASES / "wm_bl_worse.txt"))
    assert figures["margin_fail_low_log10"] < figures["margin_fail_log10"] \
        < figures["margin_fail_high_log10"]
    assert figures["margin_yield_low_pct"] >= figures["margin_yield_pct"] \
        >= figures["margin_yield_high_pct"]


def test_sense_failure_picks_the_offset_in_either_direction():
    # a fixed 60 mV split against offsets of 10 +- 10 mV: 5 sigma above, 7 sigma below
    offsets = 0.010 + 0.010 * np.linspace(-1.7, 1.7, 30) / np.linspace(-1.7, 1.7, 30).std(ddof=1)
    log = fbm.log_sense_failure(lambda shift: 0.060, 0.02, offsets)
    expected = math.log(stats.norm.cdf(-5.0) + stats.norm.cdf(-7.0))
    assert log == pytest.approx(expected, abs=2e-3)
    assert fbm.log_sense_failure(lambda shift: 0.060, 0.02, -offsets) == pytest.approx(log, abs=1e-9)


# ---------------------------------------------------------------- missing and garbled files

@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "No such file"),
    ("garbled_text.txt", "not a number"),
    ("garbled_header.txt", "expected v-sweep v(wl) i(vbl)"),
    ("garbled_columns.txt", "2 columns, expected 3"),
    ("garbled_empty.txt", "empty"),
])
def test_missing_or_garbled_block_run_file(name, message):
    with pytest.raises(fbm.BlockRunError, match=re.escape(message)):
        fbm.load_sweeps(CASES / name, CASES / "constant_replica.txt", CASES / "constant_leak.txt")


def test_column_file_without_its_ramp_fails():
    # the ramp windows start after the file ends, so no charge curve can be taken
    with pytest.raises(fbm.BlockRunError, match="does not fall"):
        fbm.load_column(CASES / "constant_column.txt", VDD, 3.5e-9, 3.6e-9)


def test_cli_fails_on_a_garbled_sample_file():
    result = run_cli("--snm", CASES / "garbled_text.txt", "--wm", CASES / "wm_bl_worse.txt")
    assert result.returncode == 1
    assert "columns v-sweep v(wl) i(vbl), expected seed" in result.stderr


def test_sample_log_with_a_sample_missing_fails(tmp_path):
    log = tmp_path / "wm.log"
    log.write_text("model_sample = 1\nwrite_margin_bl_mv = 290\nmodel_sample = 2\n"
                   "model_samples_done = 2\n")
    with pytest.raises(run_model.RunError, match="printed no write_margin_bl_mv"):
        run_model.per_sample(log, ["write_margin_bl_mv"], range(1, 3))
    log.write_text("model_sample = 1\nwrite_margin_bl_mv = 290\n")
    with pytest.raises(run_model.RunError, match="did not finish"):
        run_model.per_sample(log, ["write_margin_bl_mv"], range(1, 2))


# ---------------------------------------------------------------- measurement lines in the decks

TRIP_DECK = """trip split case
* a stand-in for the core, whose bitlines are inner nodes; DET is the core's port
.subckt stub
Vbl15 bl15 0 PWL(0 1.2 1.05n {bl15} 2n {bl15})
Vblb15 blb15 0 PWL(0 1.2 1.05n {blb15} 2n {blb15})
Vbl14 bl14 0 PWL(0 1.2 1.05n {bl14} 2n {bl14})
Vblb14 blb14 0 PWL(0 1.2 1.05n {blb14} 2n {blb14})
.ends stub
Xcore stub
Vdet det 0 PWL(0 0 1n 0 1.1n 1.2)
.control
tran 5p 2n
let vhalf = 0.6
LINES
print model_trip_split_mv
.endc
.end
"""


@pytest.mark.parametrize("levels, expected", [
    ((0.90, 1.15, 1.18, 0.88), 250.0),
    ((0.88, 1.18, 1.15, 0.90), 250.0),
])
def test_trip_split_is_the_smaller_column_at_the_trip(tmp_path, levels, expected):
    # DET passes 0.6 V at 1.05 ns, where every bitline has just reached its level
    deck = TRIP_DECK.replace("LINES", "\n".join(run_model.trip_split_lines()))
    for name, level in zip(("bl15", "blb15", "bl14", "blb14"), levels):
        deck = deck.replace("{" + name + "}", str(level))
    result = ngspice(tmp_path, deck)
    value = float(re.search(r"model_trip_split_mv = (\S+)", result.stdout).group(1))
    assert value == pytest.approx(expected, rel=1e-3)


def test_trip_split_without_a_trip_prints_nothing(tmp_path):
    deck = TRIP_DECK.replace("LINES", "\n".join(run_model.trip_split_lines()))
    deck = deck.replace("1.1n 1.2", "1.1n 0.3")
    for name in ("bl15", "blb15", "bl14", "blb14"):
        deck = deck.replace("{" + name + "}", "1.0")
    result = ngspice(tmp_path, deck)
    (tmp_path / "trip.log").write_text(result.stdout + result.stderr)
    with pytest.raises(fbm.BlockRunError, match="no line 'model_trip_split_mv = number'"):
        fbm.read_figures(tmp_path / "trip.log", ["model_trip_split_mv"])


def test_chain_measures_trip_isolation_and_sae(tmp_path):
    # DET passes VDD/2 at 1.05 ns, ISO a tenth of VDD at 1.2 ns and SAE VDD/2 at 1.35 ns
    _, _, control = run_model.fill("chain.sp", RBL_PWL="0 1.2", RWL_PWL="0 0", STOP="2n")
    deck = "\n".join(["chain measure case", "Vdd vdd 0 1.2",
                      "Vdet det 0 PWL(0 0 1n 0 1.1n 1.2)",
                      "Viso iso 0 PWL(0 0 1.19n 0 1.29n 1.2)",
                      "Vsae sae 0 PWL(0 0 1.3n 0 1.4n 1.2)",
                      ".control", *control, ".endc", ".end"])
    result = ngspice(tmp_path, deck)
    (tmp_path / "chain.log").write_text(result.stdout)
    figures = fbm.read_figures(tmp_path / "chain.log", ["t_det", "t_sae", "t_iso"])
    assert figures["t_det"] == pytest.approx(1.05e-9, rel=1e-4)
    assert figures["t_iso"] == pytest.approx(1.2e-9, rel=1e-4)
    assert figures["t_sae"] == pytest.approx(1.35e-9, rel=1e-4)


OFFSET_DECK = """offset search case
* a stand-in latch: Q wins when the split is above the offset
.param split=0
.param offset=OFFSET
Vsplit s 0 {split}
Bq q 0 V = v(s) > {offset} ? 1.2 : 0
Bqb qb 0 V = v(s) > {offset} ? 0 : 1.2
.control
LINES
.endc
.end
"""


@pytest.mark.parametrize("offset", [0.0123, -0.0217, 0.0411, -0.0522])
def test_offset_search_finds_the_stand_in_offset(tmp_path, offset):
    # inside the 30 mV bracket, and outside it where the bracket widens to 60 mV
    deck = OFFSET_DECK.replace("OFFSET", str(offset))
    deck = deck.replace("LINES", "\n".join(run_model.offset_search_lines("1n")))
    result = ngspice(tmp_path, deck)
    value = float(re.search(r"sa_offset_mv = (\S+)", result.stdout).group(1))
    resolution = (60.0 if abs(offset) < 0.03 else 120.0) / 2 ** 5
    assert value == pytest.approx(1000 * offset, abs=resolution / 2)


def test_offset_search_fails_beyond_its_range(tmp_path):
    deck = OFFSET_DECK.replace("OFFSET", "0.075")
    deck = deck.replace("LINES", "\n".join(run_model.offset_search_lines("1n")))
    result = ngspice(tmp_path, deck)
    assert result.returncode == 1
    assert "error: Q does not win" in result.stdout
    assert "sa_offset_mv" not in result.stdout


def test_read_currents_of_both_sides(tmp_path):
    # resistors in place of the cell: 1.2 V over 24 kohm on BL and over 48 kohm on BLB
    deck = "\n".join([
        "read current case", "Vbl bl 0 1.2", "Vblb blb 0 1.2", "Rbl bl 0 24k", "Rblb blb 0 48k",
        "Vq qforce 0 0", "Rq qforce q 1e12", "Vqb qbforce 0 0", "Rqb qbforce qb 1e12",
        "Rql q 0 1k", "Rqbl qb 0 1k", ".csparam vsupply=1.2",
        ".control", *run_model.read_current_lines(), ".endc", ".end"])
    result = ngspice(tmp_path, deck)
    read0 = float(re.search(r"model_read0_ua = (\S+)", result.stdout).group(1))
    read1 = float(re.search(r"model_read1_ua = (\S+)", result.stdout).group(1))
    assert read0 == pytest.approx(50.0, rel=1e-6)
    assert read1 == pytest.approx(25.0, rel=1e-6)


# ---------------------------------------------------------------- the array cut

def test_cut_keeps_the_moving_lines_and_holds_the_rest():
    ports = ["BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "RBL", "RWL", "VDD", "VSS"]
    body = ["X1 BL1 WL0 q1 VSS sg13_lv_nmos w=0.3u l=0.13u",
            "X2 q1 qb1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u",
            "X3 qb1 q1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u",
            "X4 BL0 WL1 q0 VSS sg13_lv_nmos w=0.3u l=0.13u",
            "C1 BL1 BL0 1f", "C2 BL1 VSS 2f", "C3 WL0 WL1 3f", "C4 q0 VSS 4f"]
    lines, kept = run_model.cut_array(ports, body, ["WL0", "BL1"])
    assert {line.split()[0] for line in lines if line.startswith("X")} == {"X1", "X2", "X3"}
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
                  for line in lines if line.startswith("C")}
    assert capacitors == {("BL1", "BLH"): 1e-15, ("BL1", "VSS"): 2e-15, ("VSS", "WL0"): 3e-15}
    assert "q0" not in kept and "q1" in kept
