#!/usr/bin/env python3
"""Command bench of the model: block runs at signoff's corner, then the split, its agreement
with the split bench, and bit-failure probability and macro yield against supply."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(MODEL))

import flare_bank_model as fbm  # noqa: E402
import margin  # noqa: E402

SUPPLIES = (1.08, 1.20, 1.32)
# 1.08 V draws the counts of the locked rows; the other supplies draw fewer, with a wider band
SAMPLES = {1.08: {"snm": 50, "wm": 50, "offset": 30},
           1.20: {"snm": 20, "wm": 20, "offset": 10},
           1.32: {"snm": 20, "wm": 20, "offset": 10}}

# the extracted array is cut to these lines; the read column is 15, as in the split bench
MOVING = ["WL0", "RWL", "BL15", "BLB15", "RBL"]

# column run timing, ns: the first run pulses the wordlines and then, once they are down, pulls
# the bitline and RBL down in turn; the second run has only the ramps
WL_START = 0.2
WL_WIDTH = 0.8
SETTLE = 1.0
RAMP_START = 0.6
GAP = 0.15

# First column run only: its ramps take as long as a cell needs to discharge this much.
# The run measures the real charge curve, and the second run follows the predicted discharge.
FIRST_GUESS_CAP = 20e-15

# the model's time window from the start of the wordline pulse, ns
WINDOW = 3.0

# in the column run, ISO rises this long after BL15 is back at its start, and the ramp with the
# sense amplifier cut off starts as long again after that, ns
ISO_DELAY = 0.5

# the chain run stops this long after RBL is down to a tenth of VDD
CHAIN_TIME = 0.8e-9

PWL_STEP_V = 0.02
PWL_STEP_T = 25e-12


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

class Corner:
    """What signoff hands over: header, netlist, folder and conditions."""

    def __init__(self, env):
        try:
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(env["SIGNOFF_DIR"]).resolve()
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.name = env["SIGNOFF_CORNER"]
        except KeyError as error:
            raise RunError(f"{error.args[0]} is not set; the model runs under signoff") from error
        except OSError as error:
            raise RunError(f"{error.filename}: {error.strerror}") from error
        if not re.search(r"^\.param\s+vdd\s*=", self.header, re.M | re.I):
            raise RunError("the header sets no vdd")

    def header_at(self, vdd, seed=None):
        """Header at a supply; with a seed, every device library swapped to its mismatch section."""
        text = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", self.header,
                      flags=re.M | re.I)
        if seed is not None:
            # the same sections as signoff's own samples, so that a seed draws the same devices
            text = re.sub(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$",
                          r"\1\2_mismatch", text, flags=re.M | re.I)
            if not re.search(r"^\.lib\s+\S+cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$", text,
                             re.M | re.I):
                raise RunError("the header has no MOS library to swap for its mismatch section")
            text, seeds = re.subn(r"^\.option\s+seed\s*=.*$", f".option seed={seed}", text,
                                  flags=re.M | re.I)
            if not seeds:
                text += f"\n.option seed={seed}\n"
        return text.rstrip() + "\n"


def split_deck(text, source="deck"):
    """Title, netlist lines without the deck's own includes, and the control lines."""
    lines = text.splitlines()
    body, control, inside = [], [], False
    for line in lines[1:]:
        lower = line.strip().lower()
        if lower == ".control":
            inside = True
        elif lower == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif lower.startswith(".include") and "../spice/" in line:
            # the project's own cells come from signoff's netlist
            continue
        elif lower == ".end":
            continue
        else:
            body.append(line)
    if not control:
        raise RunError(f"{source}: no control section")
    return lines[0], body, control


def deck_parts(path):
    return split_deck(Path(path).read_text(), str(path))


def compose(title, header, netlist, body, control, vdd, extra_includes=()):
    lines = [title, header.rstrip(), f".include {netlist}"]
    lines += [f".include {path}" for path in extra_includes]
    lines += body
    # the deck's own .param vdd comes after the header, so the supply is set again last
    lines.append(f".param vdd={vdd:g}")
    if control is not None:
        lines += [".control", *control, ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def fill(template, **values):
    text = (MODEL / "decks" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return split_deck(text, template)


def subckt_blocks(path):
    """Every .subckt block of a netlist, by name (continuation lines joined)."""
    blocks, current, name = {}, None, None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name, current = fields[1], [line]
        elif current is not None:
            current.append(line)
            if fields and fields[0].lower() == ".ends":
                blocks[name] = current
                current = None
    return blocks


def instance_cell(line):
    fields = [field for field in line.split() if "=" not in field]
    return fields[-1] if line[:1] in "Xx" and len(fields) > 1 else None


def netlist_for(body, blocks):
    """The blocks that the deck's instances reach, so each sample parses only what it uses."""
    needed, queue = [], [instance_cell(line) for line in body]
    while queue:
        name = queue.pop()
        if name is None or name in needed or name not in blocks:
            continue
        needed.append(name)
        queue += [instance_cell(line) for line in blocks[name][1:]]
    return "\n".join(line for name in needed for line in blocks[name]) + "\n"


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        raise RunError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return log


# ---------------------------------------------------------------- the extracted array, cut

def read_subckt(path, name):
    lines = Path(path).read_text().splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            break
    else:
        raise RunError(f"{path}: no subcircuit {name}")
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        if line.startswith("+"):
            raise RunError(f"{path}: continuation lines in {name} are not read here")
        body.append(line)
    raise RunError(f"{path}: {name} has no .ends")


def cut_array(ports, body, moving):
    """The devices and capacitors of the array that touch the moving lines or the storage
    nodes behind them, with every other port held: wordlines at VSS, bitlines at BLH."""
    supplies = {"VDD", "VSS"}
    port_set = set(ports)
    missing = set(moving) - port_set
    if missing:
        raise RunError(f"fb_array has no port {', '.join(sorted(missing))}")
    devices = [line.split() for line in body if line[:1] in "Xx"]
    capacitors = [line.split() for line in body if line[:1] in "Cc"]

    chosen, seen, frontier = set(), set(moving), set(moving)
    while frontier:
        found = set()
        for k, fields in enumerate(devices):
            if k not in chosen and set(fields[1:4]) & frontier:
                chosen.add(k)
                found |= {net for net in fields[1:4]
                          if net not in seen and net not in supplies and net not in port_set}
        seen |= found
        frontier = found

    def held(net):
        if net in moving or net in supplies or net not in port_set:
            return net
        return "VSS" if net.upper().startswith("WL") else "BLH"

    kept = set(moving) | supplies | {net for k in chosen for net in devices[k][1:5]}
    lines = [" ".join([devices[k][0]] + [held(net) for net in devices[k][1:5]] + devices[k][5:])
             for k in sorted(chosen)]
    free = set(moving) | {net for net in kept if net not in port_set and net not in supplies}
    merged = {}
    for fields in capacitors:
        if not set(fields[1:3]) & free:
            continue
        # a wire to a node outside the cut sees a node that sits still: a held port, or else VSS
        ends = tuple(sorted(held(net) if net in kept or net in port_set else "VSS"
                            for net in fields[1:3]))
        if ends[0] != ends[1]:
            merged[ends] = merged.get(ends, 0.0) + spice_number(fields[3])
    lines += [f"Ccut{k} {a} {b} {value:.6g}" for k, ((a, b), value) in enumerate(sorted(merged.items()))]
    return lines, kept


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkga]?)[a-zA-Z]*", text.strip(), re.I)
    if not match:
        raise RunError(f"not a SPICE number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "a": 1e-18}[match.group(2).lower()]
    return float(match.group(1)) * scale


def split_presets(kept):
    """The split bench's .ic presets of the cells inside the cut, renamed to the cut."""
    lines = []
    for line in (ROOT / "benches" / "split.sp").read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        items = [(node, value) for node, value in re.findall(r"v\(xcore\.xarr\.(\w+)\)=(\S+)", line)
                 if node in kept]
        if items:
            lines.append(".ic " + " ".join(f"v(xcut.{node})={value}" for node, value in items))
    if not lines:
        raise RunError("benches/split.sp: no presets of the cut's cells")
    return lines


# ---------------------------------------------------------------- block runs

def pwl(time, volts, start_level=None):
    """PWL points of a waveform, thinned to steps of PWL_STEP_V or PWL_STEP_T."""
    keep = [0]
    for k in range(1, len(time)):
        if (abs(volts[k] - volts[keep[-1]]) >= PWL_STEP_V
                or time[k] - time[keep[-1]] >= PWL_STEP_T):
            keep.append(k)
    if keep[-1] != len(time) - 1:
        keep.append(len(time) - 1)
    points = [] if start_level is None else [f"0 {start_level:.6g}"]
    points += [f"{time[k]:.6e} {volts[k]:.6g}" for k in keep]
    return " ".join(points)


class Supply:
    """Block runs and read path at one supply."""

    def __init__(self, corner, vdd):
        self.corner = corner
        self.vdd = vdd
        self.tag = f"{vdd:.2f}".replace(".", "v")
        self.folder = corner.folder / f"vdd_{self.tag}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = corner.header_at(vdd)
        self.replica_include = ROOT / "spice" / "fb_replica.spice"

    def run(self, name, title, body, control, extra_includes=()):
        deck = compose(title, self.header, self.corner.netlist, body, control, self.vdd,
                       extra_includes)
        return run_ngspice(deck, name, self.folder)

    # -- swept currents
    def sweeps(self):
        title, body, control = fill("cells.sp", LINE_STEPS=60, GATE_STEPS=24)
        self.run("cells", title, body, control, [self.replica_include])
        return fbm.load_sweeps(self.folder / "cell.txt", self.folder / "replica.txt",
                               self.folder / "leak.txt")

    # -- the cut array: wordline rise, charge curves and droop
    def column(self, name, bitline_fall, replica_fall, wordlines=None, kick=0.0):
        """bitline_fall and replica_fall are (time from the ramp start, volts). Without the
        wordline waveforms of an earlier run, the run first pulses WL0 and RWL through the
        decoder; with them, the wordlines are held low and only the ramps run. BL15 and RBL
        start kick above VDD, where the released precharge leaves the floating BLB15 (RBL has
        the same precharge block), so that the sense amplifier sees no split before the ramp.
        After the RBL ramp BL15 returns to its start, ISO rises, and BL15 follows its ramp once
        more, for the bitline's charge curve with the sense amplifier cut off."""
        ports, body = read_subckt(self.corner.netlist, "fb_array")
        lines, kept = cut_array(ports, body, MOVING)
        cut = self.folder / "fb_array_cut.spice"
        cut.write_text(f"* fb_array cut to {' '.join(MOVING)}\n"
                       f".subckt fb_array_cut {' '.join(MOVING)} BLH VDD VSS\n"
                       + "\n".join(lines) + "\n.ends fb_array_cut\n")

        if wordlines is None:
            drive = ["* one wordline pulse through the decoder, address 0",
                     f"VWS WLS 0 PULSE(0 {{vdd}} {WL_START}n 50p 50p {WL_WIDTH}n 80n)",
                     "XWB WLEN WLS VDD 0 sg13g2_buf_2",
                     "Xdec 0 0 0 0 WLEN " + " ".join(f"WL{row}" for row in range(16))
                     + " RWL VDD 0 fb_rowdec"]
            bl_start = (WL_START + WL_WIDTH + SETTLE) * 1e-9
        else:
            drive = ["* wordlines held low; their rise comes from the first run",
                     "VWL0 WL0 0 0", "VRWL RWL 0 0"]
            bl_start = RAMP_START * 1e-9
        bl_time, bl_volts = bitline_fall
        rbl_start = bl_start + bl_time[-1] + GAP * 1e-9
        rbl_time, rbl_volts = replica_fall
        back = rbl_start + rbl_time[-1] + GAP * 1e-9
        iso_start = back + ISO_DELAY * 1e-9
        isolated_start = back + 2 * ISO_DELAY * 1e-9
        stop = isolated_start + bl_time[-1] + GAP * 1e-9
        vdd = self.vdd
        bl_points = np.concatenate([[bl_start - 1e-12], bl_start + bl_time,
                                    [back, back + 50e-12, isolated_start - 1e-12],
                                    isolated_start + bl_time])
        bl_levels = np.concatenate([[vdd], bl_volts, [bl_volts[-1], vdd, vdd], bl_volts]) + kick
        title, body, control = fill(
            "column.sp", CUT=cut, WORDLINES="\n".join(drive),
            BL_PWL=pwl(bl_points, bl_levels, vdd + kick),
            ISO_PWL=f"0 0 {iso_start:.4e} 0 {iso_start + 50e-12:.4e} {vdd:g}",
            RBL_PWL=pwl(np.concatenate([[rbl_start - 1e-12], rbl_start + rbl_time]),
                        np.concatenate([[vdd + kick], rbl_volts + kick]), vdd + kick),
            IC="\n".join(split_presets(kept)), STOP=f"{stop:.4e}")
        self.run(name, title, body, control)
        result = self.folder / f"{name}.txt"
        (self.folder / "column.txt").replace(result)
        wordlines, bitline, droop, replica_line, isolated = fbm.load_column(
            result, vdd, bl_start, rbl_start, wordlines, isolated_start)
        table = fbm.read_table(result, fbm.COLUMN_COLUMNS)
        before = table[table[:, 0] < bl_start][-1]
        if before[1] > 0.01 * vdd or before[2] > 0.01 * vdd:
            raise RunError(f"{name}: the wordlines are still up when the bitline ramp starts")
        return wordlines, bitline, droop, replica_line, isolated, before[5] - vdd

    def chain(self, rbl, replica_wordline):
        """Trip and SAE times; the run stops CHAIN_TIME after RBL is down to a tenth of VDD,
        and once more twice as late if SAE has not risen by then."""
        low = rbl.crossing(0.1 * self.vdd, rising=False)
        for stop in (low + CHAIN_TIME, low + 3 * CHAIN_TIME):
            title, body, control = fill(
                "chain.sp", RBL_PWL=pwl(rbl.time, rbl.volts, self.vdd),
                RWL_PWL=pwl(replica_wordline.time, replica_wordline.volts, 0.0),
                STOP=f"{stop:.4e}")
            log = self.run("chain", title, body, control)
            try:
                figures = fbm.read_figures(log, ["t_det", "t_sae", "t_iso"])
            except fbm.BlockRunError:
                continue
            return figures["t_det"], figures["t_sae"], figures["t_iso"]
        raise RunError(f"{self.tag}: SAE never rose in the chain run, see {log}")

    # -- the read path
    def read_path(self):
        cell, replica, leakage = self.sweeps()
        vdd = self.vdd
        bl_time = FIRST_GUESS_CAP * vdd / cell(vdd, vdd)
        rbl_time = FIRST_GUESS_CAP * vdd / (fbm.REPLICA_CELLS * replica(vdd, vdd))
        bitline_fall = (np.array([0.0, bl_time]), np.array([vdd, 0.0]))
        replica_fall = (np.array([0.0, rbl_time]), np.array([vdd, 0.0]))

        wordlines, kick = None, 0.0
        for run in ("column_first", "column"):
            wordlines, bitline, droop, replica_line, isolated, kick = self.column(
                run, bitline_fall, replica_fall, wordlines, kick)
            wordline, replica_wordline = wordlines
            path = fbm.ReadPath(cell, replica, leakage, bitline, replica_line, droop,
                                wordline, replica_wordline)
            start, stop = WL_START * 1e-9, (WL_START + WINDOW) * 1e-9
            bitline_fall = falling_part(path.low_bitline(start, stop, 0.01 * vdd), vdd)
            replica_fall = falling_part(path.rbl(start, stop, 0.01 * vdd), vdd)

        self.path = path
        rbl = path.rbl(start, stop)
        self.t_wl = wordline.crossing(vdd / 2)
        self.t_rwl = replica_wordline.crossing(vdd / 2)
        self.t_det, self.t_sae, self.t_iso = self.chain(rbl, replica_wordline)
        if not self.t_wl < self.t_det < self.t_iso < self.t_sae < stop:
            raise RunError(f"{self.tag}: wordline, trip, ISO and SAE out of order or past the window")
        path.isolation = self.t_iso
        path.isolated = isolated
        self.isolated = isolated
        self.split, self.low = path.split(start, self.t_sae + 50e-12)
        self.cell = cell
        self.replica = replica
        self.leakage = leakage
        self.bitline = bitline
        self.replica_line = replica_line
        self.droop = droop
        return self

    def split_of_shift(self, shift):
        """Split at SAE of a cell whose read current is that of a wordline lowered by shift."""
        path = fbm.ReadPath(self.cell, self.replica, self.leakage, self.bitline,
                            self.replica_line, self.droop, self.path.wordline,
                            self.path.replica_wordline, gate_shift=shift,
                            isolation=self.t_iso, isolated=self.isolated)
        split, _ = path.split(WL_START * 1e-9, self.t_sae + 1e-12)
        return split(self.t_sae)


def falling_part(wave, vdd):
    """A predicted discharge from its first millivolt down to 2% of VDD, then to 0 V in 50 ps,
    as volts below the line's start."""
    volts = wave.volts - wave.volts[0] + vdd
    first = int(np.argmax(volts < vdd - 1e-3))
    last = int(np.argmax(volts < 0.02 * vdd)) if np.any(volts < 0.02 * vdd) else len(volts) - 1
    if last <= first + 2:
        raise RunError("the predicted discharge is too short to shape a ramp")
    time = wave.time[first:last + 1] - wave.time[first]
    time = np.concatenate([[0.0], time + 1e-12, [time[-1] + 50e-12]])
    return time, np.concatenate([[vdd], volts[first:last + 1], [0.0]])


# ---------------------------------------------------------------- the split bench

def trip_split_lines():
    """Split at the detector's trip (DET through VDD/2), the smaller of the two read columns."""
    return ["* model: split at the detector's trip, both read columns",
            "meas tran model_bl15_det find v(xcore.bl15) when v(det)=vhalf rise=1",
            "meas tran model_blb15_det find v(xcore.blb15) when v(det)=vhalf rise=1",
            "meas tran model_bl14_det find v(xcore.bl14) when v(det)=vhalf rise=1",
            "meas tran model_blb14_det find v(xcore.blb14) when v(det)=vhalf rise=1",
            "let model_trip_split_mv = 1000 * min(model_blb15_det - model_bl15_det,"
            " model_bl14_det - model_blb14_det)"]


def split_bench(corner):
    """The nominal split bench at the corner, with the split also taken at the detector's trip."""
    title, body, control = deck_parts(ROOT / "benches" / "split.sp")
    # fb_core is the level above the listed leaves, so it is no cell of signoff's netlist and
    # comes from its own file
    listed = subckt_blocks(corner.netlist)
    above = subckt_blocks(ROOT / "spice" / "fb_core.spice")
    body = [line for name, block in above.items() if name not in listed for line in block] + body
    control = [line for line in control if line.strip().lower() != "quit"]
    # These lines go in right after the bench sets vhalf, ahead of the bench's own measures.
    anchor = [k for k, line in enumerate(control) if line.strip().lower().startswith("let vhalf")]
    if not anchor:
        raise RunError("benches/split.sp: no 'let vhalf' to measure against")
    control[anchor[0] + 1:anchor[0] + 1] = trip_split_lines()
    control += ["let model_interval_ps = 1e12 * (t_sae - t_wl)",
                "let model_trip_ps = 1e12 * (t_det - t_wl)",
                "print model_trip_split_mv",
                "print model_interval_ps",
                "print model_trip_ps",
                "quit"]
    deck = compose(title, corner.header_at(corner.vdd), corner.netlist, body, control, corner.vdd)
    log = run_ngspice(deck, "split", corner.folder)
    return fbm.read_figures(log, ["bl_split_mv", "model_trip_split_mv", "model_interval_ps",
                                  "model_trip_ps", "sa_resolved"])


# ---------------------------------------------------------------- mismatch samples

def sample_loop(corner, vdd, deck_path, seeds, name, control_edit=None):
    """Mismatch samples of one deck, one for each seed, in one ngspice process. Each sample is
    its own netlist, read with source, so its draws are those of signoff's own seed."""
    title, body, control = deck_parts(deck_path)
    control = [line for line in control if line.strip().lower() not in ("quit", "set num_threads=1")]
    folder = corner.folder / f"vdd_{vdd:.2f}".replace(".", "v")
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / f"{name}_cells.spice"
    cells.write_text(netlist_for(body, subckt_blocks(corner.netlist)))
    driver = [f"{title} (model: {len(seeds)} mismatch samples)", ".control", "set num_threads=1"]
    for seed in seeds:
        netlist = compose(title, corner.header_at(vdd, seed), cells, body, None, vdd)
        (folder / f"{name}_{seed}.cir").write_text(netlist)
        lines = control if control_edit is None else control_edit(control, seed)
        driver += [f"echo \"model_sample = {seed}\"", f"source {name}_{seed}.cir", *lines,
                   "destroy all", "remcirc"]
    driver += [f"echo \"model_samples_done = {len(seeds)}\"", "quit", ".endc", ".end"]
    log = run_ngspice("\n".join(driver) + "\n", name, folder)
    for seed in seeds:
        (folder / f"{name}_{seed}.cir").unlink()
    return folder, log


def per_sample(log, names, seeds):
    """Figures of each sample from a loop log, in seed order."""
    text = Path(log).read_text()
    chunks = re.split(r"^model_sample = (\d+)\s*$", text, flags=re.M)
    if "model_samples_done" not in text:
        raise RunError(f"{log}: the sample loop did not finish")
    values = {name: [] for name in names}
    found_seeds = [int(seed) for seed in chunks[1::2]]
    if found_seeds != list(seeds):
        raise RunError(f"{log}: samples {found_seeds[:3]}... instead of seeds {seeds[0]} to "
                       f"{seeds[-1]}")
    for chunk in chunks[2::2]:
        for name in names:
            found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", chunk, flags=re.M | re.I)
            if not found:
                raise RunError(f"{log}: a sample printed no {name}")
            values[name].append(float(found[-1]))
    return {name: np.array(value) for name, value in values.items()}


def read_current_lines():
    """Read current of each side of the SNM bench's cell: the other storage node forced to VDD
    through its loop-break resistor, the bitline held at VDD."""
    return ["save i(vbl) i(vblb)",
            "alter rq = 1e12", "alter rqb = 1e-3", "alter vqb = $&vsupply", "op",
            "let model_read0_ua = -1e6 * i(vbl)", "print model_read0_ua",
            "alter rqb = 1e12", "alter rq = 1e-3", "alter vq = $&vsupply", "op",
            "let model_read1_ua = -1e6 * i(vblb)", "print model_read1_ua"]


def offset_search_lines(stop):
    text = (MODEL / "decks" / "offset_search.control").read_text()
    return text.replace("@STOP@", stop).splitlines()


def snm_samples(corner, vdd, seeds, keep_curves=True):
    def edit(control, seed):
        lines = [line.replace("qb_of_q.txt", f"qb_of_q_{seed}.txt")
                 .replace("q_of_qb.txt", f"q_of_qb_{seed}.txt") for line in control]
        return lines + read_current_lines()

    folder, log = sample_loop(corner, vdd, ROOT / "benches" / "snm.sp", seeds, "snm", edit)
    currents = per_sample(log, ["model_read0_ua", "model_read1_ua"], seeds)
    lobes = []
    for seed in seeds:
        curves = [folder / f"qb_of_q_{seed}.txt", folder / f"q_of_qb_{seed}.txt"]
        try:
            lobes.append(margin.lobe_margins(*(margin.read_curve(path) for path in curves)))
        except margin.CurveError as error:
            raise RunError(f"snm sample {seed}: {error}") from error
        if not keep_curves:
            for path in curves:
                path.unlink()
    lobes = np.array(lobes)
    return lobes[:, 0], lobes[:, 1], currents["model_read0_ua"], currents["model_read1_ua"]


def wm_samples(corner, vdd, seeds):
    _, log = sample_loop(corner, vdd, ROOT / "benches" / "wm.sp", seeds, "wm")
    values = per_sample(log, ["write_margin_bl_mv", "write_margin_blb_mv"], seeds)
    return values["write_margin_bl_mv"] / 1000, values["write_margin_blb_mv"] / 1000


def offset_samples(corner, vdd, seeds):
    def search(control, seed):
        runs = {line.split()[2] for line in control if line.strip().lower().startswith("tran ")}
        if len(runs) != 1:
            raise RunError("benches/offset.sp: expected one transient, repeated")
        return offset_search_lines(runs.pop())

    _, log = sample_loop(corner, vdd, ROOT / "benches" / "offset.sp", seeds, "offset", search)
    return per_sample(log, ["sa_offset_mv"], seeds)["sa_offset_mv"] / 1000


# ---------------------------------------------------------------- yield

def supply_yield(corner, supply, figures):
    counts = SAMPLES[supply.vdd]
    tag = supply.tag
    lobe0, lobe1, read0, read1 = snm_samples(corner, supply.vdd, range(1, counts["snm"] + 1))
    write_bl, write_blb = wm_samples(corner, supply.vdd, range(1, counts["wm"] + 1))
    offsets = offset_samples(corner, supply.vdd, range(1, counts["offset"] + 1))

    folder = supply.folder
    fbm.write_table(folder / "snm_samples.txt", fbm.SNM_COLUMNS,
                    [np.arange(1, len(lobe0) + 1), 1000 * lobe0, 1000 * lobe1, read0, read1])
    fbm.write_table(folder / "wm_samples.txt", fbm.WM_COLUMNS,
                    [np.arange(1, len(write_bl) + 1), 1000 * write_bl, 1000 * write_blb])
    fbm.write_table(folder / "offset_samples.txt", fbm.OFFSET_COLUMNS,
                    [np.arange(1, len(offsets) + 1), 1000 * offsets])
    snm = fbm.read_table(folder / "snm_samples.txt", fbm.SNM_COLUMNS)
    writes = fbm.read_table(folder / "wm_samples.txt", fbm.WM_COLUMNS)

    # a weak cell as a wordline shift: the read-current spread over the cell table's slope
    reads = np.concatenate([read0, read1]) * 1e-6
    slope = (supply.cell(supply.vdd, supply.vdd)
             - supply.cell(supply.vdd - 0.02, supply.vdd)) / 0.02
    shift_sigma = float(np.std(reads, ddof=1)) / slope
    shifts = np.linspace(0.0, supply.vdd, 13)
    splits = np.array([supply.split_of_shift(shift) for shift in shifts])

    def split_of_shift(shift):
        return float(np.interp(shift, shifts, splits))

    logs = {}
    for label, corner_band in (("", None), ("_high", True), ("_low", False)):
        snm_log, write_log = fbm.margin_failures(snm, writes, corner_band)
        sense_log = fbm.log_sense_failure(split_of_shift, shift_sigma, offsets, corner_band)
        logs[label] = (snm_log, write_log, sense_log,
                       fbm.log_sum(snm_log, write_log, sense_log))

    snm_log, write_log, sense_log, bit = logs[""]
    figures[f"bit_fail_{tag}_log10"] = fbm.log10(bit)
    figures[f"bit_fail_{tag}_high_log10"] = fbm.log10(logs["_high"][3])
    figures[f"bit_fail_{tag}_low_log10"] = fbm.log10(logs["_low"][3])
    figures[f"snm_fail_{tag}_log10"] = fbm.log10(snm_log)
    figures[f"write_fail_{tag}_log10"] = fbm.log10(write_log)
    figures[f"sense_fail_{tag}_log10"] = fbm.log10(sense_log)
    figures[f"macro_yield_{tag}_pct"] = fbm.macro_yield_pct(bit)
    figures[f"macro_yield_{tag}_low_pct"] = fbm.macro_yield_pct(logs["_high"][3])
    figures[f"macro_yield_{tag}_high_pct"] = fbm.macro_yield_pct(logs["_low"][3])
    for name, samples in (("read_snm_lobe0", lobe0), ("read_snm_lobe1", lobe1),
                          ("write_margin_bl", write_bl), ("write_margin_blb", write_blb),
                          ("sa_offset", offsets)):
        mean, sigma, count = fbm.fit(samples)
        figures[f"{name}_{tag}_mean_mv"] = 1000 * mean
        figures[f"{name}_{tag}_sigma_mv"] = 1000 * sigma
        figures[f"{name}_{tag}_samples"] = count
    figures[f"read_snm_lobes_{tag}_correlation"] = float(np.corrcoef(lobe0, lobe1)[0, 1])
    figures[f"read_current_{tag}_sigma_pct"] = 100 * float(np.std(reads, ddof=1) / np.mean(reads))
    figures[f"cell_shift_{tag}_sigma_mv"] = 1000 * shift_sigma
    figures[f"split_{tag}_mv"] = 1000 * supply.split(supply.t_sae)
    return bit, logs["_high"][3]


# ---------------------------------------------------------------- main

def cpu_seconds():
    """CPU time of this process and of the simulators it ran."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def main():
    cpu_start = cpu_seconds()
    try:
        corner = Corner(os.environ)
        corner.folder.mkdir(parents=True, exist_ok=True)
        if not any(abs(corner.vdd - vdd) < 1e-6 for vdd in SUPPLIES):
            raise RunError(f"the corner's supply {corner.vdd:g} V is not one of the model's "
                           f"{', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V")
        figures = {}

        supplies = {}
        for vdd in SUPPLIES:
            supplies[vdd] = Supply(corner, vdd).read_path()
        own = next(supply for vdd, supply in supplies.items() if abs(vdd - corner.vdd) < 1e-6)

        bench = split_bench(corner)
        if bench["sa_resolved"] < 2:
            raise RunError("the split bench did not resolve both reads")
        model_split = 1000 * own.split(own.t_sae)
        model_trip = 1000 * own.split(own.t_det)
        model_interval = 1e12 * (own.t_sae - own.t_wl)
        figures.update({
            "split_error_pct": fbm.relative_error_pct(model_split, bench["bl_split_mv"]),
            "split_model_mv": model_split, "split_sim_mv": bench["bl_split_mv"],
            "interval_error_pct": fbm.relative_error_pct(model_interval,
                                                         bench["model_interval_ps"]),
            "interval_model_ps": model_interval, "interval_sim_ps": bench["model_interval_ps"],
            "trip_split_error_pct": fbm.relative_error_pct(model_trip,
                                                           bench["model_trip_split_mv"]),
            "trip_split_model_mv": model_trip, "trip_split_sim_mv": bench["model_trip_split_mv"],
            "trip_model_ps": 1e12 * (own.t_det - own.t_wl),
            "trip_sim_ps": bench["model_trip_ps"],
            "i_cell_ua": 1e6 * own.cell(corner.vdd, corner.vdd),
            "i_rep_ua": 1e6 * own.replica(corner.vdd, corner.vdd),
            "i_leak15_na": 1e9 * own.leakage(corner.vdd),
            "c_bl_ff": 1e15 * own.bitline.capacitance(corner.vdd, corner.vdd - 0.2),
            "c_rbl_ff": 1e15 * own.replica_line.capacitance(corner.vdd, corner.vdd - 0.2),
            "droop_at_sae_mv": 1000 * own.droop(own.low(min(own.t_sae, own.t_iso))),
        })

        own_bit = own_high = None
        for vdd, supply in supplies.items():
            bit, high = supply_yield(corner, supply, figures)
            if supply is own:
                own_bit, own_high = bit, high
        figures["bit_fail_log10"] = fbm.log10(own_bit)
        figures["bit_fail_high_log10"] = fbm.log10(own_high)
        figures["macro_yield_pct"] = fbm.macro_yield_pct(own_bit)
        figures["macro_yield_low_pct"] = fbm.macro_yield_pct(own_high)
    except (RunError, fbm.BlockRunError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["model_cpu_s"] = cpu_seconds() - cpu_start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
