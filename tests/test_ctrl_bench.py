import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl"
RTL = ROOT / "rtl" / "fb_fifo_ctrl.sv"
sys.path.insert(0, str(ROOT / "benches" / "ctrl"))

import run_bench  # noqa: E402
import run_reset  # noqa: E402


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def edited_controller(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "fb_fifo_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------- cocotb results

def test_failures_and_errors_both_count():
    names, failed = run_bench.read_results(CASES / "results_two_failed.xml")
    assert len(names) == 5
    assert failed == ["simultaneous_when_full", "fill_then_drain"]


def test_skipped_test_counts_as_failed():
    names, failed = run_bench.read_results(CASES / "results_one_skipped.xml")
    assert names == ["reads_when_empty", "random_requests"]
    assert failed == ["random_requests"]


@pytest.mark.parametrize("case", ["results_truncated.xml", "results_no_tests.xml",
                                  "results_missing.xml"])
def test_unreadable_results_fail(case):
    with pytest.raises(run_bench.BenchError):
        run_bench.read_results(CASES / case)


def test_transactions_add_up():
    names, _ = run_bench.read_results(CASES / "results_two_failed.xml")
    assert run_bench.read_counts(CASES / "transactions_five.txt", names) == 20170


@pytest.mark.parametrize("case", ["transactions_garbled.txt", "transactions_short.txt",
                                  "transactions_missing.txt"])
def test_bad_transaction_counts_fail(case):
    names, _ = run_bench.read_results(CASES / "results_two_failed.xml")
    with pytest.raises(run_bench.BenchError):
        run_bench.read_counts(CASES / case, names)


def test_bench_that_cannot_build_exits_nonzero(tmp_path):
    need_icarus()
    broken = edited_controller(tmp_path, "endmodule", "")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl" / "run_bench.py"),
                             "--rtl", str(broken), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "the build stopped" in result.stderr
    assert "failures" not in result.stdout


# ---------------------------------------------------------------- reset test

def test_reset_figures_are_read():
    figures = run_reset.read_figures((CASES / "reset_clean.log").read_text())
    assert figures == {"unknown_before_reset": 41, "output_bits_checked": 387,
                       "unknown_outputs": 0}


@pytest.mark.parametrize("case", ["reset_twice.log", "reset_missing.log", "reset_blind.log"])
def test_bad_reset_output_fails(case):
    with pytest.raises(run_reset.ResetTestError):
        run_reset.read_figures((CASES / case).read_text())


def test_reset_test_counts_every_output_bit(tmp_path):
    need_icarus()
    figures = run_reset.read_figures(run_reset.simulate(RTL, tmp_path))
    # 43 output bits at nine checks: one after assertion, three in reset, five after release
    assert figures["output_bits_checked"] == 9 * 43
    assert figures["unknown_outputs"] == 0


def test_output_left_out_of_reset_is_counted(tmp_path):
    need_icarus()
    rtl = edited_controller(tmp_path, "            rd_valid       <= 1'b0;\n", "")
    figures = run_reset.read_figures(run_reset.simulate(rtl, tmp_path / "run"))
    # rd_valid stays x through the four checks in reset and the one just after release
    assert figures["unknown_outputs"] == 5


def test_undriven_output_is_counted(tmp_path):
    need_icarus()
    rtl = edited_controller(tmp_path, "    assign wr_ready     = !full;\n", "")
    figures = run_reset.read_figures(run_reset.simulate(rtl, tmp_path / "run"))
    assert figures["unknown_outputs"] == 9
