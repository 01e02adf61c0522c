import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margin"
sys.path.insert(0, str(ROOT / "tools"))

import margin  # noqa: E402

TOLERANCE = 1e-6


def lobes(first, second):
    return margin.lobe_margins(margin.read_curve(CASES / first), margin.read_curve(CASES / second))


def run_cli(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "margin.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_linear_inverters():
    # Two identical inverters with a gain-g straight transition between the rails: by the
    # symmetry about Q + QB = VDD the square's corners mirror into each other, and the side
    # is (VDD / 2)(1 - 1/g), which is 0.45 V for VDD = 1.2 V and g = 4.
    lobe0, lobe1 = lobes("linear_qb_of_q.txt", "linear_q_of_qb.txt")
    assert lobe0 == pytest.approx(0.45, abs=TOLERANCE)
    assert lobe1 == pytest.approx(0.45, abs=TOLERANCE)


# Step inverters with levels H, L and threshold T leave rectangular lobes. With the first
# curve (QB from Q) as H1, T1, L1 and the second (Q from QB) as H0, T0, L0, the Q-low lobe
# spans Q from L0 to T1 and QB from T0 to H1, and the Q-high lobe spans Q from T1 to H0 and
# QB from L1 to T0. Each square side is the shorter side of its rectangle. For
# H1 = 1.0, T1 = 0.45, L1 = 0.10 and H0 = 1.0, T0 = 0.55, L0 = 0.15:
#   lobe 0 = min(0.45 - 0.15, 1.0 - 0.55) = 0.30 (limited along Q)
#   lobe 1 = min(1.0 - 0.45, 0.55 - 0.10) = 0.45 (limited along QB)

def test_unequal_lobes():
    lobe0, lobe1 = lobes("unequal_qb_of_q.txt", "unequal_q_of_qb.txt")
    assert lobe0 == pytest.approx(0.30, abs=TOLERANCE)
    assert lobe1 == pytest.approx(0.45, abs=TOLERANCE)


def test_unequal_lobes_swapped():
    # swapping the halves mirrors the butterfly about Q = QB, so the lobes trade places
    lobe0, lobe1 = lobes("unequal_q_of_qb.txt", "unequal_qb_of_q.txt")
    assert lobe0 == pytest.approx(0.45, abs=TOLERANCE)
    assert lobe1 == pytest.approx(0.30, abs=TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_smaller_lobe(order):
    paths = ["unequal_qb_of_q.txt", "unequal_q_of_qb.txt"][::order]
    curves = [margin.read_curve(CASES / path) for path in paths]
    assert margin.static_noise_margin(*curves) == pytest.approx(0.30, abs=TOLERANCE)

    result = run_cli(*(CASES / path for path in paths), "--prefix", "read_snm")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(300.0, abs=1e-3)
    assert sorted(float(figures[f"read_snm_lobe{k}_mv"]) for k in (0, 1)) == pytest.approx([300.0, 450.0], abs=1e-3)


def test_one_lobe():
    # The second half's low level (0.40 V) sits above the first half's threshold (0.30 V),
    # so the Q-low state is gone. By the rectangle rule above its lobe is
    # min(0.30 - 0.40, 1.0 - 0.50) = -0.10, and the Q-high lobe is min(1.0 - 0.30, 0.50) = 0.50.
    lobe0, lobe1 = lobes("monostable_qb_of_q.txt", "monostable_q_of_qb.txt")
    assert lobe0 <= 0
    assert lobe0 == pytest.approx(-0.10, abs=TOLERANCE)
    assert lobe1 == pytest.approx(0.50, abs=TOLERANCE)

    result = run_cli(CASES / "monostable_qb_of_q.txt", CASES / "monostable_q_of_qb.txt")
    assert result.returncode == 0, result.stderr
    assert "snm_mv = -100.000" in result.stdout


@pytest.mark.parametrize("name", ["garbled_text.txt", "garbled_columns.txt", "garbled_empty.txt",
                                  "missing.txt"])
def test_bad_file_fails(name):
    with pytest.raises(margin.CurveError):
        margin.read_curve(CASES / name)

    for paths in ([CASES / name, CASES / "linear_q_of_qb.txt"],
                  [CASES / "linear_qb_of_q.txt", CASES / name]):
        result = run_cli(*paths)
        assert result.returncode != 0
        assert name in result.stderr
        assert "_mv =" not in result.stdout
