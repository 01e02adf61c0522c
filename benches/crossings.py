#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the supply, temperature and process
ranges, and at both ends of the estimated wire loads, then write doc/corner_crossings.md."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/crossings")
CONFIG = WORK / "crossings.toml"
DOC = Path("doc/corner_crossings.md")
JOBS = 2

# block benches that the main configuration may not list yet
EXTRA_BENCHES = {
    "blk_precharge": ("benches/blk_precharge.sp", 5),
    "blk_wdrv": ("benches/blk_wdrv.sp", 5),
    "blk_rowdec": ("benches/blk_rowdec.sp", 5),
    "write_slack": ("benches/write_slack.sp", 5),
}

BLOCKS = [
    ("fb_bitcell", "snm"),
    ("fb_bitcell", "wm"),
    ("fb_sa", "offset"),
    ("fb_precharge", "blk_precharge"),
    ("fb_wdrv", "blk_wdrv"),
    ("fb_rowdec", "blk_rowdec"),
    ("read path", "split"),
    ("write path", "write_slack"),
]

# benches whose estimated capacitors follow the wire parameter
WIRED = ["blk_precharge", "blk_wdrv", "blk_rowdec", "write_slack"]

# (label, corner handed to signoff, overrides, words for the table)
CROSSINGS = [
    ("ss_1v32_m40C", "ss_1v08_m40C", {"vdd": 1.32}, "slow and cold at high supply"),
    ("ff_1v08_105C", "ff_1v32_105C", {"vdd": 1.08}, "fast and hot at low supply"),
    ("ff_1v32_m40C", "ff_1v32_105C", {"temp": -40}, "fast and cold at high supply"),
    ("sf_1v32_m40C", "sf_1v08_m40C", {"vdd": 1.32}, "slow NMOS, fast PMOS, cold, high supply"),
    ("fs_1v32_105C", "fs_1v08_105C", {"vdd": 1.32}, "fast NMOS, slow PMOS, hot, high supply"),
    ("ss_1v08_m40C_wire2", "ss_1v08_m40C", {"wire": 2}, "slow and cold, wire loads doubled"),
    ("ff_1v32_105C_wire0.5", "ff_1v32_105C", {"wire": 0.5}, "fast and hot, wire loads halved"),
]


def fmt(value):
    return f"{value:.4g}"


# Each check takes the bench's figures and, where needed, the write_slack figures of the same
# crossing, and returns (rule, figure shown, pass).
def check_snm(f, _):
    return "read SNM at least 40 mV (mean row)", f"{fmt(f['read_snm_mv'])} mV", f["read_snm_mv"] >= 40


def check_wm(f, _):
    return "write margin at least 150 mV (mean row)", f"{fmt(f['write_margin_mv'])} mV", f["write_margin_mv"] >= 150


def check_offset(f, _):
    value = f["sa_offset_mv"]
    return "offset within 5 mV without mismatch (mean row)", f"{fmt(value)} mV", abs(value) <= 5


def check_precharge(f, _):
    # "well inside the CLK-low half-cycle" taken as a quarter of its 10 ns
    return "restore within 2.5 ns", f"{fmt(f['restore_ps'])} ps", f["restore_ps"] <= 2500


def check_wdrv(f, write):
    if write is None or "wl_pulse_ps" not in write:
        return "10% of VDD within a quarter of the WL pulse", f"{fmt(f['pull_10pct_ps'])} ps, no pulse", False
    quarter = write["wl_pulse_ps"] / 4
    shown = f"{fmt(f['pull_10pct_ps'])} ps against {fmt(quarter)} ps"
    return "10% of VDD within a quarter of the WL pulse", shown, f["pull_10pct_ps"] <= quarter


def check_rowdec(f, _):
    shown = (f"{fmt(f['wl_high_count'])} WL high, unselected peak {fmt(f['wl_unselected_peak_mv'])} mV, "
             f"WL rise {fmt(f['wl_rise_delay_ps'])} ps, RWL skew {fmt(f['rwl_wl_skew_rise_ps'])}/"
             f"{fmt(f['rwl_wl_skew_fall_ps'])} ps")
    # the skews are shown, not judged: the plan gives RWL an identical driver and load, no number
    good = f["wl_high_count"] == 1 and f["wl_unselected_peak_mv"] <= 100
    return "one WL high, the others under 100 mV", shown, good


def check_split(f, _):
    shown = f"{fmt(f['bl_split_mv'])} mV, {fmt(f['sa_resolved'])} reads resolved"
    good = f["bl_split_mv"] >= 180 and f["sa_resolved"] == 2
    return "split at least 180 mV (error budget), both reads resolved", shown, good


def check_write(f, _):
    shown = (f"{fmt(f['write_slack_ps'])} ps (pulse {fmt(f['wl_pulse_ps'])} ps, "
             f"flip {fmt(f['flip_ps'])} ps)")
    return "slack above 0 (write_slack row)", shown, f["write_slack_ps"] > 0 and f["cell_written"] == 1


CHECKS = {
    "snm": check_snm,
    "wm": check_wm,
    "offset": check_offset,
    "blk_precharge": check_precharge,
    "blk_wdrv": check_wdrv,
    "blk_rowdec": check_rowdec,
    "split": check_split,
    "write_slack": check_write,
}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def defined_benches(path, seen=None):
    seen = seen or set()
    data = tomllib.loads(Path(path).read_text())
    names = {bench["name"] for bench in data.get("bench", [])}
    included = data.get("include")
    for item in [included] if isinstance(included, str) else included or []:
        if item not in seen:
            seen.add(item)
            names |= defined_benches(item, seen)
    return names


def write_config():
    known = defined_benches("signoff/flare_bank.toml")
    lines = ['include = "signoff/flare_bank.toml"', ""]
    for name, (deck, minutes) in EXTRA_BENCHES.items():
        if name not in known:
            lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f"minutes = {minutes}", ""]
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def parse(label, benches):
    """Figures of each bench from its run log. signoff's own summary line shortens long lists, so
    the logs are read instead."""
    figures = {}
    for bench in benches:
        folders = sorted((WORK / label / "spec" / bench).glob("*/"))
        if not folders:
            continue
        text = ""
        for name in ("run.log", "post.log"):
            if (folders[0] / name).exists():
                text += (folders[0] / name).read_text(errors="replace")
        values = {}
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match and NUMBER.match(match.group(2)):
                values[match.group(1)] = float(match.group(2))
        figures[bench] = values
    return figures


def run_crossing(label, corner, overrides, benches, run=True):
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corner, "--samples", "0",
               "-j", str(JOBS), "--out", str(WORK / label)]
    for name, value in overrides.items():
        command += ["--at", f"{name}={value}"]
    if run:
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        (WORK / f"{label}.log").write_text(result.stdout + result.stderr)
    return parse(label, benches)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def main():
    # --no-run rebuilds the page from the runs already in build/crossings
    run = "--no-run" not in sys.argv[1:]
    os.chdir(ROOT)
    write_config()

    rows = []
    failures = 0
    for label, corner, overrides, words in CROSSINGS:
        benches = [bench for _, bench in BLOCKS if "wire" not in overrides or bench in WIRED]
        figures = run_crossing(label, corner, overrides, benches, run)
        write = figures.get("write_slack")
        for block, bench in BLOCKS:
            if bench not in benches:
                continue
            found = figures.get(bench)
            try:
                rule, shown, good = CHECKS[bench](found, write)
                verdict = "within" if good else "**missed**"
            except (KeyError, TypeError):
                rule, shown, verdict = "", "no figures: the run failed (see its log)", "**failed**"
                good = False
            failures += not good
            rows.append(f"| {block} | {bench} | {label} ({words}) | {shown} | {rule} | {verdict} |")

    if failures:
        summary = f"{failures} of {len(rows)} runs missed their rule or failed, marked in bold above."
    else:
        summary = f"All {len(rows)} runs stay within their rules."
    made_by = commit()
    text = f"""# Corner crossings

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings, so each block's shortest bench was run once,
without mismatch, at each of them: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold
at 1.32 V, and sf and fs at 1.32 V at their own temperatures. The estimated wire capacitors of
the block benches and of the write slack bench scale with the deck parameter `wire`. It was
doubled at the slow and cold corner and halved at the fast and hot corner, so the estimate is
bracketed against both ends of the transistors. The read path bench (split) keeps its own wire loads.

Each run is `signoff sim` on a configuration that includes signoff/flare_bank.toml and adds the
block benches, with `--samples 0`, the corner and `--at` overrides named in the table.
`make crossings` repeats the whole set and rewrites this page. The figures below were made by
commit {made_by}.

A figure is judged against its row in the configuration where one applies, or else against its
block's rule in the plan. Rows stated at 1.08 V are held to the same bound at 1.32 V. The wire
pull-down is held to a quarter of the wordline pulse that the write slack bench measured at the
same crossing. Without mismatch the sense amplifier is symmetric, so the offset bench returns only
its bisection step. Its run still shows that the amplifier resolves both ways at the crossing.

| block | bench | crossing | figure | rule | result |
|---|---|---|---|---|---|
""" + "\n".join(rows) + f"""

{summary}
"""
    DOC.write_text(text)
    print(f"wrote {DOC}: {failures} of {len(rows)} runs missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
