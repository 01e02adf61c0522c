#!/usr/bin/env python3
"""Writes the whole-macro testbenches (pattern, unique, access, standby, active) from one cycle table each."""
import pathlib

PERIOD = 20.0          # ns, 50 MHz
FIRST_EDGE = 10.0      # ns, first CLK rise
EDGE = 0.1             # ns, stimulus edges
WIDTH = 16
WORDS = 16
SCRIPT_DIR = pathlib.Path(__file__).resolve().parent
HERE = SCRIPT_DIR
# inputs beside this script, read from there even when HERE (where decks are written) is moved
SPLIT_OP = SCRIPT_DIR / "split_op.txt"
MACRO_OP = SCRIPT_DIR / "macro_op.txt"
PINS = ["CE", "WE"] + [f"A{i}" for i in range(3, -1, -1)] + [f"D{i}" for i in range(WIDTH - 1, -1, -1)]

# the array's cells inside the flat extraction of fb_core, where xarr/xr5c3/q is named xarr_xr5c3_q
CORE_ARRAY = "xcore.xarr_"

# co-simulated pattern: benches/cosim/fb_pattern_top.sv, built by make cosim
COSIM_LIBRARY = "$ROOT/build/cosim/fb_pattern_top.so"
CHECKS = ["FULL", "EMPTY", "RVALID"] + [f"R{i}" for i in range(WIDTH - 1, -1, -1)]
RESET_RELEASE = 5.0    # ns, before the first edge, at which the controller takes hit 0


def rise(n):
    """Time of the n-th CLK rise (cycle 0 is the CE-low edge)."""
    return FIRST_EDGE + n * PERIOD


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(WIDTH))


def inverse_checkerboard(word):
    return ~checkerboard(word) & 0xFFFF


def unique(word):
    """{~A, A, ~A, A}: every word differs from every other in every nibble."""
    a = word & 0xF
    return ((~a & 0xF) << 12) | (a << 8) | ((~a & 0xF) << 4) | a


def pwl(name, node, levels, edges):
    """Input source: levels[n] is set half a period before edges[n] and held until half a period before the next."""
    points = [(0.0, levels[0])]
    for n, level in enumerate(levels):
        if n and level != levels[n - 1]:
            change = edges[n] - PERIOD / 2
            points.append((change, levels[n - 1]))
            points.append((change + EDGE, level))
    text = " ".join(f"{t:.2f}n {'{vdd}' if v else 0}" for t, v in points)
    return f"V{name} {node} 0 PWL({text})"


def clock_edges(highs, lows):
    """CLK rises from FIRST_EDGE, each edge highs[n] + lows[n] ns after the one before."""
    edges = [FIRST_EDGE]
    for high, low in zip(highs[:-1], lows[:-1]):
        edges.append(edges[-1] + high + low)
    return edges


def clock_pwl(edges, highs=None):
    """A CLK pulse at every edge but the last, high for half a period or for highs[n] ns; CLK stays
    high from the last edge to the end."""
    points = [(0.0, 0)]
    for n, edge in enumerate(edges[:-1]):
        high = PERIOD / 2 if highs is None else highs[n]
        points += [(edge - 0.05, 0), (edge + 0.05, 1),
                   (edge + high - 0.05, 1), (edge + high + 0.05, 0)]
    points += [(edges[-1] - 0.05, 0), (edges[-1] + 0.05, 1)]
    return " ".join(f"{t:.2f}n {'{vdd}' if v else 0}" for t, v in points)


def storage_node(word, bit, side, array="xdut.xcore.xarr"):
    """A cell's storage node in the extracted array, which is flat: xr5c3/q is named xr5c3_q there.
    An array name that ends in _ is a prefix inside a flat extraction of a level above."""
    joint = "" if array.endswith("_") else "."
    return f"{array}{joint}xr{word}c{bit}_{side}"


def storage_saves(array="xdut.xcore.xarr"):
    return [f"v({storage_node(w, b, s, array)})" for w in range(WORDS) for b in range(WIDTH) for s in ("q", "qb")]


def latch_node(column, side):
    """A sense amplifier's latch node in the split bench's core; the extracted slice is flat, so the
    schematic's xsa/sbl is named xsa_sbl there."""
    return f"xcore.xcol{column}.xsa_{side}"


def preset_ic(preset, array="xdut.xcore.xarr"):
    """.ic lines that set every cell's two storage nodes to preset[word]'s bit."""
    lines = []
    for word in range(WORDS):
        for bit in range(WIDTH):
            q = (preset[word] >> bit) & 1
            lines.append(f".ic v({storage_node(word, bit, 'q', array)})={'{vdd}' if q else 0} "
                         f"v({storage_node(word, bit, 'qb', array)})={0 if q else '{vdd}'}")
    return lines


def preset_check(preset, check_at, array="xdut.xcore.xarr"):
    """Count the storage nodes that still sit at their preset level just before the first access.
    A preset on a node name that does not exist only draws a warning, so this count is what shows it took."""
    lines = ["let preset_held = 0"]
    for word in range(WORDS):
        for bit in range(WIDTH):
            q = (preset[word] >> bit) & 1
            for side, level in (("q", q), ("qb", 1 - q)):
                name = f"p{side}_{word}_{bit}"
                test = f"{name} gt vhalf" if level else f"{name} lt vhalf"
                lines += [f"meas tran {name} find v({storage_node(word, bit, side, array)}) at={check_at:.2f}n",
                          f"let preset_held = preset_held + ({test})"]
    return lines + ["print preset_held"]


def nodesets(path, skip=()):
    """.nodeset lines from an operating-point file of gen_op.py (name, V/VDD), scaled to VDD."""
    out = []
    for line in path.read_text().split("\n"):
        if not line or line.startswith("#"):
            continue
        name, frac = line.split()
        if name in skip:
            continue
        frac = float(frac)
        value = "0" if frac == 0 else "{vdd}" if frac == 1 else "{%g*vdd}" % frac
        out.append(f".nodeset v({name})={value}")
    return out


def deck(title, cycles, preset, tail, extra_save=(), stop=None, hold_last=False, probes=(), drive=None,
         settings=(), highs=None, lows=None, tmax=0.5):
    """cycles: list of (ce, we, addr, data); cycle 0 must be CE low.
    With hold_last, CLK stops low after the second-last cycle and rises 40 ns later for the last one,
    then stays high to the end. highs and lows, if given, hold CLK high for highs[n] ns after edge n
    and then low for lows[n] ns. drive, if given, replaces the PWL sources of the input pins, and
    settings are control lines set ahead of the transient."""
    edges = [rise(n) for n in range(len(cycles))]
    if hold_last:
        edges[-1] = edges[-1] + 40
    if highs is not None:
        edges = clock_edges(highs, lows)
    stop = stop if stop is not None else edges[-1] + PERIOD + 2
    out = [f"* FLARE-BANK {title}",
           "* Generated by benches/gen_decks.py; edit the generator, not this deck.",
           ".include ../spice/flare_bank.spice",
           "",
           "* supplies: the macro alone on VDD, the bench cells on VDDB",
           "VDD VDD 0 {vdd}",
           "VDDB VDDB 0 {vdd}",
           "",
           "* clock from a kit buffer, which is the clock pin's source impedance",
           "* A resistor ahead of the buffer left a sub-picosecond time constant that stopped the",
           "* transient at sf (timestep too small), so the source drives the buffer directly.",
           (f"VCK CKS 0 PWL({clock_pwl(edges, highs)})" if hold_last or highs is not None else
            f"VCK CKS 0 PULSE(0 {{vdd}} {FIRST_EDGE - 0.05:.2f}n 0.1n 0.1n {PERIOD / 2 - 0.1:.2f}n {PERIOD:.1f}n)"),
           "XCK CLK CKS VDDB 0 sg13g2_buf_4",
           ""]
    if drive is not None:
        out += drive
    else:
        out += ["* inputs from kit buffers, each changed half a period before the edge that takes it",
                "* Setup and hold at the pins have a bench of their own; here the inputs stay clear of both."]
        table = {p: [] for p in PINS}
        for ce, we, addr, data in cycles:
            table["CE"].append(ce)
            table["WE"].append(we)
            for i in range(4):
                table[f"A{i}"].append((addr >> i) & 1)
            for i in range(WIDTH):
                table[f"D{i}"].append((data >> i) & 1)
        for p in PINS:
            out.append(pwl(f"s{p}", f"S{p}", table[p], edges))
            out.append(f"XB{p} {p} S{p} VDDB 0 sg13g2_buf_2")
    out += ["",
            "* each Q loads a kit flop's D input and 5 fF of wire",
            "* The load is the D input stage of sg13g2_dfrbp_1 as the kit's netlist draws it, reset released;",
            "* the other 23 devices of each flop only cost simulation time.",
            ".subckt dff_d_input D VDD VSS",
            "XN0 DB D N10 VSS sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06",
            "XN1 N10 VDD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06",
            "XP1 DB D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06",
            "* the three other drains and the wire of the flop's Db net; with two drains alone the",
            "* node stopped the transient at ss, -40 C (timestep too small)",
            "CDB DB VSS 1f",
            ".ends dff_d_input"]
    for i in range(WIDTH):
        out.append(f"XL{i} Q{i} VDDB 0 dff_d_input")
        out.append(f"CQ{i} Q{i} 0 5f")
    out += ["",
            "XDUT CLK CE WE A3 A2 A1 A0 " + " ".join(f"D{i}" for i in range(WIDTH - 1, -1, -1)),
            "+ " + " ".join(f"Q{i}" for i in range(WIDTH - 1, -1, -1)) + " VDD 0 flare_bank",
            ""] + list(probes) + ["",
            "* array preset to the inverse of what the bench writes, so every write must flip its cells"]
    out += preset_ic(preset)
    # Start the macro's own latches from a chosen side; without it the operating point falls back
    # to gmin stepping over the whole macro, which costs minutes.
    out += ["",
            "* starting guesses for the flops and Q latches",
            "* The CE-low edge clocks none of the gated flops, so these values stand until the first active edge."]
    flops = [f"xfa{i}" for i in range(4)] + [f"xfd{i}" for i in range(WIDTH)] + ["xwe"]
    chosen = set()
    for flop in flops:
        out.append(f".nodeset v(xdut.xctrl.{flop}.s)=0 v(xdut.xctrl.{flop}.sk)=0")
        chosen |= {f"xdut.xctrl.{flop}.s", f"xdut.xctrl.{flop}.sk"}
    for bit in range(WIDTH):
        out.append(f".nodeset v(xdut.xctrl.xq{bit}.out)=0 v(xdut.xctrl.xq{bit}.outb)={{vdd}}")
        chosen |= {f"xdut.xctrl.xq{bit}.out", f"xdut.xctrl.xq{bit}.outb"}
    # The rest of the macro from its nominal solution (benches/macro_op.txt, made by gen_op.py
    # from the pattern bench at tt), scaled to each corner's VDD. Without it, Newton from zero
    # failed and gmin stepping took about a minute of every whole-macro run.
    out += ["* the rest of the macro's nodes from benches/macro_op.txt (the cells are preset by .ic)"]
    out += nodesets(MACRO_OP, skip=chosen)
    saves = ["v(CLK)"] + [f"v(Q{i})" for i in range(WIDTH)] + list(extra_save)
    saves += storage_saves()
    out += ["",
            *[".save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16)],
            "* KLU: the whole macro's matrix solves several times faster than with the default solver",
            "* rshunt: 1 pA per volt on every node, a path for nodes between two off devices",
            ".option klu method=gear rshunt=1e12",
            "",
            ".control",
            "set num_threads=1",
            *settings,
            # TMAX 0.5 ns: the source edges are breakpoints and the self-timed edges set their own steps
            f"tran 20p {stop:.1f}n 0 {tmax:g}n"]
    out += vhalf_lines() + preset_check(preset, edges[1] - 1.0)
    out += tail
    out += [".endc", ".end", ""]
    return "\n".join(out)


def read_checks(cycles, expect):
    """Sample every Q bit late in each read cycle and count those equal to what was written."""
    lines = ["let bits_correct = 0", "let bits_read = 0"]
    for n, (ce, we, addr, data) in enumerate(cycles):
        if not ce or we:
            continue
        t = rise(n) + 15.0
        word = f"read_c{n}_word{addr}"
        lines.append(f"let {word} = 0")
        for bit in range(WIDTH):
            want = (expect[addr] >> bit) & 1
            name = f"q{bit}_c{n}"
            lines.append(f"meas tran {name} find v(q{bit}) at={t:.2f}n")
            test = f"{name} gt vhalf" if want else f"{name} lt vhalf"
            lines.append(f"let bits_correct = bits_correct + ({test})")
            lines.append("let bits_read = bits_read + 1")
            lines.append(f"let {word} = {word} + ({name} gt vhalf) * {1 << bit}")
        lines.append(f"print {word}")
    lines += ["print bits_read", "print bits_correct"]
    return lines


def vhalf_lines():
    # half of the supply, from the clock pin's high level in the first high phase
    return [f"meas tran vhigh find v(clk) at={rise(0) + 5:.2f}n", "let vhalf = vhigh / 2"]


def rbl_drop(count, until, rbl="xdut.xcore.rbl", wlen="xdut.wlen", held_inputs=True):
    """VDD less RBL at each of the count WLEN rises before until (ns), and the largest of them. The
    drop is signed, so RBL above VDD reads as a negative drop rather than 0. held_inputs says that
    the pins keep their last values after the last cycle, as the PWL-driven decks do."""
    why = (["* The inputs hold their last values, so the clock edge after the last cycle starts one",
            "* more access; the count stops at that edge."] if held_inputs else
           ["* The controller drops CE after its last read, so no access follows it; the count stops at",
            "* the edge that takes that read's Q."])
    lines = ["* RBL must be back at VDD whenever a wordline pulse starts", *why,
             f"let up = (v({wlen}) gt vhalf) * (time lt {until:.2f}n)",
             "let points = length(up)",
             "let wlen_rises = mean(up[1,points-1] gt up[0,points-2]) * (points - 1)",
             f"if abs(wlen_rises - {count}) > 0.5",
             f"  echo \"error: WLEN rises $&wlen_rises times, not {count}\"",
             "  quit 1",
             "end"]
    for k in range(1, count + 1):
        lines.append(f"meas tran rbl_w{k} find v({rbl}) when v({wlen})=vhalf rise={k}")
        drop = f"(vhigh - rbl_w{k}) * 1000"
        lines.append(f"let rbl_drop_at_wlen_mv = {drop}" if k == 1
                     else f"let rbl_drop_at_wlen_mv = max(rbl_drop_at_wlen_mv, {drop})")
    return lines + ["print rbl_drop_at_wlen_mv"]


def pin_pattern(data_of, title, name):
    """16 writes then 16 reads, driven at the pins from PWL sources through kit buffers."""
    cycles = [(0, 0, 0, 0)]
    cycles += [(1, 1, w, data_of(w)) for w in range(WORDS)]
    cycles += [(1, 0, w, 0) for w in range(WORDS)]
    expect = {w: data_of(w) for w in range(WORDS)}
    preset = {w: ~data_of(w) & 0xFFFF for w in range(WORDS)}
    active = sum(1 for ce, *_ in cycles if ce)
    tail = rbl_drop(active, rise(len(cycles))) + read_checks(cycles, expect)
    text = deck(title, cycles, preset, tail, extra_save=["v(xdut.xcore.rbl)", "v(xdut.wlen)"])
    (HERE / f"{name}.sp").write_text(text)


def logic_nodes(nodes):
    return " ".join(f"{node.lower()}_l" for node in nodes)


def cosim_drive():
    """The pointer controller in d_cosim between bridges: CLK, reset and each Q (behind its load) in,
    the macro's inputs out through kit buffers, the flags and the serialiser's word out to nodes that
    are only measured."""
    logic_in = ["RSTN", "CLK"] + [f"Q{i}" for i in range(WIDTH - 1, -1, -1)]
    lines = ["* controller, column and serialiser, co-simulated (benches/cosim/fb_pattern_top.sv)",
             "* CLK pin to the macro's input pins: 10 ps in the bridge, 100 ps in the logic, 50 ps to the",
             "* middle of the 100 ps converter edge, then the kit buffer, so the pins change a kit flop's",
             "* clock-to-Q after CLK (launch_min_ps and launch_max_ps on A0 and D0: 0.21 ns at ff,",
             "* 0.23 ns at tt, 0.29 ns at ss). Every bridge and the logic default to 1 ns, so each delay",
             "* is set here.",
             "* ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck with XSPICE devices,",
             "* which doubled the time points of the accesses; xtrtol, set ahead of the transient, keeps",
             "* the 7 of the other whole-macro benches.",
             f"VRST RSTN 0 PWL(0 {{vdd}} 1n {{vdd}} 1.1n 0 {RESET_RELEASE:.1f}n 0 {RESET_RELEASE + 0.1:.1f}n {{vdd}})",
             ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
             f".model controller d_cosim simulation=\"{COSIM_LIBRARY}\" delay=100p",
             ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
             f"ALOGIC_IN [{' '.join(logic_in)}]",
             f"+ [{logic_nodes(logic_in)}] to_logic",
             "* outputs in the order of the library's two output vectors, each from its top bit",
             f"ALOGIC [{logic_nodes(logic_in)}]",
             f"+ [{logic_nodes(PINS)}",
             f"+ {logic_nodes(CHECKS)}] controller",
             f"ALOGIC_PINS [{logic_nodes(PINS)}]",
             f"+ [{' '.join('S' + pin for pin in PINS)}] from_logic"]
    lines += [f"XB{pin} {pin} S{pin} VDDB 0 sg13g2_buf_2" for pin in PINS]
    lines += ["* flags and the serialiser's word, only measured",
              f"ALOGIC_CHECKS [{logic_nodes(CHECKS)}]",
              f"+ [{' '.join(CHECKS)}] from_logic"]
    return lines


def launch_checks():
    """CLK pin to the A0 and D0 pins. Both follow bit 0 of the hit count, so they rise after edge 1
    (hit 1 to address 1) and fall after edge 2."""
    lines = ["meas tran clk_e1 when v(clk)=vhalf rise=2",
             "meas tran clk_e2 when v(clk)=vhalf rise=3"]
    for pin in ("a0", "d0"):
        lines += [f"meas tran {pin}_up when v({pin})=vhalf rise=1",
                  f"meas tran {pin}_down when v({pin})=vhalf fall=1"]
    delays = ["a0_up - clk_e1", "d0_up - clk_e1", "a0_down - clk_e2", "d0_down - clk_e2"]
    lines += ["let launch = vector(4)"]
    lines += [f"let launch[{i}] = {delay}" for i, delay in enumerate(delays)]
    return lines + ["let launch_min_ps = vecmin(launch) * 1e12",
                    "let launch_max_ps = vecmax(launch) * 1e12",
                    "print launch_min_ps", "print launch_max_ps"]


def hit_checks(expect, writes, reads):
    """Each hit as written at the D pins and as received by the serialiser. writes[k] and reads[k] are
    the edges at which the controller accepts hit k and its read; the macro takes each access one edge
    later, and the controller takes a read's Q one edge after that, with rd_valid high until the next.
    A bit is correct when it is right both at the Q pin just before that edge and in the received word."""
    lines = []
    for k, edge in enumerate(writes):
        taken = rise(edge + 1)
        lines.append(f"let hit_written_{k} = 0")
        for bit in range(WIDTH):
            name = f"dw{bit}_{k}"
            lines += [f"meas tran {name} find v(d{bit}) at={taken:.2f}n",
                      f"let hit_written_{k} = hit_written_{k} + ({name} gt vhalf) * {1 << bit}"]
        lines.append(f'echo "hit_written_{k} = $&hit_written_{k}"')
    lines += ["let bits_correct = 0", "let bits_read = 0"]
    for k, edge in enumerate(reads):
        taken = rise(edge + 2)
        pin_at, word_at = taken - 0.1, taken + PERIOD / 4
        valid = f"valid_{k}"
        lines += [f"meas tran {valid} find v(rvalid) at={word_at:.2f}n",
                  f"let hit_received_{k} = 0"]
        for bit in range(WIDTH):
            compare = "gt" if (expect[k] >> bit) & 1 else "lt"
            pin, word = f"qp{bit}_{k}", f"rd{bit}_{k}"
            lines += [f"meas tran {pin} find v(q{bit}) at={pin_at:.2f}n",
                      f"meas tran {word} find v(r{bit}) at={word_at:.2f}n",
                      f"let bits_correct = bits_correct + ({pin} {compare} vhalf) * ({word} {compare} vhalf)"
                      f" * ({valid} gt vhalf)",
                      "let bits_read = bits_read + 1",
                      f"let hit_received_{k} = hit_received_{k} + ({word} gt vhalf) * {1 << bit}"]
        lines.append(f'echo "hit_received_{k} = $&hit_received_{k}"')
    return lines + ["print bits_read", "print bits_correct"]


def flag_checks(writes, reads, last_edge):
    """full and empty 2 ns before every edge up to last_edge, against the words held at that time:
    empty with none, full with all sixteen. A cycle with either flag wrong counts once."""
    lines = ["let flag_errors = 0"]
    for edge in range(last_edge + 1):
        held = sum(e < edge for e in writes) - sum(e < edge for e in reads)
        full, empty = ("lt" if held == WORDS else "gt"), ("lt" if held == 0 else "gt")
        at = rise(edge) - 2
        lines += [f"meas tran full_c{edge} find v(full) at={at:.2f}n",
                  f"meas tran empty_c{edge} find v(empty) at={at:.2f}n",
                  f"let flag_errors = flag_errors + max((full_c{edge} {full} vhalf), (empty_c{edge} {empty} vhalf))"]
    return lines + [f"let flag_cycles = {last_edge + 1}", "print flag_errors", "print flag_cycles"]


def pattern(data_of, title, name):
    """The pointer controller stores the column's sixteen hits and the serialiser drains them once it
    has seen full; data_of gives the words that the column source of the logic offers."""
    writes = list(range(WORDS))
    reads = [WORDS + k for k in range(WORDS)]
    # what the macro sees at each edge: CE low at edge 0, while the controller takes hit 0
    cycles = ([(0, 0, 0, 0)] + [(1, 1, w, data_of(w)) for w in range(WORDS)]
              + [(1, 0, w, 0) for w in range(WORDS)])
    expect = {k: data_of(k) for k in range(WORDS)}
    preset = {w: ~data_of(w) & 0xFFFF for w in range(WORDS)}
    last_word = reads[-1] + 2
    tail = (rbl_drop(len(cycles) - 1, rise(len(cycles)), held_inputs=False) + launch_checks()
            + hit_checks(expect, writes, reads) + flag_checks(writes, reads, last_word))
    saves = (["v(xdut.xcore.rbl)", "v(xdut.wlen)", "v(A0)"] + [f"v(D{i})" for i in range(WIDTH)]
             + [f"v({node})" for node in CHECKS])
    text = deck(title, cycles, preset, tail, extra_save=saves, stop=rise(last_word) + PERIOD / 4 + 1,
                drive=cosim_drive(), settings=["set xtrtol=7"])
    (HERE / f"{name}.sp").write_text(text)


def access():
    """Word 15 and word 0 hold opposite data, so reading 15 after 0, then 0 after 15, moves every Q bit both ways."""
    x = 0x0000
    cycles = [(0, 0, 0, 0), (1, 1, 15, x), (1, 1, 0, ~x & 0xFFFF), (1, 0, 0, 0), (1, 0, 15, 0), (1, 0, 0, 0)]
    measured = {4: "fall", 5: "rise"}
    preset = {w: 0x0000 for w in range(WORDS)}
    preset[15], preset[0] = ~x & 0xFFFF, x
    tail = []
    probes = []
    for n, edge in measured.items():
        tail.append(f"meas tran clk_c{n} when v(clk)=vhalf rise=1 td={rise(n) - 1:.2f}n")
        for bit in range(WIDTH):
            tail.append(f"meas tran q{bit}_c{n} when v(q{bit})=vhalf {edge}=1 td={rise(n):.2f}n")
            probes.append(f"q{bit}_c{n} - clk_c{n}")
    tail.append("let t_access = vector(" + str(len(probes)) + ")")
    for i, probe in enumerate(probes):
        tail.append(f"let t_access[{i}] = {probe}")
    tail += ["let t_access_ns = vecmax(t_access) * 1e9",
             "let t_access_min_ns = vecmin(t_access) * 1e9",
             "print t_access_ns", "print t_access_min_ns"]
    # SAE must outlast the Q latch: it falls with CLK, long after the slowest Q bit has moved
    tail += ["let sae_q_margin_ns = 100"]
    for n in measured:
        tail += [f"meas tran sae_fall_c{n} when v(xdut.sae)=vhalf fall=1 td={rise(n):.2f}n",
                 f"let sae_q_margin_ns = min(sae_q_margin_ns, (sae_fall_c{n} - clk_c{n}) * 1e9 - t_access_ns)"]
    tail += ["print sae_q_margin_ns"]
    text = deck("access: read word 15 after word 0 and word 0 after word 15, CLK to the slowest Q bit",
                cycles, preset, tail, extra_save=["v(xdut.sae)"], stop=rise(len(cycles)) + 1)
    (HERE / "access.sp").write_text(text)


IDLE = 10000.0         # ns, CLK stopped high after the standby bench's last write


def standby():
    """Writes leave a real pattern, and a read sets every Q bit to word 1's data. CLK then stops high
    after a write for IDLE, so the sense amplifiers sit isolated with their tails off, and stops low
    for 60 ns; the read of word 0 that follows must move all 16 Q bits."""
    cycles = ([(0, 0, 0, 0)] + [(1, 1, w, checkerboard(w)) for w in range(3)] + [(1, 0, 1, 0)]
              + [(1, 1, 3, checkerboard(3)), (1, 0, 0, 0)])
    highs = [PERIOD / 2] * len(cycles)
    lows = [PERIOD / 2] * len(cycles)
    highs[-2], lows[-2] = IDLE, 60.0
    edges = clock_edges(highs, lows)
    preset = {w: ~checkerboard(w) & 0xFFFF for w in range(WORDS)}
    fall = edges[-2] + IDLE
    read = edges[-1]
    # the low window ends before the read's inputs change, half a period ahead of its edge
    tail = [f"meas tran i_high avg i(vdd) from={fall - 20:.2f}n to={fall - 0.5:.2f}n",
            f"meas tran i_low avg i(vdd) from={fall + 20:.2f}n to={read - 12:.2f}n",
            "let i_low_ua = -i_low * 1e6",
            "let i_high_ua = -i_high * 1e6",
            "let i_standby_ua = max(i_low_ua, i_high_ua)",
            "print i_low_ua", "print i_high_ua", "print i_standby_ua"]
    # every Q bit moves from word 1's data to word 0's in the read after the idle
    tail += ["let idle_read_bits = 0"]
    for bit in range(WIDTH):
        test = "gt" if (checkerboard(0) >> bit) & 1 else "lt"
        tail += [f"meas tran qi{bit} find v(q{bit}) at={read + 8:.2f}n",
                 f"let idle_read_bits = idle_read_bits + (qi{bit} {test} vhalf)"]
    tail += ["print idle_read_bits"]
    # TMAX 2 ns: at 0.5 ns the 10 us idle alone would take 20,000 steps of the whole macro
    text = deck("standby: supply current with CLK stopped high after a write, then low, then a read",
                cycles, preset, tail, extra_save=["i(vdd)"], stop=read + 9, highs=highs, lows=lows, tmax=2)
    (HERE / "standby.sp").write_text(text)


def wordline_probes(instance="xdut.xcore"):
    """Bench probes, outside the macro: the highest wordline (WLANY) and the count above VDD/2 (WLCNT)."""
    wl_any = "max(" * WORDS + "0" + "".join(f", v({instance}.wl{r}))" for r in range(WORDS))
    wl_count = " + ".join(f"(v({instance}.wl{r}) > {{vdd/2}} ? 1 : 0)" for r in range(WORDS))
    return ["* bench probes, outside the macro: the highest wordline and the count of wordlines above VDD/2",
            f"BWLANY WLANY 0 V={wl_any}",
            f"BWLCNT WLCNT 0 V={wl_count}"]


def pulse_checks(cycles):
    """Wordline pulses (rises of WLANY through VDD/2) in each cycle from the first edge on: the fewest and
    most in an active cycle, the sum over idle cycles, and the most wordlines high at once."""
    lines = ["meas tran wl_overlap_max max v(wlcnt)",
             "print wl_overlap_max",
             "let above = v(wlany) gt vhalf",
             "let points = length(above)",
             "let edges = above[1,points-1] gt above[0,points-2]",
             "let t = time[1,points-1]",
             "let wl_pulses_min = 100",
             "let wl_pulses_max = 0",
             "let wl_pulses_idle = 0"]
    for n in range(1, len(cycles)):
        count = f"pulses_c{n}"
        lines += [f"let window = edges * (t ge {rise(n):.2f}n) * (t lt {rise(n + 1):.2f}n)",
                  f"let {count} = mean(window) * length(window)"]
        if cycles[n][0]:
            lines += [f"let wl_pulses_min = min(wl_pulses_min, {count})",
                      f"let wl_pulses_max = max(wl_pulses_max, {count})"]
        else:
            lines += [f"let wl_pulses_idle = wl_pulses_idle + {count}"]
    return lines + ["print wl_pulses_min", "print wl_pulses_max", "print wl_pulses_idle"]


def sa_write_checks(cycles, outputs):
    """The highest sense-amplifier output in any write cycle, in mV and as a percentage of VDD."""
    writes = [n for n, (ce, we, *_) in enumerate(cycles) if ce and we]
    if not writes or not outputs:
        raise ValueError("sa_write_checks needs a write cycle and an output")
    # ISO keeps the latch off the bitlines for the whole write, so both outputs must stay near VSS
    lines = ["let sa_write_max_mv = 0"]
    for n in writes:
        lines.append(f"let window = (time ge {rise(n):.2f}n) * (time lt {rise(n + 1):.2f}n)")
        for out in outputs:
            lines.append(f"let sa_write_max_mv = max(sa_write_max_mv, vecmax(v({out}) * window) * 1000)")
    return lines + ["let sa_write_max_pct = sa_write_max_mv / vhigh / 10",
                    "print sa_write_max_mv", "print sa_write_max_pct"]


def active_cycles():
    """Alternating writes and reads; every write flips its cells and every read moves Q; two idle cycles end it.
    Returns the cycles, the preset and the first and last measured cycle (the energy bench uses the same)."""
    x = 0xA5A5
    y = ~x & 0xFFFF
    cycles = [(0, 0, 0, 0),
              (1, 1, 5, x), (1, 0, 5, 0), (1, 1, 10, y), (1, 0, 10, 0),
              (1, 1, 10, x), (1, 0, 10, 0), (1, 1, 5, y), (1, 0, 5, 0),
              (0, 0, 0, 0), (0, 0, 0, 0)]
    preset = {w: 0 for w in range(WORDS)}
    preset[5], preset[10] = y, x
    return cycles, preset, 1, 8


def active():
    cycles, preset, first, last = active_cycles()
    tail = [f"meas tran i_avg avg i(vdd) from={rise(first):.2f}n to={rise(last + 1):.2f}n",
            "let i_active_ua = -i_avg * 1e6",
            "print i_active_ua"]
    tail += pulse_checks(cycles)
    # Q must hold through every write after the first read, and through idle cycles
    tail += ["let q_hold_errors = 0", "let q_hold_max_dv_mv = 0"]
    for n in range(3, len(cycles)):
        ce, we = cycles[n][0], cycles[n][1]
        if ce and not we:
            continue
        for bit in range(WIDTH):
            before, after = f"qb{bit}_c{n}", f"qa{bit}_c{n}"
            tail += [f"meas tran {before} find v(q{bit}) at={rise(n) - 0.5:.2f}n",
                     f"meas tran {after} find v(q{bit}) at={rise(n) + 15:.2f}n",
                     f"let q_hold_max_dv_mv = max(q_hold_max_dv_mv, abs({after} - {before}) * 1000)",
                     f"let q_hold_errors = q_hold_errors + ((abs({after} - {before})) gt vhalf)"]
    tail += ["print q_hold_errors", "print q_hold_max_dv_mv"]
    tail += sa_write_checks(cycles, [f"xdut.{side}{bit}" for bit in range(WIDTH) for side in ("sq", "sqb")])
    text = deck("active: alternating writes and reads at 50 MHz, supply current, wordline pulses and Q hold",
                cycles, preset, tail, extra_save=["i(vdd)", "v(WLANY)", "v(WLCNT)"]
                + [f"v(xdut.{side}{bit})" for bit in range(WIDTH) for side in ("sq", "sqb")],
                probes=wordline_probes())
    (HERE / "active.sp").write_text(text)


SPLIT_MEASURES = """
let sae_up = v(sae) gt vhalf
if vecmax(sae_up) < 0.5
  echo "error: SAE never rises"
  quit 1
end
meas tran t_sae when v(sae)=vhalf rise=1
meas tran bl15_sae find v(xcore.bl15) when v(sae)=vhalf rise=1
meas tran blb15_sae find v(xcore.blb15) when v(sae)=vhalf rise=1
meas tran bl14_sae find v(xcore.bl14) when v(sae)=vhalf rise=1
meas tran blb14_sae find v(xcore.blb14) when v(sae)=vhalf rise=1
meas tran t_wl when v(xcore.wl0)=vhalf rise=1
meas tran sqb15 find v(sqb15) at=3.4n
meas tran sq14 find v(sq14) at=3.4n
let split_read0_mv = (blb15_sae - bl15_sae) * 1000
let split_read1_mv = (bl14_sae - blb14_sae) * 1000
let bl_split_mv = min(split_read0_mv, split_read1_mv)
let sa_resolved = (sqb15 gt vhalf) + (sq14 gt vhalf)
let t_wl_to_sae_ps = (t_sae - t_wl) * 1e12
* sense-amplifier coupling: while the isolation devices are on, the latch pair's gate capacitance pulls
* the high bitline after the falling one; its droop at SAE, the part added during SAE's rise, and the
* droop as a share of the low bitline's swing
* The values at SAE are named *_sae, so that no vector hides a node of the same name.
let droop_read0_mv = (vhigh - blb15_sae) * 1000
let droop_read1_mv = (vhigh - bl14_sae) * 1000
let droop_at_sae_mv = max(droop_read0_mv, droop_read1_mv)
let droop_share_pct = max(droop_read0_mv / (vhigh - bl15_sae), droop_read1_mv / (vhigh - blb14_sae)) / 10
let vtenth = vhigh / 10
meas tran t_sae_start when v(sae)=vtenth rise=1
let before = (time ge t_wl) * (time le t_sae_start)
let blb15_pre = vecmin(v(xcore.blb15) + (1 - before) * 10)
let bl14_pre = vecmin(v(xcore.bl14) + (1 - before) * 10)
let droop_during_sae_mv = max((blb15_pre - blb15_sae) * 1000, (bl14_pre - bl14_sae) * 1000)
meas tran t_rwl when v(rwl)=vhalf rise=1
meas tran t_det when v(det)=vhalf rise=1
meas tran rbl_at_det find v(xcore.rbl) when v(det)=vhalf rise=1
let v_det_mv = (vhigh - rbl_at_det) * 1000
let t_rbl_ps = (t_det - t_rwl) * 1e12
let t_drv_ps = (t_sae - t_det) * 1e12
* isolation ahead of the latch: ISO's margin above VDD - 0.4 V when SAE passes 0.3 V (the tail
* starts to conduct), and the split that the latch holds when ISO reaches VDD - 0.4 V and cuts the
* bitlines off
meas tran iso_at_tail find v(iso) when v(sae)=0.3 rise=1
let iso_margin_mv = (iso_at_tail - (vhigh - 0.4)) * 1000
let viso_cut = vhigh - 0.4
meas tran t_iso_cut when v(iso)=viso_cut rise=1
meas tran sbl15_cut find v(@SBL15@) at=$&t_iso_cut
meas tran sblb15_cut find v(@SBLB15@) at=$&t_iso_cut
meas tran sbl14_cut find v(@SBL14@) at=$&t_iso_cut
meas tran sblb14_cut find v(@SBLB14@) at=$&t_iso_cut
let latch_split_read0_mv = (sblb15_cut - sbl15_cut) * 1000
let latch_split_read1_mv = (sbl14_cut - sblb14_cut) * 1000
let latch_split_mv = min(latch_split_read0_mv, latch_split_read1_mv)
let t_iso_to_sae_ps = (t_sae - t_iso_cut) * 1e12
print split_read0_mv
print split_read1_mv
print bl_split_mv
print sa_resolved
print t_wl_to_sae_ps
print droop_at_sae_mv
print droop_share_pct
print droop_during_sae_mv
print v_det_mv
print t_rbl_ps
print t_drv_ps
print iso_margin_mv
print latch_split_read0_mv
print latch_split_read1_mv
print latch_split_mv
print t_iso_to_sae_ps
""".strip().split("\n")


def core_instance(name, controls):
    """An fb_core instance with its address and control nets given, write data low, and the
    sense-amplifier outputs, DET and RWL on nets of their own names."""
    high_first = range(WIDTH - 1, -1, -1)
    return [f"{name} {controls}",
            "+ " + " ".join(["0"] * WIDTH),
            "+ " + " ".join(f"SQ{c}" for c in high_first),
            "+ " + " ".join(f"SQB{c}" for c in high_first),
            "+ DET RWL VDD 0 fb_core"]


def split_measures():
    """SPLIT_MEASURES with the latch nodes of the two far columns filled in."""
    latches = {f"@{side.upper()}{c}@": latch_node(c, side) for c in (14, 15) for side in ("sbl", "sblb")}
    out = []
    for line in SPLIT_MEASURES:
        for mark, node in latches.items():
            line = line.replace(mark, node)
        out.append(line)
    return out


def split():
    """Read path on the core: columns 15 (reads 0) and 14 (reads 1) against 15 cells of the opposite
    data, every column slice on WL0, SAE, ISO, WEN and PCHB, the replica column and its slice."""
    read_row = 0
    preset = {w: 0 for w in range(WORDS)}
    for word in range(WORDS):
        row_data = checkerboard(word)
        # column 15 reads 0 and column 14 reads 1; the other rows hold the opposite there
        q15 = 0 if word == read_row else 1
        q14 = 1 if word == read_row else 0
        row_data = (row_data & 0x3FFF) | (q15 << 15) | (q14 << 14)
        preset[word] = row_data
    out = ["FLARE-BANK split: replica-timed bitline split at sense enable on the core",
           "* Generated by benches/gen_decks.py; edit the generator, not this deck.",
           ".include ../spice/fb_core.spice",
           ".include ../spice/fb_ctrl.spice",
           "",
           "VDD VDD 0 {vdd}",
           "",
           "* CYC as the cycle latch's gated clock would deliver it; WEQ low for a read, address 0",
           "VCY CYS 0 PULSE(0 {vdd} 0.3n 50p 50p 8n 20n)",
           "XCY CYC CYS VDD 0 sg13g2_buf_4",
           "",
           "* self-timed core",
           "Xtim CYC 0 DET RWL WLEN WEN SAE ISO PCHB VDD 0 fb_ctrl_timing",
           "",
           "* core: decoder at address 0, every slice's write data low; the two read columns drive Q latches",
           *core_instance("Xcore", "0 0 0 0 WLEN PCHB WEN ISO SAE"),
           "Xq14 SQ14 SQB14 Q14 VDD 0 fb_ctrl_qlatch",
           "Xq15 SQ15 SQB15 Q15 VDD 0 fb_ctrl_qlatch",
           "",
           "* every cell preset: the read row, and 15 cells of the opposite data in the read columns",
           "* A preset on every cell also keeps the operating point away from symmetric cells."]
    out += preset_ic(preset, "xcore.xarr")
    out += [".nodeset v(xq14.out)=0 v(xq14.outb)={vdd} v(xq15.out)=0 v(xq15.outb)={vdd}",
            ""]
    saves = ["v(CYC) v(SAE) v(ISO) v(RWL) v(DET) v(xcore.bl15) v(xcore.blb15) v(xcore.bl14) v(xcore.blb14)",
             "v(SQ15) v(SQB15) v(SQ14) v(SQB14) v(xcore.rbl) v(xcore.wl0)",
             " ".join(f"v({latch_node(c, side)})" for c in (14, 15) for side in ("sbl", "sblb"))]
    nodes = storage_saves("xcore.xarr")
    saves += [" ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16)]
    out += [".save " + line for line in saves]
    # rshunt: with mismatch the operating point of some samples sat in gmin stepping for minutes;
    # 1 pA per volt on every node is nothing against the cell currents.
    # No noopiter here: gmin stepping that starts after the failed Newton iterations took 0.4 to
    # 4.5 minutes on the slowest samples found, and over 10 minutes when started directly.
    # Starting guess for the operating point: the periphery's nominal solution (benches/split_op.txt,
    # made by gen_op.py), scaled to each corner's VDD. Without it, Newton from zero failed and
    # gmin stepping took 1 to 10 minutes on some mismatch samples; with it the operating point
    # takes about 10 iterations, and the same solution (split and droop equal to 5 digits).
    out += ["", "* nodesets from benches/split_op.txt (periphery only; the cells are preset by .ic)"]
    out += nodesets(SPLIT_OP)
    out += ["",
            ".option klu method=gear rshunt=1e12",
            "",
            ".control",
            "set num_threads=1",
            "tran 5p 3.6n 0 20p",
            "meas tran vhigh find v(CYC) at=3.3n",
            "let vhalf = vhigh / 2"]
    out += preset_check(preset, 0.25, "xcore.xarr")
    out += split_measures()
    out += [".endc", ".end", ""]
    (HERE / "split.sp").write_text("\n".join(out))


BUDGET_CELLS = """.include ../spice/fb_core.spice

VDD VDD 0 {vdd}

* read current of one cell holding 0 on BL, bitlines held at VDD
Xcell BLC VDD VDD VDD 0 fb_bitcell
VBLC BLC 0 {vdd}
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* one active replica cell on a held RBL
Xrcell RBLC VDD VDD 0 fb_replica_on
VRBLC RBLC 0 {vdd}

* leakage of 15 unselected cells into the high bitline: each holds 0 on the BLB side
VBLBL BLBL 0 {vdd}
Xl0 VDD BLBL 0 VDD 0 fb_bitcell
Xl1 VDD BLBL 0 VDD 0 fb_bitcell
Xl2 VDD BLBL 0 VDD 0 fb_bitcell
Xl3 VDD BLBL 0 VDD 0 fb_bitcell
Xl4 VDD BLBL 0 VDD 0 fb_bitcell
Xl5 VDD BLBL 0 VDD 0 fb_bitcell
Xl6 VDD BLBL 0 VDD 0 fb_bitcell
Xl7 VDD BLBL 0 VDD 0 fb_bitcell
Xl8 VDD BLBL 0 VDD 0 fb_bitcell
Xl9 VDD BLBL 0 VDD 0 fb_bitcell
Xl10 VDD BLBL 0 VDD 0 fb_bitcell
Xl11 VDD BLBL 0 VDD 0 fb_bitcell
Xl12 VDD BLBL 0 VDD 0 fb_bitcell
Xl13 VDD BLBL 0 VDD 0 fb_bitcell
Xl14 VDD BLBL 0 VDD 0 fb_bitcell
.ic v(xl0.qb)=0 v(xl1.qb)=0 v(xl2.qb)=0 v(xl3.qb)=0 v(xl4.qb)=0 v(xl5.qb)=0 v(xl6.qb)=0 v(xl7.qb)=0
.ic v(xl8.qb)=0 v(xl9.qb)=0 v(xl10.qb)=0 v(xl11.qb)=0 v(xl12.qb)=0 v(xl13.qb)=0 v(xl14.qb)=0
.ic v(xl0.q)={vdd} v(xl1.q)={vdd} v(xl2.q)={vdd} v(xl3.q)={vdd} v(xl4.q)={vdd} v(xl5.q)={vdd} v(xl6.q)={vdd}
.ic v(xl7.q)={vdd} v(xl8.q)={vdd} v(xl9.q)={vdd} v(xl10.q)={vdd} v(xl11.q)={vdd} v(xl12.q)={vdd}
.ic v(xl13.q)={vdd} v(xl14.q)={vdd}
"""

BUDGET_CONTROL = """.control
set num_threads=1
tran 2p 2.5n 0 10p
meas tran icell avg i(vblc) from=0.5n to=1n
meas tran irep avg i(vrblc) from=0.5n to=1n
meas tran ileak avg i(vblbl) from=0.5n to=1n
meas tran ibl0 avg i(vsw) from=0.5n to=1n
meas tran ibl1 avg i(vsw) from=2.2n to=2.5n
meas tran qbl integ i(vsw) from=1n to=2n
meas tran irbl0 avg i(vrsw) from=0.5n to=1n
meas tran irbl1 avg i(vrsw) from=2.2n to=2.5n
meas tran qrbl integ i(vrsw) from=1n to=2n
let i_cell_ua = -icell * 1e6
let i_rep_ua = -irep * 1e6
let i_leak15_na = -ileak * 1e9
* charge moved by the 200 mV step, less the static current over the ramp
let c_bl_ff = (qbl - 0.5 * (ibl0 + ibl1) * 1e-9) / 0.2 * 1e15
let c_rbl_ff = (qrbl - 0.5 * (irbl0 + irbl1) * 1e-9) / 0.2 * 1e15
let c_rbl_over_c_bl_pct = (c_rbl_ff / c_bl_ff - 1) * 100
print i_cell_ua
print i_rep_ua
print i_leak15_na
print c_bl_ff
print c_rbl_ff
print c_rbl_over_c_bl_pct
.endc
"""


def budget():
    """Block figures of the split equation: cell, replica and leakage currents from single cells, and
    C_BL and C_RBL swept on the extracted array with each bitline's own periphery."""
    preset = {w: checkerboard(w) for w in range(WORDS)}
    bits = " ".join(f"BL{c} BLB{c}" for c in range(WIDTH - 1)) + " BLS BLB15"
    out = ["FLARE-BANK budget: cell, replica and leakage currents and the bitline capacitances of the split equation",
           "* Generated by benches/gen_decks.py; edit the generator, not this deck.",
           BUDGET_CELLS,
           "* C_BL and C_RBL on the extracted array, wordlines and RWL low: BL15 and RBL are swept from VDD",
           "* down 200 mV by VSW and VRSW with their precharge off, write driver off and sense amplifier",
           "* open, and the charge is taken from the sources; the other bitlines sit at VDD",
           "VSW BLS 0 PWL(0 {vdd} 1n {vdd} 2n {vdd-0.2})",
           "VRSW RBLS 0 PWL(0 {vdd} 1n {vdd} 2n {vdd-0.2})",
           f"Xarr {bits}",
           "+ " + " ".join(["0"] * (WORDS + 1)) + " RBLS VDD 0 fb_array"]
    out += [f"VBL{c} BL{c} 0 {{vdd}}\nVBLB{c} BLB{c} 0 {{vdd}}" for c in range(WIDTH - 1)]
    out += ["VBLSB BLB15 0 {vdd}",
            "* column 15's slice and the replica slice, whose detector gate counts in C_RBL",
            "Xcol BLS BLB15 VDD 0 0 0 0 SQ SQB VDD 0 fb_column",
            "Xrep RBLS VDD DET VDD 0 fb_column_replica"]
    out += preset_ic(preset, "xarr")
    out += ["",
            ".save i(VBLC) i(VRBLC) i(VBLBL) i(VSW) i(VRSW)",
            ".option klu method=gear noopiter",
            "",
            BUDGET_CONTROL,
            ".end",
            ""]
    (HERE / "budget.sp").write_text("\n".join(out))


def array_standby():
    """The extracted array and replica column alone: bitlines held by their precharge, wordlines low."""
    preset = {w: checkerboard(w) for w in range(WORDS)}
    bits = " ".join(f"BL{c} BLB{c}" for c in range(WIDTH))
    out = ["* FLARE-BANK array standby: extracted array and replica column, bitlines precharged, wordlines low",
           "* Generated by benches/gen_decks.py; edit the generator, not this deck.",
           ".include ../spice/fb_precharge.spice",
           "",
           "* the array alone on VDDA, the precharge blocks on VDDP",
           "VDDA VDDA 0 {vdd}",
           "VDDP VDDP 0 {vdd}",
           "VPCHB PCHB 0 0",
           "",
           "* wordlines and RWL held at VSS",
           f"XARR {bits}",
           "+ " + " ".join(["0"] * (WORDS + 1)) + " RBL VDDA 0 fb_array",
           "",
           "* precharge on every bitline pair and on RBL; RBL's second side is a dummy node"]
    out += [f"XPC{c} BL{c} BLB{c} PCHB VDDP fb_precharge" for c in range(WIDTH)]
    out += ["XPCR RBL RBLD PCHB VDDP fb_precharge", "", "* checkerboard preset"]
    out += preset_ic(preset, "xarr")
    out += idle_current("vdda", preset, "xarr")
    (HERE / "array_standby.sp").write_text("\n".join(out))


def idle_current(supply, preset, array, options=()):
    """Saves, options and control of a standby deck: the supply's current averaged over 15 to 20 ns,
    and the count of storage nodes still at their preset."""
    nodes = [f"i({supply}) v({supply})"] + storage_saves(array)
    out = [""] + [".save " + " ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16)]
    out += ["", *options,
            ".control",
            "set num_threads=1",
            "tran 10p 20n 0 0.2n",
            f"meas tran i_{supply} avg i({supply}) from=15n to=20n",
            f"let i_standby_ua = -i_{supply} * 1e6",
            "print i_standby_ua",
            f"meas tran vtop find v({supply}) at=20n",
            "let vhalf = vtop / 2"]
    out += preset_check(preset, 20.0, array)
    return out + [".endc", ".end", ""]


def core_standby():
    """The extracted core alone, flat: inputs idle as with CLK low (precharge on, wordlines, write and
    sense enables low), a written pattern."""
    preset = {w: checkerboard(w) for w in range(WORDS)}
    out = ["* FLARE-BANK core standby: the extracted core, inputs idle, a written pattern",
           "* Generated by benches/gen_decks.py; edit the generator, not this deck.",
           ".include ../spice/fb_core.spice",
           "",
           "VDD VDD 0 {vdd}",
           "",
           "* address, enables and write data low, PCHB low (precharge on), as while CLK is low",
           *core_instance("XCORE", "0 0 0 0 0 0 0 0 0"),
           "",
           "* checkerboard preset"]
    out += preset_ic(preset, CORE_ARRAY)
    out += idle_current("vdd", preset, CORE_ARRAY, options=[".option klu method=gear rshunt=1e12", ""])
    (HERE / "core_standby.sp").write_text("\n".join(out))


def main():
    pattern(checkerboard, "pattern: the pointer controller writes 16 checkerboard hits, then the serialiser reads them, at 50 MHz",
            "pattern")
    pin_pattern(unique, "unique: 16 writes of address-unique data then 16 reads at 50 MHz", "unique")
    pin_pattern(inverse_checkerboard, "inverse: cells preset to the checkerboard, 16 writes of its inverse then "
                "16 reads at 50 MHz", "inverse")
    access()
    standby()
    active()
    split()
    array_standby()
    core_standby()
    budget()


if __name__ == "__main__":
    main()
