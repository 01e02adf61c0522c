#!/usr/bin/env python3
"""Writes benches/pixcfg_standby.sp: one pixel's configuration register with its clocks stopped, beside a copy
with its pairs, drivers and output gates on their own supplies."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_decks  # noqa: E402
from gen_energy import split_supply, subckt  # noqa: E402
from gen_pixcfg import EDGE, OUTPUTS, PERIOD  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "fb_pixcfg.spice"

# part supplies of the copy, in the order of its ports
PARTS = [("VDDPAIRS", "pairs"), ("VDDDRIVERS", "drivers"), ("VDDGATES", "gates")]

STAGE_PARTS = {"fb_pixcfg_pair": "VDDPAIRS", "fb_pixcfg_inv": "VDDDRIVERS"}
PIXEL_PARTS = {"fb_pixcfg_stage": "VDDPAIRS VDDDRIVERS", "fb_pixcfg_inv": "VDDDRIVERS",
               "fb_pixcfg_nor2": "VDDGATES", "fb_pixcfg_nand2": "VDDGATES"}
# the CFGEN inverter feeds the output gates alone, so it is counted with them
ENABLE = "Xen"

PORTS = ["SIN", "SOUT", "PHI1", "PHI2", "CFGEN", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "MASK", "CAL", "AMON", "CMON"]
INPUTS = ["PHI1", "PHI2", "SIN", "CFGEN"]

# bit left in each stage, stage 0 first
# Neighbours both differ and agree, so the off access devices see both a full swing and none. MASK is
# 1, which leaves the NAND's stack node held only through a device in weak inversion, the slowest node
# of the pixel to settle (about 100 us at tt).
PATTERN = [0, 1, 1, 1, 0, 0, 1, 1]

# timing in ns, from the start of each shift period unless noted
FIRST = 10.0
PHI1_FALL = 21.5
PHI2_RISE = 25.0
PHI2_FALL = 46.5
SIN_CHANGE = 35.0
CFGEN_DELAY = 10.0            # after the last PHI2 rise
STOP = 1.0e6
WINDOW = 0.2e6                # at the end of each stop
TMAX = 1.0e4

OUTPUT_LOAD = "3f"
SOUT_LOAD = "12f"


def instance_class(line, cell):
    """The subcircuit of an instance line, or None for a comment or a blank line."""
    words = line.split()
    if not words or words[0].startswith("*"):
        return None
    if words[0][0] not in "Xx":
        raise ValueError(f"{cell}: {words[0]} is not a subcircuit instance, so it belongs to no part")
    return words[-1]


def split_cell(text, cell, derived, supplies, parts, named=None):
    """One subcircuit of text with each instance moved from VDD to the supply of its part. parts maps
    a subcircuit to its supply, and named maps an instance name to a supply ahead of parts."""
    named = dict(named or {})
    lines = subckt(text, cell)
    header = lines[0].split()
    if header[-2:] != ["VDD", "VSS"]:
        raise ValueError(f"{cell}'s ports do not end with VDD VSS")
    out = [" ".join([".subckt", derived] + header[2:-2] + supplies + ["VSS"])]
    for line in lines[1:-1]:
        kind = instance_class(line, cell)
        if kind is None:
            out.append(line)
            continue
        name = line.split()[0]
        if kind not in parts:
            raise ValueError(f"{cell}: {name} is an instance of {kind}, which belongs to no part")
        subckt(text, kind)
        line = split_supply(line, "VDD", named.pop(name, parts[kind]))
        if kind == "fb_pixcfg_stage":
            line = line.rsplit(" ", 1)[0] + " fb_pixcfg_stage_parts"
        out.append(line)
    if named:
        raise ValueError(f"{cell} has no instance {sorted(named)}")
    return out + [f".ends {derived}"]


def stage_parts(text):
    return split_cell(text, "fb_pixcfg_stage", "fb_pixcfg_stage_parts", ["VDDPAIRS", "VDDDRIVERS"], STAGE_PARTS)


def pixel_parts(text):
    return split_cell(text, "fb_pixcfg", "fb_pixcfg_parts", [supply for supply, _ in PARTS], PIXEL_PARTS,
                      named={ENABLE: "VDDGATES"})


def storage_nodes(text, instance):
    """(S, SB) of every pair in one pixel instance, from the cell's own netlist."""
    ports = subckt(text, "fb_pixcfg_pair")[0].split()[2:]
    s, sb = ports.index("S") + 1, ports.index("SB") + 1
    pairs = [line.split() for line in subckt(text, "fb_pixcfg_stage")[1:-1]
             if instance_class(line, "fb_pixcfg_stage") == "fb_pixcfg_pair"]
    stages = [line.split()[0] for line in subckt(text, "fb_pixcfg")[1:-1]
              if instance_class(line, "fb_pixcfg") == "fb_pixcfg_stage"]
    return [(f"{instance}.{stage}.{pair[s]}".lower(), f"{instance}.{stage}.{pair[sb]}".lower())
            for stage in stages for pair in pairs]


def stops():
    """(start, end) in ns of the stop with PHI2 high, which follows the last shift, and of the one with PHI1 high."""
    phi2_start = FIRST + (len(PATTERN) - 1) * PERIOD + PHI2_RISE
    phi1_start = phi2_start + STOP + PERIOD - PHI2_FALL
    return {"phi2": (phi2_start, phi2_start + STOP), "phi1": (phi1_start, phi1_start + STOP)}


def pwl(node, changes):
    """A PWL source that takes each (ns, 0 or 1) of changes with an EDGE-long edge; a change at 0 sets its start."""
    level = "{vdd}" if changes[0] == (0.0, 1) else "0"
    points = [f"0 {level}"]
    for time, bit in changes:
        new = "{vdd}" if bit else "0"
        if new != level:
            points += [f"{time:.2f}n {level}", f"{time + EDGE:.2f}n {new}"]
            level = new
    return f"V{node.lower()} S{node} 0 PWL(" + " ".join(points) + ")"


def stimulus():
    """PHI1, PHI2, SIN and CFGEN: eight shifts, TRIM3's bit first, then the two stops."""
    times = stops()
    starts = [FIRST + k * PERIOD for k in range(len(PATTERN))]
    phi1, phi2 = [], []
    for start in starts:
        phi1 += [(start, 1), (start + PHI1_FALL, 0)]
        phi2 += [(start + PHI2_RISE, 1), (start + PHI2_FALL, 0)]
    phi2[-1] = (times["phi2"][1], 0)
    phi1.append((times["phi1"][0], 1))
    shifted = PATTERN[::-1]
    data = [(0.0, shifted[0])] + [(start + SIN_CHANGE, bit) for start, bit in zip(starts, shifted[1:])]
    cfgen = [(times["phi2"][0] + CFGEN_DELAY, 1)]
    return {"PHI1": phi1, "PHI2": phi2, "SIN": data, "CFGEN": cfgen}


def measures():
    lines = ["meas tran vhigh find v(vdd) at=1n",
             "let vhalf = vhigh / 2",
             "let pattern_errors = 0"]
    supplies = [("pixel", "vpix")] + [(part, f"v{part}") for _, part in PARTS]
    for stop, (_, end) in stops().items():
        for part, source in supplies:
            lines += [f"meas tran i_{part}_{stop} avg i({source}) from={end - WINDOW:.2f}n to={end - 1:.2f}n",
                      f"let i_{part}_ua_{stop} = i_{part}_{stop} * 1e6",
                      f"print i_{part}_ua_{stop}"]
        total, parts = f"i_pixel_ua_{stop}", f"i_parts_ua_{stop}"
        lines += [f"let {parts} = " + " + ".join(f"i_{part}_ua_{stop}" for _, part in PARTS),
                  f"print {parts}",
                  f"if (abs({parts} - {total}) gt 0.02 * {total}) | ({total} le 0)",
                  f'  echo "error: with {stop.upper()} held high the parts draw $&{parts} uA and the pixel $&{total} uA"',
                  "  quit 1",
                  "end"]
        expected = list(zip(OUTPUTS, PATTERN)) + [("SOUT", PATTERN[-1])]
        for suffix in ("", "_parts"):
            for output, bit in expected:
                name = f"{output.lower()}{suffix}_{stop}"
                lines += [f"meas tran {name} find v({output.lower()}{suffix}) at={end - 1:.2f}n",
                          f"let pattern_errors = pattern_errors + ({name} {'lt' if bit else 'gt'} vhalf)"]
    lines += ["if pattern_errors > 0",
              '  echo "error: $&pattern_errors outputs of the two copies do not show the shifted pattern"',
              "  quit 1",
              "end",
              "let i_pixel_ua = max(i_pixel_ua_phi1, i_pixel_ua_phi2)",
              "print i_pixel_ua"]
    return lines


def deck(text):
    end = stops()["phi1"][1] + 1.0
    outputs = OUTPUTS + ["SOUT"]
    out = ["* FLARE-BANK pixcfg standby: one pixel's supply current with the shift clocks stopped, by parts",
           "* Generated by benches/gen_pixcfg_standby.py; edit the generator, not this deck.",
           ".include ../spice/fb_pixcfg.spice",
           "",
           "* the stage and the pixel with split supplies, derived from spice/fb_pixcfg.spice by this generator"]
    out += stage_parts(text) + pixel_parts(text)
    out += ["",
            "* supplies: the pixel and each part of its copy behind its own 0 V source, the bench cells on VDDB",
            "VDD VDD 0 {vdd}",
            "VPIX VDD VDDPIX 0"]
    out += [f"V{part.upper()} VDD {supply} 0" for supply, part in PARTS]
    out += ["VDDB VDDB 0 {vdd}",
            "",
            "* phases, SIN and CFGEN from kit buffers"]
    for node, changes in stimulus().items():
        out += [pwl(node, changes), f"XB{node} {node} S{node} VDDB 0 sg13g2_buf_1"]
    copy = [port if port in INPUTS else port + "_PARTS" for port in PORTS]
    out += ["",
            "* the pixel, and its copy on the part supplies",
            "XDUT " + " ".join(PORTS) + " VDDPIX 0 fb_pixcfg",
            "XPARTS " + " ".join(copy + [supply for supply, _ in PARTS]) + " 0 fb_pixcfg_parts",
            "",
            "* loads: the pixel circuit's switch gates on each output (3 fF), and the next pixel's SIN (2 fF)",
            "* with 10 fF of wire on SOUT"]
    for suffix in ("", "_PARTS"):
        out += [f"C{output}{suffix} {output}{suffix} 0 {SOUT_LOAD if output == 'SOUT' else OUTPUT_LOAD}"
                for output in outputs]
    out += ["",
            "* every pair preset to 0",
            "* Without a preset the operating point leaves every pair balanced at mid-rail, and the transient",
            "* then stopped at the first PHI1 edge (timestep too small)."]
    for instance in ("xdut", "xparts"):
        out += [f".ic v({node})=0 v({node_b})={{vdd}}" for node, node_b in storage_nodes(text, instance)]
    saves = ["v(vdd)", "i(vpix)"] + [f"i(v{part})" for _, part in PARTS]
    saves += [f"v({output}{suffix})" for suffix in ("", "_PARTS") for output in outputs]
    out += ["",
            ".save " + " ".join(saves),
            "* Gear damps the point-to-point ringing that the trapezoidal rule left in the supply currents over",
            "* the long steps of the stops, which moved the averages at tt by 1.5%.",
            ".option method=gear",
            "",
            ".control",
            "set num_threads=1",
            f"* TMAX is {TMAX / 1e3:g} us for the {STOP / 1e6:g} ms stops. The PWL corners are breakpoints, so the",
            "* shifts still take short steps.",
            f"tran 0.1n {end:.2f}n 0 {TMAX / 1e3:g}u"]
    out += measures()
    return "\n".join(out + [".endc", ".end", ""])


def main():
    (gen_decks.HERE / "pixcfg_standby.sp").write_text(deck(CELL.read_text()))


if __name__ == "__main__":
    main()
