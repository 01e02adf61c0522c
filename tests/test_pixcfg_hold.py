import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pixcfg_hold  # noqa: E402

VDD = 1.2
NAMES = ["hold_a_mb_of_m.txt", "hold_a_m_of_mb.txt", "hold_b_mb_of_m.txt", "hold_b_m_of_mb.txt"]


def step_curve(threshold):
    # a rail-to-rail step inverter, high below the threshold and low above it
    return [(0.0, VDD), (threshold, VDD), (threshold, 0.0), (VDD, 0.0)]


def write_condition(folder, condition, lobe0, lobe1):
    # With rail-to-rail steps, mb from m switching at T1 and m from mb switching at T0, the
    # m-low lobe is min(T1, VDD - T0) and the m-high lobe is min(VDD - T1, T0). Taking T1 as
    # lobe 0 and T0 as lobe 1 gives exactly those lobes while lobe0 + lobe1 <= VDD.
    assert lobe0 + lobe1 <= VDD
    for name, threshold in (("mb_of_m", lobe0), ("m_of_mb", lobe1)):
        lines = [f"{x:.6f} {y:.6f}" for x, y in step_curve(threshold)]
        (folder / f"hold_{condition}_{name}.txt").write_text("\n".join(lines) + "\n")


def run_cli(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pixcfg_hold.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


# Each case is (condition A lobes, condition B lobes, hold_high, hold_low, hold_margin) in volts.
# The lobes that must be ignored (A's lobe 0, B's lobe 1) sit above the used one in one case
# and below it in the other, and the smaller figure comes from A in the first case and from B
# in the second.
CASES = {
    "high_smaller": ((0.50, 0.20), (0.35, 0.10), 0.20, 0.35, 0.20),
    "low_smaller": ((0.15, 0.40), (0.25, 0.60), 0.40, 0.25, 0.25),
}


@pytest.fixture
def run_folder(tmp_path):
    def build(case):
        lobes_a, lobes_b = CASES[case][:2]
        write_condition(tmp_path, "a", *lobes_a)
        write_condition(tmp_path, "b", *lobes_b)
        return tmp_path
    return build


@pytest.mark.parametrize("case", CASES)
def test_picks_attacked_lobes(run_folder, case):
    high, low = pixcfg_hold.hold_margins(run_folder(case))
    assert high == pytest.approx(CASES[case][2], abs=1e-9)
    assert low == pytest.approx(CASES[case][3], abs=1e-9)


@pytest.mark.parametrize("case", CASES)
def test_prints_figures(run_folder, case):
    result = run_cli(run_folder(case))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"hold_high_mv", "hold_low_mv", "hold_margin_mv"}

    expected = [1e3 * value for value in CASES[case][2:]]
    found = [float(figures[name]) for name in ("hold_high_mv", "hold_low_mv", "hold_margin_mv")]
    assert found == pytest.approx(expected, abs=1e-3)
    assert figures["hold_margin_mv"] == f"{expected[2]:.3f}"


@pytest.mark.parametrize("name", NAMES)
def test_missing_file_fails(run_folder, name):
    folder = run_folder("high_smaller")
    (folder / name).unlink()
    result = run_cli(folder)
    assert result.returncode != 0
    assert name in result.stderr
    assert "_mv =" not in result.stdout


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("text", ["0.0 1.2\n0.6 nan?\n1.2 0.0\n", "0.0\n0.6\n1.2\n", ""])
def test_garbled_file_fails(run_folder, name, text):
    folder = run_folder("low_smaller")
    (folder / name).write_text(text)
    with pytest.raises(pixcfg_hold.CurveError):
        pixcfg_hold.hold_margins(folder)

    result = run_cli(folder)
    assert result.returncode != 0
    assert name in result.stderr
    assert "_mv =" not in result.stdout
