#!/usr/bin/env python3
"""The pointer controller through the stock OpenROAD flow, then timed one corner at a time."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
CORNER_SCRIPT = FLOW_DIR / "corner_timing.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "fb_fifo_ctrl"
CORNERS = ("slow", "fast")

# track pitches on the cells' grid, and FastRoute's layer adjustment
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_PITCH = {"x": 0.48, "y": 0.42}
LAYER_ADJUSTMENT = 0.3

# a slack beyond this means that no path was timed
SLACK_CEILING_NS = 1e6

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
DESIGN_FIGURE = re.compile(r"^(core_area_um2|cell_count) (\S+)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = "violation type:"


class FlowError(Exception):
    pass


# report parsing
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def parse_worst_slack(path):
    """Worst setup and hold slack (ns) from report_worst_slack's two lines."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unexpected line: {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found:
            raise FlowError(f"{path}:{number}: second {kind} slack")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_CEILING_NS:
            raise FlowError(f"{path}:{number}: {kind} slack {match.group(2)} times no path")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{path}: no {kind} slack")
    return found


def parse_design_report(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = DESIGN_FIGURE.match(line.strip())
        if not match or match.group(1) in found:
            raise FlowError(f"{path}:{number}: unexpected line: {line!r}")
        name, text = match.groups()
        try:
            value = int(text) if name == "cell_count" else float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: not a number: {text!r}") from None
        if not value > 0:
            raise FlowError(f"{path}:{number}: {name} is {text}")
        found[name] = value
    for name in ("core_area_um2", "cell_count"):
        if name not in found:
            raise FlowError(f"{path}: no {name}")
    return found


def parse_route_log(path):
    """Violations after the detailed router's last iteration, from its log."""
    last = None
    done = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if "Number of violations" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise FlowError(f"{path}:{number}: unexpected line: {line!r}")
            last = int(match.group(1))
            done = False
        elif line == ROUTE_DONE:
            done = True
    if last is None:
        raise FlowError(f"{path}: no violation count")
    if not done:
        raise FlowError(f"{path}: detailed routing did not complete after its last count")
    return last


def count_drc_report(path):
    """Entries of the detailed router's DRC report; the report is empty when it is clean."""
    entries = 0
    bbox = True
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(DRC_ENTRY):
            if not bbox:
                raise FlowError(f"{path}:{number}: entry before it without a bbox")
            entries += 1
            bbox = False
        elif entries and line[0].isspace():
            bbox = bbox or line.strip().startswith("bbox =")
        else:
            raise FlowError(f"{path}:{number}: unexpected line: {line!r}")
    if not bbox:
        raise FlowError(f"{path}: last entry without a bbox")
    return entries


def route_violations(log, report):
    counted = parse_route_log(log)
    listed = count_drc_report(report)
    if counted != listed:
        raise FlowError(f"{log} counts {counted} violations, {report} lists {listed}")
    return counted


def worst(per_corner):
    """The smallest slack and its corner."""
    if not per_corner:
        raise FlowError("no corner timed")
    corner = min(per_corner, key=per_corner.get)
    return corner, per_corner[corner]


# running
def num_cores():
    text = os.environ.get("NUM_CORES") or "2"
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"NUM_CORES={text!r} is not a count of cores")
    return min(int(text), len(os.sched_getaffinity(0)))


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"])


def platform_copies(folder):
    """Run-time copies of the platform's track and FastRoute scripts, changed."""
    platform = flow_home() / "platforms" / PLATFORM
    folder.mkdir(parents=True, exist_ok=True)

    tracks = read_text(platform / "make_tracks.tcl")
    for layer in TRACK_LAYERS:
        line = (f"make_tracks {layer} -x_offset 0.0 -x_pitch {TRACK_PITCH['x']} "
                f"-y_offset 0.0 -y_pitch {TRACK_PITCH['y']}")
        tracks, count = re.subn(rf"^make_tracks {layer} .*$", line, tracks, flags=re.M)
        if count != 1:
            raise FlowError(f"the platform's make_tracks.tcl has {count} lines for {layer}")
    (folder / "make_tracks.tcl").write_text(tracks)

    fastroute = read_text(platform / "fastroute.tcl")
    fastroute, count = re.subn(r"^(set_global_routing_layer_adjustment \S+) [0-9.]+$",
                               rf"\g<1> {LAYER_ADJUSTMENT}", fastroute, flags=re.M)
    if count != 1:
        raise FlowError(f"the platform's fastroute.tcl has {count} layer adjustments")
    (folder / "fastroute.tcl").write_text(fastroute)


def make_command(work_home, run_dir, cores):
    return ["make", "-f", str(flow_home() / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", f"FLOW_RUN_DIR={run_dir}",
            f"NUM_CORES={cores}"]


def make_variable(command, name, cwd):
    result = subprocess.run(command + [f"print-{name}"], cwd=cwd, capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode or len(lines) != 1 or not lines[0][len(prefix):].strip():
        raise FlowError(f"the flow does not give {name}")
    return lines[0][len(prefix):].split()


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} ended with {result.returncode}, see {log}")


def time_corner(corner, libs, results, folder, design_report=None):
    env = dict(os.environ,
               TIMING_LIBS=" ".join(libs),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(SDC),
               TIMING_REPORT=str(folder / f"slack_{corner}.rpt"),
               TIMING_CHECKS=str(folder / f"checks_{corner}.rpt"))
    if design_report:
        env["DESIGN_REPORT"] = str(design_report)
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]}: missing")
    for name in ("TIMING_REPORT", "TIMING_CHECKS"):
        Path(env[name]).unlink(missing_ok=True)

    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)],
               folder / f"timing_{corner}.log", folder, env)

    checks = read_text(env["TIMING_CHECKS"]).strip()
    if checks:
        raise FlowError(f"check_setup at the {corner} corner: {checks}")
    return parse_worst_slack(env["TIMING_REPORT"])


def main():
    start = time.time()
    cores = num_cores()
    folder = work_folder()
    work_home = folder / "orfs"
    run_dir = folder / "platform"
    shutil.rmtree(work_home, ignore_errors=True)
    platform_copies(run_dir)
    work_home.mkdir(parents=True)

    # the stock flow, up to the routed and filled design
    make = make_command(work_home, run_dir, cores)
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    results = work_home / "results" / PLATFORM / DESIGN / "base"
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    print(f"flow: {DESIGN} on {PLATFORM} with {cores} cores in {work_home}", flush=True)
    run_logged(make + [str(logs / "6_report.log")], folder / "make.log", folder)

    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")

    # sign-off timing, one corner a process
    setup, hold = {}, {}
    design_report = folder / "design.rpt"
    design_report.unlink(missing_ok=True)
    for corner in CORNERS:
        libs = make_variable(make, f"{corner.upper()}_LIB_FILES", folder)
        slack = time_corner(corner, libs, results, folder,
                            design_report if corner == CORNERS[0] else None)
        setup[corner], hold[corner] = slack["setup"], slack["hold"]
    design = parse_design_report(design_report)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "setup_slack_ns": worst(setup)[1],
        "hold_slack_ns": worst(hold)[1],
        "route_violations": violations,
        "core_area_um2": design["core_area_um2"],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["cell_count"] = design["cell_count"]
    figures["flow_wall_s"] = round(time.time() - start, 1)
    figures["flow_cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
