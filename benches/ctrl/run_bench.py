#!/usr/bin/env python3
"""Runs the pointer controller's cocotb bench on Icarus and prints its figures."""
import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
TOP = "fb_fifo_ctrl"
TEST_MODULE = "test_fb_fifo_ctrl"


class BenchError(Exception):
    pass


def read_results(path):
    """Returns (tests, failures) from cocotb's xUnit file; a skipped test counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable results ({error})") from None

    names = []
    failed = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        names.append(name)
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)
    if not names:
        raise BenchError(f"{path}: no test case")
    return names, failed


def read_counts(path, names):
    """Adds up the accepted requests that each test wrote; every test must be there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no transaction counts")
    counts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit() or fields[0] not in names:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}")
        counts[fields[0]] = int(fields[1])
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"{path}: no count from {', '.join(missing)}")
    return sum(counts.values())


def run(rtl, out):
    from cocotb_tools.runner import get_runner

    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    counts = out / "transactions.txt"
    for stale in (results, counts):
        stale.unlink(missing_ok=True)

    # the simulator's Python takes its path from ours
    sys.path.insert(0, str(BENCH))
    os.environ["CTRL_BENCH_COUNTS"] = str(counts)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel=TOP, build_dir=out, always=True,
                     timescale=("1ns", "1ps"), log_file=out / "build.log")
    except RuntimeError as error:
        raise BenchError(f"the build stopped: {error} (see {out / 'build.log'})") from None
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=out, test_dir=out,
                    results_xml=str(results), log_file=out / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulator stopped: {error} (see {out / 'sim.log'})") from None
    return results, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "fb_fifo_ctrl.sv")
    parser.add_argument("--out", type=Path, help="build and run folder")
    arguments = parser.parse_args(argv)
    if arguments.out is not None:
        out = arguments.out
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / "ctrl_bench"
    else:
        out = ROOT / "build" / "ctrl" / "bench"

    try:
        results, counts = run(arguments.rtl.resolve(), out.resolve())
        names, failed = read_results(results)
        transactions = read_counts(counts, names)
    except (BenchError, ImportError, RuntimeError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed: {name}")
    print(f"tests = {len(names)}")
    print(f"transactions = {transactions}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
