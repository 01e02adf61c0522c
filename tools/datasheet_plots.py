#!/usr/bin/env python3
"""Datasheet plots (doc/plots/*.png) from a whole signoff run and the few runs of `make plots`."""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import flare_bank_model as fbm  # noqa: E402

CONFIG = "signoff/flare_bank.toml"
CORNERS = ["tt_1v20_27C", "ss_1v08_m40C", "ff_1v32_105C", "sf_1v08_m40C", "fs_1v08_105C"]
SUPPLIES = ["1v08", "1v20", "1v32"]
SWEEP_VDD = [1.08, 1.2, 1.32]
SWEEP_TEMP = [-40, 27, 105]
WAVE_CORNER = "ss_1v08_m40C"
WAVE_NODES = ["v(wl0)", "v(rwl)", "v(rbl)", "v(bl15)", "v(blb15)", "v(sae)", "v(sqb15)"]
BIT_FAIL_LIMIT_LOG10 = -5.408
YIELD_GOAL_PCT = 99.9
ACCESS_LIMIT_NS = 5.0
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


def figures(path):
    """'name = number' lines of a log; a missing log or a log without figures fails."""
    if not path.exists():
        raise PlotError(f"{path}: no such log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not values:
        raise PlotError(f"{path}: no figures")
    return values


def need(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no {name}")
    return values[name]


def curve(path):
    """Two-column sweep file of tools/margin.py's input (V_in, V_out)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or len(data) < 10:
        raise PlotError(f"{path}: not a sweep")
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------- runs

def tree_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True, cwd=ROOT).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                             check=True, cwd=ROOT).stdout.splitlines()
    return {"commit": head, "changes": [line[3:] for line in changes]}


def signoff(*args):
    line = ["signoff", "sim", CONFIG, *args]
    print(" ".join(line), flush=True)
    subprocess.run(line, check=True, cwd=ROOT)


def run(out, jobs):
    """The sweeps that CI does not make: access over supply and temperature at tt, and one read at
    the slow corner with its waveforms written out."""
    out.mkdir(parents=True, exist_ok=True)
    state = tree_state()
    signoff("access", "--corner", "tt_1v20_27C", "--at", "vdd=" + ",".join(f"{v:g}" for v in SWEEP_VDD),
            "--at", "temp=" + ",".join(f"{t:g}" for t in SWEEP_TEMP), "-j", str(jobs),
            "--out", str(out / "access"))
    signoff("split", "--corner", WAVE_CORNER, "--samples", "0", "-j", "1", "--out", str(out / "split"))
    wave_run(out)
    (out / "made_by.json").write_text(json.dumps(state, indent=1) + "\n")


def wave_run(out):
    """The split run again by hand, with its waveforms written out."""
    folders = sorted((out / "split" / "spec" / "split").glob(f"{WAVE_CORNER}*/"))
    if len(folders) != 1:
        raise PlotError(f"{len(folders)} split runs at {WAVE_CORNER}")
    wave = out / "wave"
    if wave.exists():
        shutil.rmtree(wave)
    shutil.copytree(folders[0], wave)
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", wave)
    deck = (wave / "run.sp").read_text().split("\n")
    tran = [i for i, line in enumerate(deck) if line.startswith("tran ")]
    if len(tran) != 1:
        raise PlotError("the split deck has no single tran line")
    deck.insert(tran[0] + 1, "wrdata wave.txt " + " ".join(WAVE_NODES))
    (wave / "run.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=wave, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (wave / "wave.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (wave / "wave.txt").exists():
        raise PlotError(f"{wave}: the waveform run failed")


# ---------------------------------------------------------------- plots

def model_folder(ci, corner):
    folder = ci / "spec" / "model" / corner
    if not folder.exists():
        raise PlotError(f"{folder}: no model run")
    return folder


def butterfly(ci, plt, path):
    folder = model_folder(ci, "fs_1v08_105C") / "vdd_1v08"
    figure, axes = plt.subplots(figsize=(4.2, 4.2))
    seeds = sorted(int(p.stem.split("_")[-1]) for p in folder.glob("qb_of_q_*.txt"))
    if not seeds:
        raise PlotError(f"{folder}: no butterfly curves")
    for seed in seeds:
        q, qb = curve(folder / f"qb_of_q_{seed}.txt")
        qb2, q2 = curve(folder / f"q_of_qb_{seed}.txt")
        axes.plot(q, qb, color="tab:blue", lw=0.5, alpha=0.35)
        axes.plot(q2, qb2, color="tab:red", lw=0.5, alpha=0.35)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, fs, 1.08 V, 105 C, {len(seeds)} samples", fontsize=9)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def min_cdf(first, second, grid):
    """The model's P(min of two jointly Gaussian margins < t) on a grid (V)."""
    mean1, sigma1, _ = fbm.fit(first)
    mean2, sigma2, _ = fbm.fit(second)
    rho = min(max(float(np.corrcoef(first, second)[0, 1]), -0.999), 0.999)
    return np.array([np.exp(fbm.log_union(mean1, sigma1, mean2, sigma2, rho, t)) for t in grid])


def distributions(ci, plt, path):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4))
    cases = [("fs_1v08_105C", "snm_samples.txt", fbm.SNM_COLUMNS, fbm.SNM_FLOOR,
              "read SNM, smaller lobe", "fs, 1.08 V, 105 C"),
             ("sf_1v08_m40C", "wm_samples.txt", fbm.WM_COLUMNS, fbm.WRITE_FLOOR,
              "write margin, smaller direction", "sf, 1.08 V, -40 C")]
    for axes, (corner, name, columns, floor, label, where) in zip(panels, cases):
        table = fbm.read_table(model_folder(ci, corner) / "vdd_1v08" / name, columns)
        first, second = table[:, 1] / 1000, table[:, 2] / 1000
        smaller = np.minimum(first, second)
        axes.hist(smaller * 1000, bins=12, density=True, color="0.75", label=f"{len(smaller)} samples")
        grid = np.linspace(floor * 0.8, smaller.max() * 1.15, 300)
        density = np.gradient(min_cdf(first, second, grid), grid) / 1000
        axes.plot(grid * 1000, density, color="tab:blue", label="model's fit")
        axes.axvline(floor * 1000, color="tab:red", ls="--", label=f"floor {floor * 1000:g} mV")
        axes.set_xlabel(f"{label} (mV)")
        axes.set_ylabel("density (1/mV)")
        axes.set_title(where, fontsize=9)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def waveforms(extra, plt, path):
    data = np.loadtxt(extra / "wave" / "wave.txt", ndmin=2)
    if data.shape[1] != 2 * len(WAVE_NODES):
        raise PlotError("wave.txt does not hold the nodes asked for")
    time = data[:, 0] * 1e9
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for k, node in enumerate(WAVE_NODES):
        axes.plot(time, data[:, 2 * k + 1], lw=1, label=node[2:-1].upper())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read of word 0 at ss, 1.08 V, -40 C (split bench, extracted array)", fontsize=9)
    axes.legend(fontsize=7, ncol=4, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def access_sweep(extra):
    """t_access_ns of each (vdd, temp) of the tt sweep."""
    points = {}
    runs = extra / "access" / "spec" / "access"
    for vdd in SWEEP_VDD:
        for temp in SWEEP_TEMP:
            name = f"tt_1v20_27C_temp_{temp}*_vdd_{vdd:g}"
            matches = sorted(runs.glob(name))
            if len(matches) != 1:
                raise PlotError(f"{runs / name}: {len(matches)} runs")
            log = matches[0] / "run.log"
            points[(vdd, temp)] = need(figures(log), "t_access_ns", log)
    return points


def access(extra, plt, path):
    points = access_sweep(extra)
    figure, axes = plt.subplots(figsize=(4.6, 3.4))
    for temp in SWEEP_TEMP:
        axes.plot(SWEEP_VDD, [points[(vdd, temp)] for vdd in SWEEP_VDD], marker="o", label=f"{temp} C")
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", ls="--", label="limit")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK to slowest Q (ns)")
    axes.set_ylim(0, ACCESS_LIMIT_NS * 1.1)
    axes.set_title("Read access, typical process", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return points


def model_supply(ci):
    """Per corner: log10 bit failure (fit and the band's pessimistic end) at each supply."""
    table = {}
    for corner in CORNERS:
        log = model_folder(ci, corner) / "command.log"
        values = figures(log)
        table[corner] = [(need(values, f"bit_fail_{tag}_log10", log),
                          need(values, f"bit_fail_{tag}_high_log10", log)) for tag in SUPPLIES]
    return table


def yield_plot(ci, plt, path):
    table = model_supply(ci)
    vdd = [1.08, 1.20, 1.32]
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, rows in table.items():
        fit = np.array([r[0] for r in rows])
        high = np.array([r[1] for r in rows])
        line = panels[0].plot(vdd, fit, marker="o", label=corner)[0]
        panels[0].plot(vdd, high, ls=":", color=line.get_color())
        # 1 - yield of 256 bits, as log10, from the bit failure p: log10(1 - (1 - p)^256)
        fails = [np.log10(-np.expm1(256 * np.log1p(-10.0 ** p))) if p > -300 else -300 for p in high]
        panels[1].plot(vdd, fails, marker="o", color=line.get_color(), label=corner)
    panels[0].axhline(BIT_FAIL_LIMIT_LOG10, color="tab:red", ls="--", label="limit (3.9 ppm)")
    panels[0].set_ylabel("log10 bit failure (dotted: band's upper end)")
    panels[1].axhline(np.log10(1 - YIELD_GOAL_PCT / 100), color="tab:red", ls="--", label="99.9% yield")
    panels[1].set_ylabel("log10 (1 - macro yield), band's upper end")
    for axes in panels:
        axes.set_xlabel("VDD (V)")
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return table


def draw(ci, extra, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    butterfly(ci, plt, out / "butterfly_fs_105C.png")
    distributions(ci, plt, out / "margin_distributions.png")
    waveforms(extra, plt, out / "read_waveforms_ss.png")
    points = access(extra, plt, out / "access_sweep.png")
    table = yield_plot(ci, plt, out / "bit_failure_yield.png")
    for (vdd, temp), value in sorted(points.items()):
        print(f"access_tt_{vdd:g}V_{temp}C_ns = {value:.4g}")
    for corner, rows in table.items():
        for tag, (fit, high) in zip(SUPPLIES, rows):
            print(f"bit_fail_{corner}_{tag}_log10 = {fit:.4g} (band {high:.4g})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    runs = sub.add_parser("run", help="the extra runs")
    runs.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "plots")
    runs.add_argument("-j", type=int, default=3)
    drawing = sub.add_parser("draw", help="the plots")
    drawing.add_argument("--ci", type=pathlib.Path, default=ROOT / "build" / "signoff" / "flare_bank",
                         help="output folder of a whole signoff run of signoff/flare_bank.toml")
    drawing.add_argument("--extra", type=pathlib.Path, default=ROOT / "build" / "plots")
    drawing.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            run(args.out, args.j)
        else:
            draw(args.ci, args.extra, args.out)
    except (PlotError, fbm.BlockRunError, subprocess.CalledProcessError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
