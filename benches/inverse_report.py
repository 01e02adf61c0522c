#!/usr/bin/env python3
"""Writes the inverse-pattern page from the runs of `make inverse`: bits correct at each corner, failures too."""
import argparse
import pathlib
import re
import subprocess
import sys

CORNERS = ["tt_1v20_27C", "ss_1v08_m40C", "ff_1v32_105C", "sf_1v08_m40C", "fs_1v08_105C"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NAMES = ("bits_correct", "bits_read", "preset_held", "rbl_drop_at_wlen_mv")
BITS = 256
PRESET_NODES = 512


def figures(log):
    """Every 'name = number' line of an ngspice log; a later line of the same name wins."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and NUMBER.match(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    return values


def corner_result(folder):
    """(figures, failure) of one corner's run folder; failure is None when every figure is there."""
    log = folder / "run.log"
    if not log.exists():
        return {}, "no run log"
    text = log.read_text(errors="replace")
    values = figures(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        reason = errors[-1] if errors else "the log ends without them"
        return values, f"no {', '.join(missing)} ({reason[:120]})"
    return values, None


def commit_line():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout",
                              "signoff"], capture_output=True, text=True, check=True).stdout.split("\n")
    changes = [line[3:] for line in changes if line]
    if changes:
        return (f"It was made on commit {head} with uncommitted changes in {', '.join(changes)}, "
                f"so it is no record of that commit.")
    return f"It was made on commit {head}, with spice/, benches/, layout/ and signoff/ as committed."


def page(out, status):
    rows, failed = [], 0
    for corner in CORNERS:
        values, failure = corner_result(out / "spec" / "inverse" / corner)
        if failure is None and (values["bits_correct"] < BITS or values["preset_held"] < PRESET_NODES):
            failure = "bits or preset short"
        failed += failure is not None
        cells = [f"{values[name]:g}" if name in values else "-" for name in NAMES]
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {failure or 'all correct'} |")
    summary = (f"All {len(CORNERS)} corners read back every bit." if not failed
               else f"{failed} of {len(CORNERS)} corners failed or read back a wrong bit.")
    lines = ["# Inverse pattern",
             "",
             "This page is written by `make inverse` (benches/inverse_report.py); edit the script, "
             "not the page.",
             commit_line(),
             "",
             "The cells are preset to the checkerboard and written with its inverse, then read back, "
             "so every write flips a cell the other way from the pattern bench. The bench is "
             "benches/inverse.sp (benches/gen_decks.py) on the extracted array with the periphery "
             "as schematics, at each corner of the specification, without mismatch. It is not part "
             "of CI.",
             "",
             f"`signoff sim` exited with status {status}. {summary}",
             "",
             "| corner | bits correct | bits read | preset held (nodes) | RBL drop at WLEN (mV) | result |",
             "|---|---|---|---|---|---|"] + rows + [""]
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="the --out folder of the inverse runs")
    parser.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    parser.add_argument("--page", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    text, failed = page(args.out, args.status)
    args.page.write_text(text)
    print(text)
    return 1 if failed or args.status else 0


if __name__ == "__main__":
    sys.exit(main())
