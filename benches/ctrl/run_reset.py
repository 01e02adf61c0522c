#!/usr/bin/env python3
"""Runs the pointer controller's reset test on Icarus and prints its figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
FIGURES = ("unknown_before_reset", "output_bits_checked", "unknown_outputs")


class ResetTestError(Exception):
    pass


def read_figures(text):
    """Takes each figure from the simulation's output; each must be printed exactly once."""
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise ResetTestError(f"{name} printed {len(values)} times")
        figures[name] = int(values[0])
    if figures["output_bits_checked"] == 0:
        raise ResetTestError("no output bit was checked")
    # The outputs are x before the first reset, so a count of zero there means the test is blind.
    if figures["unknown_before_reset"] == 0:
        raise ResetTestError("no unknown output seen before reset, so the count cannot see x")
    return figures


def simulate(rtl, out):
    out.mkdir(parents=True, exist_ok=True)
    image = out / "reset_test.vvp"
    image.unlink(missing_ok=True)
    log = out / "reset_test.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "reset_test",
                                  str(rtl), str(BENCH / "reset_test.sv")],
                                 capture_output=True, text=True)
    log.write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ResetTestError(f"iverilog stopped with {compile_run.returncode} (see {log})")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    with log.open("a") as file:
        file.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"vvp stopped with {run.returncode} (see {log})")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "fb_fifo_ctrl.sv")
    parser.add_argument("--out", type=Path, help="build and run folder")
    arguments = parser.parse_args(argv)
    if arguments.out is not None:
        out = arguments.out
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / "ctrl_reset"
    else:
        out = ROOT / "build" / "ctrl" / "reset"

    try:
        figures = read_figures(simulate(arguments.rtl, out))
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
