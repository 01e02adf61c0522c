#!/usr/bin/env python3
"""Writes benches/setup_hold.sp: 17 setup and hold searches side by side on their own clock edges."""
import collections
import pathlib
import sys

STEPS = 4
TSTOP = 108
P = 3.2
rises = [2, 8, 14, 20, 26] + [round(32 + P * k, 1) for k in range(24)]
highs = [4] * 5 + [1.6] * 24

# Search ends in ns from the CLK edge, about 0.4 ns outside the figures found at ss and ff at both
# temperatures with wider ends, so that four bisection steps give 62 to 81 ps.
GOOD = {"s": -1.0, "h": 0.3}
BAD = {"s": 0.0, "h": -0.9}

# One search: the input pin, setup or hold, the CLK rise it tests (1-based), the source edge in ns,
# the value the edge must capture, the output that must take it, and the gated clocks that must
# pulse when it is 1 and stay low when it is 0.
Search = collections.namedtuple("Search", "name pin kind edge source value data clocks good bad")


def group(prefix, pin, edges, first, data=None, clocks=()):
    """Setup rise, setup fall, hold rise and hold fall of one input. edges holds the group's eight CLK
    source edges (ns) and first is the 1-based number of the first of them."""
    out = []
    for (tag, kind, value), j in zip([("sr", "s", 1), ("sf", "s", 0), ("hr", "h", 1), ("hf", "h", 0)], (1, 3, 5, 7)):
        out.append(Search(f"{prefix}_{tag}", pin, kind, first + j, edges[j], value, data, tuple(clocks),
                          GOOD[kind], BAD[kind]))
    return out


def pattern(edges, index, prefix, half):
    """Transitions of one group: (time expression in ns, new value), around edges 1, 3, 5 and 7."""
    i_sr, i_sf, i_hr, i_hf = (index[prefix + "_" + s] for s in ("sr", "sf", "hr", "hf"))
    e = edges
    return [(f"{e[1]:g} + x{i_sr}", 1), (f"{e[3]:g} + x{i_sf}", 0),
            (f"{e[4] + half:g}", 1), (f"{e[5]:g} + x{i_hr}", 0),
            (f"{e[5] + half:g}", 1), (f"{e[6] + half:g}", 0), (f"{e[7]:g} + x{i_hf}", 1)]


def window(k):
    return f"(time ge tk{k}) * (time le tk{k} + 1.5e-9)"


def capture_check(i, s):
    """Lines that set ok for a search: the output takes the value within 110% of its clock-to-output at
    the good end and keeps it to the next edge; each gated clock pulses for a 1 and stays low for a 0."""
    lines, checks = [], []
    cmp_ = "gt" if s.value == 1 else "lt"
    k = s.edge
    if s.data:
        lines += ["if step = 0",
                  f"  let rr = vecmin(time + (1 - {window(k)} * (v({s.data}) {cmp_} vhalf))) - tk{k}",
                  f"  set r{i} = \"$&rr\"",
                  "  if rr > 1.4e-9",
                  f"    echo \"error: {s.name}: the output does not move at the good end\"",
                  "    quit 1",
                  "  end",
                  "end",
                  f"let tdl = tk{k} + 1.1 * $r{i}",
                  f"meas tran vd_{s.name} find v({s.data}) at=$&tdl",
                  f"let tst = tk{k + 1} - 0.2e-9",
                  f"meas tran vs_{s.name} find v({s.data}) at=$&tst"]
        checks.append(f"(vd_{s.name} {cmp_} vhalf) * (vs_{s.name} {cmp_} vhalf)")
    for j, clock in enumerate(s.clocks):
        tag = f"{s.name}_{j}"
        if s.value == 1:
            lines += ["if step = 0",
                      f"  let rr = vecmin(time + (1 - {window(k)} * (v({clock}) gt vhalf))) - tk{k}",
                      f"  set g{i}_{j} = \"$&rr\"",
                      "  if rr > 1.4e-9",
                      f"    echo \"error: {s.name}: {clock} does not pulse at the good end\"",
                      "    quit 1",
                      "  end",
                      "end",
                      f"let tdl = tk{k} + 1.1 * $g{i}_{j}",
                      f"meas tran vp_{tag} find v({clock}) at=$&tdl"]
            checks.append(f"(vp_{tag} gt vhalf)")
        else:
            lines.append(f"let vp_{tag} = vecmax(v({clock}) * {window(k)})")
            checks.append(f"(vp_{tag} lt 0.1 * vhigh)")
    return lines + ["let ok = " + " * ".join(checks)]


def pin_delta(i, s):
    """At the good end: the pin's crossing against the CLK pin, less the source offset."""
    edge = "rise" if ((s.kind == "s") == (s.value == 1)) else "fall"
    return ["if step = 0",
            f"  meas tran tp_{s.name} when v({s.pin})=vhalf {edge}=1 from={s.source + s.good - 0.2:g}e-9 "
            f"to={s.source + s.good + 1.0:g}e-9",
            f"  let dd = tp_{s.name} - tk{s.edge} - x{i} * 1e-9",
            f"  set d{i} = \"$&dd\"",
            "end"]


def read_write_check():
    """The read-then-write case: word 0 reads 1 although a write of 0 to word 1 follows its edge at once."""
    return ["meas tran q_read_x find v(q0) at=19.5e-9",
            "meas tran q_read_y find v(q0) at=31.5e-9",
            "let ok = (q_read_x gt vhalf) * (q_read_y lt vhalf)",
            "if step = 0",
            "  meas tran tp_rw_we when v(we)=vhalf rise=1 from=14e-9 to=16e-9",
            "  meas tran tp_rw_a0 when v(a0)=vhalf rise=1 from=14e-9 to=16e-9",
            "  meas tran tp_rw_d0 when v(d0)=vhalf fall=1 from=14e-9 to=16e-9",
            "  let dd = min(min(tp_rw_we, tp_rw_a0), tp_rw_d0) - tk3 - x0 * 1e-9",
            "  set d0 = \"$&dd\"",
            "end"]


def preset_count(presets, at):
    """Storage nodes at their preset level at time at (s); the count goes to $held."""
    lines = ["let held = 0"]
    for n, (node, level) in enumerate(presets):
        lines += [f"meas tran ps{n} find v({node}) at={at}",
                  f"let held = held + (ps{n} {'gt' if level else 'lt'} vhalf)"]
    return lines + ["set held = \"$&held\""]


def search_control(searches, waves, steps, tstop, special=None, presets=(), preset_at=None, clock="clk", supply="vdd"):
    """The control section: a good-end run, a bad-end run, then steps of bisection on every search at
    once. special maps a search's index to the lines that set its ok and its delta in place of the
    generic ones; presets (node, level) are counted in every run at preset_at (s) and the smallest
    count is kept as preset_held. The offsets found are left in good, and the pin deltas in delta."""
    special = special or {}
    n = len(searches)
    c = [".control", "set num_threads=1", f"let vs = @{supply}[dc]", ""]
    c += ["* search ends in ns from the CLK source edge",
          f"let good = vector({n})",
          f"let bad = vector({n})"]
    for i, s in enumerate(searches):
        c += [f"let good[{i}] = {s.good}", f"let bad[{i}] = {s.bad}"]
    c += [f"let delta = vector({n})", f"let pass = vector({n})", ""]
    if presets:
        c += [f"let preset_held = {len(presets)}"]
    c += ["* the first run is the good end, the second the bad end, the rest bisect",
          "let step = 0",
          f"repeat {steps + 2}",
          "if step = 0",
          "  let x = good",
          "else",
          "  if step = 1",
          "    let x = bad",
          "  else",
          "    let x = (good + bad) / 2",
          "  end",
          "end"]
    c += [f"let x{i} = x[{i}]" for i in range(n)]
    c += ["", "* input waveforms, 100 ps source ramps"]
    for name, (v0, events) in waves.items():
        values = [f"0 {'$&vs' if v0 else '0'}"]
        previous = v0
        for k, (expr, v1) in enumerate(events):
            c += [f"let t_{name}_{k} = ({expr}) * 1e-9", f"let u_{name}_{k} = t_{name}_{k} + 1e-10"]
            a = "$&vs" if previous else "0"
            b = "$&vs" if v1 else "0"
            values.append(f"$&t_{name}_{k} {a} $&u_{name}_{k} {b}")
            previous = v1
        c.append(f"alter @v{name}[pwl] = [ " + " ".join(values) + " ]")
    c += ["",
          f"tran 10p {tstop}n 0 0.5n uic",
          f"let vhigh = v({supply})[0]",
          "let vhalf = vhigh / 2"]
    if presets:
        c += ["", "* preset storage nodes just before the first active edge"]
        c += preset_count(presets, preset_at)
    c += ["", "* CLK pin edges"]
    need = sorted({s.edge for s in searches} | {s.edge + 1 for s in searches if s.data})
    c += [f"meas tran tk{k} when v({clock})=vhalf rise={k}" for k in need]
    c.append("")
    for i, s in enumerate(searches):
        c.append(f"* {s.name}")
        c += special[i] if i in special else capture_check(i, s) + pin_delta(i, s)
        c += [f"set p{i} = \"$&ok\"", ""]
    c.append("destroy all")
    c += [f"let pass[{i}] = $p{i}" for i in range(n)]
    if presets:
        c.append("let preset_held = min(preset_held, $held)")
    c.append("if step = 0")
    c += [f"  let delta[{i}] = $d{i} * 1e9" for i in range(n)]
    c += ["  if vecmin(pass) < 1",
          "    echo \"error: a search fails at its good end\"",
          "    print pass",
          "    quit 1",
          "  end",
          "end",
          "if step = 1",
          "  if vecmax(pass) > 0",
          "    echo \"error: a search passes at its bad end\"",
          "    print pass",
          "    quit 1",
          "  end",
          "end",
          "if step > 1",
          "  let good = pass * x + (1 - pass) * good",
          "  let bad = pass * bad + (1 - pass) * x",
          "end",
          "let step = step + 1",
          "end"]
    return c


def pin_times(searches, groups):
    """setup_NAME_ns and hold_NAME_ns of each group (name, prefix) from the last passing offsets, in ns;
    setup counts before CLK and hold after it, and each is the worse of the rising and falling input."""
    index = {s.name: i for i, s in enumerate(searches)}
    lines = ["* pin to pin at the last passing offsets, in ns; setup counts before CLK, hold after it",
             "let pin = good + delta"]
    for name, prefix in groups:
        i_sr, i_sf, i_hr, i_hf = (index[prefix + "_" + s] for s in ("sr", "sf", "hr", "hf"))
        lines += [f"let setup_{name}_ns = max(-pin[{i_sr}], -pin[{i_sf}])",
                  f"let hold_{name}_ns = max(pin[{i_hr}], pin[{i_hf}])"]
    return lines


def worst(names):
    """A nested max() over figure names."""
    expr = names[0]
    for name in names[1:]:
        expr = f"max({expr}, {name})"
    return expr


def bench_searches():
    tests = [Search("rw", None, "h", 3, 14, None, None, (), 0.3, -1.0)]
    ea = [rises[5 + k] for k in range(8)]
    ew = [rises[13 + k] for k in range(8)]
    ec = [rises[21 + k] for k in range(8)]
    tests += group("a", "a0", ea, 6, data="al0")
    tests += group("d", "d0", ea, 6, data="dl0")
    tests += group("w", "we", ew, 14, data="xctrl.weq", clocks=["xctrl.gckd"])
    # WE is high through the CE group, so every CE test is a write: CYC and the data clock must
    # both pulse for a 1, and neither may fire for a 0.
    tests += group("c", "ce", ec, 22, clocks=["xctrl.cyc", "xctrl.gckd"])
    index = {t.name: i for i, t in enumerate(tests)}
    h = P / 2
    waves = {
        "ce": (0, [("5", 1), (f"{ew[7] + h:g}", 0)] + pattern(ec, index, "c", h)),
        "we": (1, [("12", 0), ("14 + x0", 1), ("20 + x0", 0), ("30", 1), (f"{ea[7] + h:g}", 0)]
               + pattern(ew, index, "w", h)),
        "a0": (0, [("14 + x0", 1), ("30", 0)] + pattern(ea, index, "a", h)),
        "d0": (1, [("14 + x0", 0)] + pattern(ea, index, "d", h)),
    }
    return tests, waves


def deck(steps=STEPS):
    tests, waves = bench_searches()
    presets = []
    for r in range(16):
        presets += [(f"xr{r}c0.q", r % 2), (f"xr{r}c0.qb", 1 - r % 2)]

    L = []
    w = L.append
    w("FLARE-BANK setup_hold: setup and hold at the pins, and a write arriving just after a read's clock edge")
    w("* Generated by benches/gen_setup_hold.py; edit the generator, not this deck.")
    w("")
    w(".include ../spice/fb_replica.spice")
    w(".include ../spice/fb_ctrl.spice")
    w("")
    w("* supplies: the circuit under test on VDD, the bench cells on VDDB")
    w("VDD VDD 0 {vdd}")
    w("VDDB VDDB 0 {vdd}")
    w("")
    w("* clock from a kit buffer")
    w("* Edges 1 to 5 run the read-then-write case at a 6 ns period with 4 ns high, so that a read")
    w("* completes at ss; edges 6 to 29 test one input after another, in groups of 8 at 3.2 ns.")
    pts = ["0 0"]
    for r, h in zip(rises, highs):
        pts += [f"{r}n 0", f"{r + 0.1:g}n {{vdd}}", f"{r + h:g}n {{vdd}}", f"{r + h + 0.1:g}n 0"]
    cur = "VCK CKS 0 PWL("
    for p in pts:
        if len(cur) + len(p) > 95:
            w(cur.rstrip())
            cur = "+ "
        cur += p + " "
    w(cur.rstrip() + ")")
    w("XCK CLK CKS VDDB 0 sg13g2_buf_4")
    w("")
    w("* inputs from kit buffers; the control section sets their waveforms before every run")
    for name in ("ce", "we", "a0", "d0"):
        upper = name.upper()
        w(f"V{upper} S{upper} 0 PWL(0 0)")
        w(f"XB{upper} {upper} S{upper} VDDB 0 sg13g2_buf_2")
    w("")
    w("* control block; A3 to A1 and D15 to D1 stay low, and the Q latches of columns 1 to 15 hold")
    pins = ("CLK CE WE 0 0 0 A0 " + " ".join(["0"] * 15) + " D0 AL3 AL2 AL1 AL0 "
            + " ".join(f"DL{k}" for k in range(15, -1, -1)) + " WLEN WEN PCHB SAE ISO DET RWL "
            + " ".join(["0 0"] * 15) + " SQ0 SQB0 " + " ".join(f"Q{k}" for k in range(15, 0, -1)) + " Q0 VDD 0 fb_ctrl")
    cur = "Xctrl "
    for word in pins.split():
        if len(cur) + len(word) > 95:
            w(cur.rstrip())
            cur = "+ "
        cur += word + " "
    w(cur.rstrip())
    w("")
    w("* Q0 drives a kit flop input and wire")
    w("XLQ0 QL0 QLN0 CLK Q0 VDDB VDDB 0 sg13g2_dfrbp_1")
    w("CQ0 Q0 0 5f")
    w("")
    w("* row decoder, replica column and its slice with the detector")
    w("Xdec AL3 AL2 AL1 AL0 WLEN")
    w("+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD 0 fb_rowdec")
    w("Xrep RWL RBL VDD 0 fb_replica")
    w("Xrep_s RBL PCHB DET VDD 0 fb_column_replica")
    w("")
    w("* column 0: 16 cells and its slice")
    for r in range(16):
        w(f"Xr{r}c0 BL0 BLB0 WL{r} VDD 0 fb_bitcell")
    w("Xcol0 BL0 BLB0 PCHB WEN DL0 ISO SAE SQ0 SQB0 VDD 0 fb_column")
    w("")
    w("* columns 1 to 15 as their gate capacitance, about 1.7 fF per um of gate width")
    w("* Lumped to keep the search's CPU time down: the figures come from fb_ctrl's own sampling.")
    w("Cld_sae SAE 0 38f")
    w("Cld_iso ISO 0 26f")
    w("Cld_wen WEN 0 51f")
    w("Cld_pchb PCHB 0 23f")
    w("Cld_wl0 WL0 0 15f")
    w("Cld_wl1 WL1 0 15f")
    w("")
    w("* estimated wire loads of the schematic cells and of the lines across the columns left out")
    w("Cbl0 BL0 0 6f")
    w("Cblb0 BLB0 0 6f")
    for r in range(16):
        w(f"Cwl{r} WL{r} 0 8f")
    w("Crwl RWL 0 8f")
    w("Crbl RBL 0 6f")
    w("Cpchb PCHB 0 8f")
    w("Csae SAE 0 8f")
    w("Ciso ISO 0 8f")
    w("Cwen WEN 0 8f")
    w("")
    w("* word 0 holds 0 and word 1 holds 1, the inverse of what the case writes, and Q0 starts at 0")
    w("* The runs start from these values (uic), which saves an operating point of about 20 s per run;")
    w("* the flops and latches of fb_ctrl take their state from the first active edge.")
    for r in range(16):
        q, qb = ("0", "{vdd}") if r % 2 == 0 else ("{vdd}", "0")
        w(f".ic v(xr{r}c0.q)={q} v(xr{r}c0.qb)={qb}")
    w(".ic v(xctrl.xq0.out)=0 v(xctrl.xq0.outb)={vdd}")
    w("")
    w(".save v(vdd) v(clk) v(ce) v(we) v(a0) v(d0) v(al0) v(dl0) v(q0)")
    w(".save v(xctrl.cyc) v(xctrl.weq) v(xctrl.gckd)")
    for k in range(0, len(presets), 8):
        w(".save " + " ".join(f"v({node})" for node, _ in presets[k:k + 8]))
    w(".option method=gear")
    w("")

    comments = ["* 17 searches run side by side, each on its own clock edges: the read-then-write case, then the",
         "* setup rise, setup fall, hold rise and hold fall tests of A0, D0, WE and CE. A test passes when",
         "* its output reaches the new value within 110% of the first run's clock-to-output and keeps it",
         "* to the next edge, and when each gated clock that must pulse does so in the same time, and one",
         "* that must stay low stays under 10% of VDD. The preset is counted 1 ns before the first active",
         "* edge (CE rises after the first edge), in every run."]
    control = search_control(tests, waves, steps, TSTOP, special={0: read_write_check()},
                             presets=presets, preset_at=f"{rises[1] - 1:g}e-9")
    C = control[:4] + comments + [""] + control[4:]
    groups = [("ce", "c"), ("we", "w"), ("a0", "a"), ("d0", "d")]
    C += [""] + pin_times(tests, groups)
    C += ["let hold_read_write_ns = pin[0]",
          f"let setup_ns = {worst([f'setup_{g}_ns' for g, _ in groups])}",
          f"let hold_ns = {worst([f'hold_{g}_ns' for g, _ in groups] + ['hold_read_write_ns'])}"]
    names = (["setup_ns", "hold_ns"] + [f"{kind}_{g}_ns" for g, _ in groups for kind in ("setup", "hold")]
             + ["hold_read_write_ns", "preset_held"])
    C += [f"echo \"{name} = $&{name}\"" for name in names]
    C += [".endc", "", ".end"]
    return "\n".join(L + C) + "\n"


def main():
    steps = int(sys.argv[1]) if len(sys.argv) > 1 else STEPS
    pathlib.Path(__file__).resolve().parent.joinpath("setup_hold.sp").write_text(deck(steps))


if __name__ == "__main__":
    main()
