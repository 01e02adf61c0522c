#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the supply, temperature and process
ranges, and with the wire loads crossed against the transistors, then write doc/corner_crossings.md."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/crossings")
CONFIG = WORK / "crossings.toml"
MADE_BY = WORK / "made_by.json"
DOC = Path("doc/corner_crossings.md")
JOBS = 2

# block benches that the main configuration may not list yet
EXTRA_BENCHES = {
    "blk_precharge": ("benches/blk_precharge.sp", 5),
    "blk_wdrv": ("benches/blk_wdrv.sp", 5),
    "blk_rowdec": ("benches/blk_rowdec.sp", 5),
    "write_slack": ("benches/write_slack.sp", 5),
    "blk_pixcfg_clk": ("benches/blk_pixcfg_clk.sp", 5),
}

BLOCK = {
    "snm": "fb_bitcell",
    "wm": "fb_bitcell",
    "offset": "fb_sa",
    "blk_precharge": "fb_precharge",
    "blk_wdrv": "fb_wdrv",
    "blk_rowdec": "fb_rowdec",
    "split": "read path",
    "write_slack": "write path",
    "setup_hold": "fb_ctrl",
    "active": "fb_sa in writes",
    "pixcfg_pair": "fb_pixcfg pair",
    "pixcfg_one": "fb_pixcfg",
    "blk_pixcfg_clk": "fb_pixcfg_clk",
}

SHORT = ["snm", "wm", "offset", "blk_precharge", "blk_wdrv", "blk_rowdec", "split", "write_slack",
         "pixcfg_pair", "pixcfg_one", "blk_pixcfg_clk"]

# benches whose estimated capacitors follow the deck parameter wire
WIRED = ["blk_precharge", "blk_wdrv", "blk_rowdec", "write_slack", "blk_pixcfg_clk"]

# (label, corner handed to signoff, overrides, words for the table, benches)
# The temperature is given even where the corner has it already: the setup and hold rows list
# both temperatures, and signoff runs a row's own conditions unless --at overrides them.
CROSSINGS = [
    ("ss_1v32_m40C", "ss_1v08_m40C", {"vdd": 1.32, "temp": -40}, "slow and cold at high supply",
     SHORT + ["setup_hold"]),
    ("ff_1v08_105C", "ff_1v32_105C", {"vdd": 1.08, "temp": 105}, "fast and hot at low supply",
     SHORT + ["setup_hold"]),
    ("ff_1v32_m40C", "ff_1v32_105C", {"temp": -40}, "fast and cold at high supply", SHORT),
    ("sf_1v32_m40C", "sf_1v08_m40C", {"vdd": 1.32}, "slow NMOS, fast PMOS, cold, high supply", SHORT),
    ("fs_1v32_105C", "fs_1v08_105C", {"vdd": 1.32}, "fast NMOS, slow PMOS, hot, high supply", SHORT),
    ("sf_1v32_105C", "sf_1v08_m40C", {"vdd": 1.32, "temp": 105}, "slow NMOS, fast PMOS, hot, high supply",
     ["active"]),
    ("ss_1v08_m40C_wire0.5", "ss_1v08_m40C", {"wire": 0.5}, "slow devices, wire loads halved", WIRED),
    ("ff_1v32_105C_wire2", "ff_1v32_105C", {"wire": 2}, "fast devices, wire loads doubled", WIRED),
    ("sf_1v08_m40C_wire2", "sf_1v08_m40C", {"wire": 2}, "hardest write, wire loads doubled", WIRED),
]

# the longest runs start first, so that they do not end the set alone
LONG_FIRST = ["setup_hold", "active", "split", "write_slack"]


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


def check_setup_hold(f, _):
    shown = f"setup {fmt(f['setup_ns'])} ns, hold {fmt(f['hold_ns'])} ns"
    good = f["setup_ns"] <= 1.0 and f["hold_ns"] <= 0
    return "setup at most 1.0 ns, hold at most 0 ns (setup_at_pins, hold_at_pins rows)", shown, good


def check_active(f, _):
    shown = f"{fmt(f['sa_write_max_pct'])}% of VDD ({fmt(f['sa_write_max_mv'])} mV)"
    return ("sense-amplifier output in writes at most 10% of VDD (row on sa_write_max_pct)", shown,
            f["sa_write_max_pct"] <= 10)


def check_pixcfg_pair(f, _):
    shown = f"write {fmt(f['write_margin_mv'])} mV, hold {fmt(f['hold_margin_mv'])} mV"
    good = f["write_margin_mv"] > 0 and f["hold_margin_mv"] > 0
    return "write and hold margins above 0 without mismatch (pair goals)", shown, good


def check_pixcfg_one(f, _):
    shown = f"{fmt(f['bits_read_back'])} bits, SOUT margin {fmt(f['readback_margin_mv'])} mV"
    return "8 bits read back (pixcfg_one_readback row)", shown, f["bits_read_back"] == 8


def check_pixcfg_clk(f, _):
    shown = (f"far {fmt(f['nonoverlap_far_ns'])} ns, near {fmt(f['nonoverlap_near_ns'])} ns, "
             f"far high {fmt(f['phase_high_far_ns'])} ns")
    return "far-end non-overlap above 0 (pixcfg_nonoverlap row)", shown, f["nonoverlap_far_ns"] > 0


CHECKS = {
    "snm": check_snm,
    "wm": check_wm,
    "offset": check_offset,
    "blk_precharge": check_precharge,
    "blk_wdrv": check_wdrv,
    "blk_rowdec": check_rowdec,
    "split": check_split,
    "write_slack": check_write,
    "setup_hold": check_setup_hold,
    "active": check_active,
    "pixcfg_pair": check_pixcfg_pair,
    "pixcfg_one": check_pixcfg_one,
    "blk_pixcfg_clk": check_pixcfg_clk,
}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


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
    missing = [bench for *_, benches in CROSSINGS for bench in benches
               if bench not in known and bench not in EXTRA_BENCHES]
    if missing:
        raise SystemExit(f"no bench named {', '.join(sorted(set(missing)))} in signoff/flare_bank.toml")


def command(label, corner, overrides, bench):
    line = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(WORK / label / bench)]
    for name, value in overrides.items():
        line += ["--at", f"{name}={value}"]
    return line


def jobs():
    listed = [(label, corner, overrides, bench)
              for label, corner, overrides, _, benches in CROSSINGS for bench in benches]

    def order(job):
        bench = job[3]
        return LONG_FIRST.index(bench) if bench in LONG_FIRST else len(LONG_FIRST)

    return sorted(listed, key=order)


def run_one(job):
    label, corner, overrides, bench = job
    folder = WORK / label / bench
    shutil.rmtree(folder, ignore_errors=True)
    for leftover in (WORK / label / f"{bench}.exit", WORK / label / f"{bench}.log"):
        leftover.unlink(missing_ok=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    line = command(*job)
    print(" ".join(line), flush=True)
    result = subprocess.run(line, capture_output=True, text=True)
    (WORK / label / f"{bench}.log").write_text(result.stdout + result.stderr)
    (WORK / label / f"{bench}.exit").write_text(f"{result.returncode}\n")
    return result.returncode


def figures_of(label, bench):
    """Figures of one run from its logs, or None when the run failed or left no log. signoff's own
    summary line shortens long lists, so the logs are read instead."""
    status = WORK / label / f"{bench}.exit"
    if not status.exists() or status.read_text().strip() != "0":
        return None
    folders = sorted((WORK / label / bench / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        return None
    text = ""
    for name in ("run.log", "post.log"):
        if (folders[0] / name).exists():
            text += (folders[0] / name).read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and NUMBER.match(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    return values or None


def tree_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                             check=True).stdout.splitlines()
    return {"commit": head, "changes": [line[3:] for line in changes]}


def provenance(state):
    commit = state["commit"]
    changes = state["changes"]
    if not changes:
        return f"The figures below were made by commit {commit}, on a clean working tree."
    listed = ", ".join(changes)
    return textwrap.fill(f"The figures below were made on commit {commit}, but the working tree had "
                         f"uncommitted changes ({len(changes)} paths: {listed}), so they are no record "
                         f"of that commit.", width=100)


def page(rows, failures, state):
    if failures:
        summary = f"{failures} of {len(rows)} runs missed their rule or failed, marked in bold above."
    else:
        summary = f"All {len(rows)} runs stay within their rules."
    return f"""# Corner crossings

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings, so each block's shortest bench is run once,
without mismatch, at each of them: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold
at 1.32 V, and sf and fs at 1.32 V at their own temperatures. The read path bench (split) holds
the extracted array and keeps its own wire loads.

Four parts get crossings of their own:

- fb_ctrl runs the setup and hold bench at ss 1.32 V -40 C and at ff 1.08 V 105 C. The rows run it
  at ss 1.08 V and ff 1.32 V, each at both temperatures, while the long-channel input buffers and
  the clock path follow supply and temperature differently.
- The sense amplifier's outputs in writes are printed by the active bench at sf 1.32 V 105 C.
  The PMOS isolation devices are off for the whole of a write, and fast PMOS at high supply and
  105 C are where they pass most of a driven bitline to the latch. The figure is judged against
  the row that limits it to 10% of VDD, with the output in millivolts beside it.
- The wire loads are crossed against the transistors. The block benches and the write slack bench
  scale their estimated wire capacitors by the deck parameter `wire`, which is halved at ss 1.08 V
  -40 C (slow devices, light wires) and doubled at ff 1.32 V 105 C and at sf 1.08 V -40 C (fast
  devices, or the hardest write, with heavy wires). A figure that rests on a wire delay against a
  gate delay (the restore, the write driver's pull-down against the wordline pulse, the replica
  pulse against the cell's flip) is then seen at both ends of that ratio.
- The configuration register runs its pair bench (write and hold margins without mismatch), its
  one-pixel readback and the clock generator alone on its two column wires (blk_pixcfg_clk) at
  the same crossings. The generator's far-end non-overlap rests on its own delay stages against
  the wire's delay, so its wire loads are crossed as well.

Each bench at each crossing is one `signoff sim` on a configuration that includes
signoff/flare_bank.toml and adds the block benches, with `--samples 0`, the corner and the `--at`
overrides named in the table, each run on one thread. `make crossings` repeats the whole set and
rewrites this page, and `benches/crossings.py --dry-run` prints the commands without running them.

{provenance(state)}

A figure is judged against its row in the configuration where one applies, or else against its
block's rule in the plan. Rows stated at 1.08 V are held to the same bound at 1.32 V. The write
driver's pull-down is held to a quarter of the wordline pulse that the write slack bench measured
at the same crossing. Without mismatch the sense amplifier is symmetric, so the offset bench
returns only its bisection step. Its run still shows that the amplifier resolves both ways at the
crossing. A run that exits with an error or leaves no figures is marked as failed.

| block | bench | crossing | figure | rule | result |
|---|---|---|---|---|---|
""" + "\n".join(rows) + f"""

{summary}
"""


def table(results_of):
    rows = []
    failures = 0
    for label, _, _, words, benches in CROSSINGS:
        write = results_of(label, "write_slack") if "write_slack" in benches else None
        for bench in benches:
            found = results_of(label, bench)
            try:
                rule, shown, good = CHECKS[bench](found, write)
                verdict = "within" if good else "**missed**"
            except (KeyError, TypeError):
                rule, shown, verdict = "", "no figures: the run failed (see its log)", "**failed**"
                good = False
            failures += not good
            rows.append(f"| {BLOCK[bench]} | {bench} | {label} ({words}) | {shown} | {rule} | {verdict} |")
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--dry-run", action="store_true",
                      help="write the configuration and print the signoff commands, run nothing")
    mode.add_argument("--no-run", action="store_true",
                      help="rebuild the page from the runs already in build/crossings")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at a time")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    write_config()

    if args.dry_run:
        for job in jobs():
            print(" ".join(command(*job)))
        print(f"# {len(jobs())} runs, {args.jobs} at a time; {provenance(tree_state())}")
        return 0

    if args.no_run:
        if not MADE_BY.exists():
            raise SystemExit(f"{MADE_BY} is missing: the runs were not made by this script")
        state = json.loads(MADE_BY.read_text())
    else:
        state = tree_state()
        MADE_BY.write_text(json.dumps(state, indent=1) + "\n")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(run_one, jobs()))

    rows, failures = table(figures_of)
    DOC.write_text(page(rows, failures, state))
    print(f"wrote {DOC}: {failures} of {len(rows)} runs missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
