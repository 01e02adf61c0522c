#!/usr/bin/env python3
"""Writes benches/energy.sp: the active bench's cycles with each block of the macro on its own supply."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_decks  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# pin receivers of fb_ctrl: the CLK inverters and the CE, WE, A and D input buffers
RECEIVERS = {"Xclk0", "Xclk1", "Xice", "Xiwe"} | {f"Xia{i}" for i in range(4)} | {f"Xid{i}" for i in range(16)}

# supply of each block of fb_core, by instance name
DOMAINS = [("VDDR", re.compile(r"Xdec$")),
           ("VDDA", re.compile(r"X(arr|col\d+|rep)$"))]

SUPPLIES = [("VDDA", "array with its column periphery (cells, replica, precharge, write drivers, sense amplifiers)"),
            ("VDDR", "row decoder and wordline drivers"),
            ("VDDC", "control (clock gates, flops, self-timing, Q latches and drivers)"),
            ("VDDI", "pin receivers (CLK inverters, CE, WE, A and D input buffers)")]


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(text, name):
    """The logical lines of one subcircuit, from its .subckt line to its .ends."""
    lines = logical_lines(text)
    start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ValueError(f"subcircuit {name} found {len(start)} times")
    end = [i for i in range(start[0], len(lines)) if lines[i].split()[:1] == [".ends"]]
    if not end:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines[start[0]:end[0] + 1]


def split_supply(line, old, new):
    """Replace the supply net old by new in one instance line (every terminal, not the model name)."""
    words = line.split()
    if old not in words[1:-1]:
        raise ValueError(f"{words[0]} has no {old} terminal")
    return " ".join([words[0]] + [new if w == old else w for w in words[1:-1]] + [words[-1]])


def ctrl_energy(text):
    """fb_ctrl.spice with fb_ctrl's pin receivers on VDDI, as fb_ctrl_energy. The file's other
    subcircuits come along: signoff supplies fb_ctrl.spice only to decks that use fb_ctrl itself."""
    lines = logical_lines(text)
    block = subckt(text, "fb_ctrl")
    start = lines.index(block[0])
    return lines[:start] + ctrl_energy_block(block) + lines[start + len(block):]


def ctrl_energy_block(lines):
    header = lines[0].split()
    if header[-2:] != ["VDD", "VSS"]:
        raise ValueError("fb_ctrl's ports do not end with VDD VSS")
    out = [" ".join([".subckt", "fb_ctrl_energy"] + header[2:-1] + ["VDDI", "VSS"])]
    found = set()
    for line in lines[1:-1]:
        name = line.split()[0] if line.strip() else ""
        if name in RECEIVERS:
            line = split_supply(line, "VDD", "VDDI")
            found.add(name)
        out.append(line)
    missing = RECEIVERS - found
    if missing:
        raise ValueError(f"fb_ctrl has no receiver {sorted(missing)}")
    return out + [".ends fb_ctrl_energy"]


def core_energy(text):
    """fb_core with the row decoder on VDDR and the array with its column slices on VDDA, as
    fb_core_energy; every instance must belong to a block."""
    lines = subckt(text, "fb_core")
    header = lines[0].split()
    if header[-2:] != ["VDD", "VSS"]:
        raise ValueError("fb_core's ports do not end with VDD VSS")
    out = [" ".join([".subckt", "fb_core_energy"] + header[2:-2] + ["VDDA", "VDDR", "VSS"])]
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx":
            domain = [d for d, pattern in DOMAINS if pattern.match(words[0])]
            if len(domain) != 1:
                raise ValueError(f"instance {words[0]} belongs to {len(domain)} blocks")
            line = split_supply(line, "VDD", domain[0])
        elif words and words[0][0] in "RrCcLl" and "VDD" in words:
            raise ValueError(f"{words[0]} on VDD belongs to no block")
        out.append(line)
    return out + [".ends fb_core_energy"]


def top_energy(text):
    """flare_bank with fb_ctrl on VDDC (its pin receivers on VDDI) and fb_core on VDDA and VDDR."""
    lines = subckt(text, "flare_bank")
    header = lines[0].split()
    if header[-2:] != ["VDD", "VSS"]:
        raise ValueError("flare_bank's ports do not end with VDD VSS")
    out = [" ".join([".subckt", "flare_bank_energy"] + header[2:-2] + [s for s, _ in SUPPLIES] + ["VSS"])]
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx":
            if words[-1] == "fb_ctrl":
                line = split_supply(line, "VDD", "VDDC VDDI")
                line = line[:line.rindex(" ")] + " fb_ctrl_energy"
            elif words[-1] == "fb_core":
                line = split_supply(line, "VDD", "VDDA VDDR")
                line = line[:line.rindex(" ")] + " fb_core_energy"
            else:
                raise ValueError(f"instance {words[0]} belongs to no block")
        elif words and words[0][0] in "RrCcLl" and "VDD" in words:
            raise ValueError(f"{words[0]} on VDD belongs to no block")
        out.append(line)
    return out + [".ends flare_bank_energy"]


def energy_deck():
    cycles, preset, first, last = gen_decks.active_cycles()
    start, stop = gen_decks.rise(first), gen_decks.rise(last + 1)
    cycles_measured = last - first + 1
    tail = []
    for supply, _ in SUPPLIES:
        name = supply.lower()
        tail += [f"meas tran i_{name} avg i({name}) from={start:.2f}n to={stop:.2f}n",
                 f"let i_{name}_ua = -i_{name} * 1e6",
                 f"print i_{name}_ua"]
    tail += ["let i_total_ua = " + " + ".join(f"i_{s.lower()}_ua" for s, _ in SUPPLIES),
             "print i_total_ua",
             # energy a cycle at 50 MHz: I * VDD * 20 ns, in pJ
             f"let energy_cycle_pj = i_total_ua * vhigh * {gen_decks.PERIOD:g} * 1e-3",
             "print energy_cycle_pj",
             f"let cycles_measured = {cycles_measured}",
             "print cycles_measured"]
    text = gen_decks.deck("energy: the active bench's cycles with each block of the macro on its own supply",
                          cycles, preset, tail, extra_save=[f"i({s.lower()})" for s, _ in SUPPLIES])
    text = text.replace("* Generated by benches/gen_decks.py;", "* Generated by benches/gen_energy.py;")
    supplies = ["* supplies: each block of the macro on its own source, the bench cells on VDDB"]
    supplies += [f"{s} {s} 0 {{vdd}}" for s, _ in SUPPLIES]
    old = "* supplies: the macro alone on VDD, the bench cells on VDDB\nVDD VDD 0 {vdd}"
    if text.count(old) != 1 or text.count(" VDD 0 flare_bank") != 1:
        raise ValueError("the generated deck's supply or macro line has changed")
    text = text.replace(old, "\n".join(supplies))
    text = text.replace(" VDD 0 flare_bank", " " + " ".join(s for s, _ in SUPPLIES) + " 0 flare_bank_energy")
    derived = ["", "* the macro's top level, fb_ctrl and fb_core with split supplies, derived from",
               "* spice/flare_bank.spice, spice/fb_ctrl.spice and spice/fb_core.spice by this generator",
               "* ---- spice/fb_ctrl.spice, fb_ctrl as fb_ctrl_energy"]
    derived += ctrl_energy((SPICE / "fb_ctrl.spice").read_text())
    derived += ["* ---- spice/fb_core.spice, fb_core as fb_core_energy"] + core_energy((SPICE / "fb_core.spice").read_text())
    derived += ["* ---- spice/flare_bank.spice, flare_bank as flare_bank_energy"] + top_energy((SPICE / "flare_bank.spice").read_text())
    include = ".include ../spice/flare_bank.spice"
    return text.replace(include, include + "\n" + "\n".join(derived), 1)


def main():
    (gen_decks.HERE / "energy.sp").write_text(energy_deck())


if __name__ == "__main__":
    main()
