#!/usr/bin/env python3
"""Margin tails of the model against many counted mismatch samples (make tails)."""

import copy
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))

import flare_bank_model as fbm  # noqa: E402
import run_model  # noqa: E402

CI_SAMPLES = 50
CHUNK = 200
# counted shares at which the fits are read, where the count allows
SHARES = (0.1, 0.01, 0.001)


def chunk(corner, first, last):
    """SNM and write-margin samples of seeds first to last, in a folder of their own."""
    part = copy.copy(corner)
    part.folder = corner.folder / f"seeds_{first}"
    part.folder.mkdir(parents=True, exist_ok=True)
    seeds = range(first, last + 1)
    lobe0, lobe1, read0, read1 = run_model.snm_samples(part, part.vdd, seeds, keep_curves=False)
    write_bl, write_blb = run_model.wm_samples(part, part.vdd, seeds)
    return (np.column_stack([list(seeds), 1000 * lobe0, 1000 * lobe1, read0, read1]),
            np.column_stack([list(seeds), 1000 * write_bl, 1000 * write_blb]))


def run():
    count = int(os.environ.get("MODEL_TAIL_SAMPLES", "2000"))
    # chunks run side by side, one ngspice process (one thread) each
    jobs = int(os.environ.get("MODEL_TAIL_JOBS", "1"))
    if count < CI_SAMPLES:
        raise run_model.RunError(f"{count} samples are fewer than the {CI_SAMPLES} that CI draws")
    if jobs < 1:
        raise run_model.RunError(f"MODEL_TAIL_JOBS is {jobs}, not a count of processes")
    corner = run_model.Corner(os.environ)
    corner.folder.mkdir(parents=True, exist_ok=True)

    firsts = range(1, count + 1, CHUNK)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda first: chunk(corner, first, min(first + CHUNK - 1, count)),
                              firsts))
    snm = np.vstack([part[0] for part in parts])
    writes = np.vstack([part[1] for part in parts])
    fbm.write_table(corner.folder / "tails_snm.txt", fbm.SNM_COLUMNS, snm.T)
    fbm.write_table(corner.folder / "tails_wm.txt", fbm.WM_COLUMNS, writes.T)

    print(f"tail_samples = {count}")
    print(f"read_snm_min_mv = {np.minimum(snm[:, 1], snm[:, 2]).min():.6g}")
    print(f"write_margin_min_mv = {np.minimum(writes[:, 1], writes[:, 2]).min():.6g}")
    print(f"read_snm_below_floor = {int(np.sum(np.minimum(snm[:, 1], snm[:, 2]) < 1000 * fbm.SNM_FLOOR))}")
    print(f"write_margin_below_floor = "
          f"{int(np.sum(np.minimum(writes[:, 1], writes[:, 2]) < 1000 * fbm.WRITE_FLOOR))}")
    return 0


# ---------------------------------------------------------------- report

def counted_band(hits, count):
    """Clopper-Pearson 95% interval of a counted share."""
    low = stats.beta.ppf(0.025, hits, count - hits + 1) if hits else 0.0
    high = stats.beta.ppf(0.975, hits + 1, count - hits) if hits < count else 1.0
    return low, high


def rows_for(pair, floor, label):
    """Table rows: at thresholds where the counted share is 10%, 1% and 0.1%, the share that
    the fit to the first 50 samples predicts (with its band) and the fit to all of them."""
    first, second = pair[:, 0] / 1000, pair[:, 1] / 1000
    count = len(first)
    worst = np.minimum(first, second)
    rows, misses = [], []
    for share in SHARES:
        hits = int(share * count + 1e-9)
        if hits < 1:
            continue
        threshold = float(np.sort(worst)[hits - 1] + 1e-9)
        low, high = counted_band(hits, count)
        ci = [math.exp(fbm.log_below_either(first[:CI_SAMPLES], second[:CI_SAMPLES], threshold,
                                            corner_band))
              for corner_band in (None, False, True)]
        every = math.exp(fbm.log_below_either(first, second, threshold))
        inside = ci[1] <= high and ci[2] >= low
        if not inside:
            misses.append(f"{label}: at {1000 * threshold:.1f} mV the fit to {CI_SAMPLES} samples "
                          f"gives {ci[1]:.2g} to {ci[2]:.2g}, outside the counted {low:.2g} to "
                          f"{high:.2g}")
        rows.append(f"| {label} | {1000 * threshold:.1f} | {hits} of {count} ({low:.2g} to "
                    f"{high:.2g}) | {ci[0]:.2g} ({ci[1]:.2g} to {ci[2]:.2g}) | {every:.2g} | "
                    f"{'yes' if inside else 'no'} |")
    at_floor = [fbm.log10(fbm.log_below_either(first[:CI_SAMPLES], second[:CI_SAMPLES], floor,
                                               corner_band)) for corner_band in (None, True)]
    at_floor.append(fbm.log10(fbm.log_below_either(first, second, floor)))
    hits = int(np.sum(worst < floor))
    floor_row = (f"| {label} | {1000 * floor:.0f} (floor) | {hits} of {count} | "
                 f"1e{at_floor[0]:.1f} (up to 1e{at_floor[1]:.1f}) | 1e{at_floor[2]:.1f} | - |")
    return rows + [floor_row], misses


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=MODEL.parent, capture_output=True,
                              text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with uncommitted changes" if dirty else "")


def report(out):
    folders = sorted(path for path in Path(out).iterdir() if (path / "tails_snm.txt").exists())
    if not folders:
        raise fbm.BlockRunError(f"{out}: no tails run")
    lines = ["# Margin tails",
             "",
             "This page is written by `make tails` (model/tails.py); edit the script, not the page.",
             f"It was made on commit {commit()}.",
             "",
             "The model fits the read SNM lobes and the two write directions of a cell as jointly "
             "Gaussian, from the 50 mismatch samples that CI draws at 1.08 V, and reads a bit's "
             "failure from the fit far below any sample. Here the same benches draw many more "
             "samples (seeds 1 on, so the first 50 are CI's own), and the share of samples below "
             "a threshold is counted. Each threshold is the one where the counted share is 10%, "
             "1% or 0.1%; the table gives the counted share with its 95% interval, the share the "
             "fit to the first 50 predicts with its band (95% on the mean and on the sigma), and "
             "the fit to all samples. The last row of each margin is the specification's floor, "
             "where the model reads the failure.",
             ""]
    misses = []
    for folder in folders:
        snm = fbm.read_table(folder / "tails_snm.txt", fbm.SNM_COLUMNS)
        writes = fbm.read_table(folder / "tails_wm.txt", fbm.WM_COLUMNS)
        lines += [f"## {folder.name.replace('_vdd_1.08', '')}, 1.08 V, {len(snm)} samples", "",
                  "| margin | threshold (mV) | counted | fit to 50 (band) | fit to all | "
                  "band holds the count |",
                  "|---|---|---|---|---|---|"]
        for table, floor, label in ((snm[:, 1:3], fbm.SNM_FLOOR, "read SNM, smaller lobe"),
                                    (writes[:, 1:3], fbm.WRITE_FLOOR,
                                     "write margin, smaller direction")):
            rows, found = rows_for(table, floor, label)
            lines += rows
            misses += [f"{folder.name}: {miss}" for miss in found]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else \
        ["The band of the fit to 50 samples holds every counted share above."]
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        if argv[:1] == ["run"]:
            return run()
        if argv[:1] == ["report"] and len(argv) == 2:
            sys.stdout.write(report(argv[1]))
            return 0
    except (run_model.RunError, fbm.BlockRunError) as error:
        print(f"tails: {error}", file=sys.stderr)
        return 1
    print("usage: tails.py run (as signoff's command bench 'tails', MODEL_TAIL_SAMPLES samples)\n"
          "       tails.py report OUT (doc/tails.md from the runs under OUT, on stdout)",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
