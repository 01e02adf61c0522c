# Design failures

Each failure met while building the macro, with its cause and the fix. Block-level failures
were found on each block's own short bench at tt and the corner named.

## Bitcell write margin short of its target
The first cell (pull-down 0.44 um, access 0.22 um, pull-up 0.15/0.18 um) gave a write margin
mean - 4 sigma of 184 mV at sf, -40 C, under the 200 mV design target. The access device was
too weak against the pull-up. We widened the access device to 0.30 um and the pull-down to
0.46 um (ratio 1.53), which gives 222 mV while the read SNM mean - 4 sigma stays at 120 mV.

## Sense-amplifier offset sigma 7.8 mV
The first latch pair (NMOS 2u/0.4u) gave 7.8 mV sigma at tt, nearly all of it from the NMOS pair.
A wider isolation device and a delayed tail changed nothing. The pair went to 4u/0.4u, giving
4.6 mV at tt and 6.6 mV at ff.

## Losing sense-amplifier output rose to 0.76 V
With a weak PMOS pair and unskewed output inverters, both latch nodes dipped to about 0.5 V
before resolving, and the losing output rose to 0.76 V at tt, enough to set the NOR Q latch the
wrong way. The PMOS pair went to 1u/0.13u and the output inverters were skewed low (NMOS 0.6u,
PMOS 0.4u). The losing output now peaks at 0.155 V at ff.

## Replica wordline 15 ps late
The replica predecoded line in fb_rowdec drove three dummy NAND2 loads with their other input
tied high, which loads the line more than a real predecoded line. Tying that input to VSS
brought RWL within 1.6 ps of the wordlines at tt.

## Write driver too slow at sf
With 1.0/1.0 um stacks the low bitline took 148 ps to reach 10% of VDD at sf, -40 C. The width
went into the lower data device (2.4 um), whose junction the bitline does not see, and the WEN
device stayed at 1.0 um. The fall now takes 96 ps.

## Subcircuit parameter named ln
fb_ctrl's inverter took its channel length as a parameter named `ln`, which ngspice reads as the
natural logarithm, so every instance failed with a formula error. The parameters are now
`lengthn` and `lengthp`.

## WLEN could pulse again at the falling clock edge
In the first netlist the done latch was cleared by CLK low, two gate delays after the clock
edge, while CYC and the address-settled delay fall later. For that window WLEN saw done low and
CYC still high, and would have raised a second wordline with precharge already on. This was
found by reading the netlist before the first run. Done is now cleared by CYC low, and WLEN also
requires CYC, so it cannot rise after the cycle ends.

## Whole-macro operating point took over two minutes
With the array preset by `.ic`, the operating point of the whole macro fell back to gmin
stepping and took about 140 s of CPU before the transient began. Starting guesses (`.nodeset`)
for the control flops and the Q latches, and a reset on the bench's load flops, brought it to
about 70 s. The presets stay `.ic` without `uic`.

## Split bench operating point failed at ss, -40 C
In CI's first whole run, 4 of the 30 mismatch samples of the split bench at ss, -40 C stopped
in the operating point (gmin and source stepping failed, then the transient fallback ran into
timestep too small). With the default relative tolerance instead of 1e-4 every sample converges,
and the fourteen load cells on WL0 and the two Q latches now start from a set state as well.
All 150 samples then ran at the five corners.

## Bitlines swing almost fully before sense enable
Not a functional failure, but far from the error budget. The detector, done latch and SAE
driver take 220 to 460 ps (t_drv) while a cell discharges its 24 fF bitline at 2 to 4 mV/ps,
so the bitline is nearly at VSS when SAE rises (split 931 to 1072 mV over the corners, `make
budget` on commit 566e417). Reads are correct and the write pulse is long, but the read
energy and access time are higher than they need to be. A shorter SAE path is the next step
for the read path.

## Preset names lost on the extracted array
The first pattern run on the extracted array stopped at once with an `.ic` syntax error: the
extracted fb_array is flat, so a cell's storage node `xr5c3/q` is the net `xr5c3_q` there, and
signoff does not rename `.ic` nodes below an instance of a block it does not list (flare_bank).
The generator now writes the flat names (`xdut.xarr.xr5c3_q`), and every bench that presets the
array counts the storage nodes at their preset level before the first access (`preset_held`),
with an own row requiring all 512.

## Split bench took minutes a sample on the extracted array
With the whole extracted array in the split bench (about 2,300 devices and 5,500 coupling
capacitors) the default sparse solver spent over four minutes of CPU in the operating point
alone. KLU brought a sample at ss, -40 C to about 50 s. The bench now also stops at 4.5 ns
instead of 6 ns, since nothing is measured after the sense amplifiers have resolved.

## Write-slack samples lost their preset at ss, -40 C
In 9 of 30 mismatch samples every operating-point method failed, and ngspice fell back to a
transient operating point, which drops the `.ic` preset. The target cell then started out
already written, so the write proved nothing. A shunt of 1e12 ohm on every node
(`rshunt`, 1 pA per volt, far below any device current in the write) lets the operating point
converge in all 60 samples, and the bench checks that its preset held; a lost preset gives a
clearly negative slack.

## Whole-macro operating point
With plain Newton iterations first, the operating point of the preset macro spent about half
of its time failing before gmin stepping started. `.option noopiter` goes to gmin stepping
directly and halved it (28 s to 13 s at tt on the extracted array, measured on the active deck).

## Positive hold at the pins, and WE sampled twice
The setup and hold bench, run on the first cut's fb_ctrl at ss, 1.08 V, -40 C, found a hold of
+0.264 ns on A0 and D0, +0.236 ns on WE and +0.213 ns for a write whose inputs arrive just after
a read's edge. The clock reached the flops through about six stages, the data through two, and
the data-clock gate and the WE flop sampled WE at different times. The address and data buffers
now have two long-channel stages (L = 0.7 um) and CE and WE two at L = 0.4 um, and the WE flop
takes the data-clock gate's latched enable. The same bench then gives -0.242 ns.

## Setup and hold bench spent its time in operating points
Plain Newton did not converge on the bench at ss, -40 C, even with starting guesses and 400
iterations, and gmin stepping cost about 20 s a run over eight runs. Each run now starts with
`uic` from `.ic` values on the control latches and the column, and the input waveforms are
changed with `alter` instead of a reload. The bench still takes about 21 CPU-minutes a corner,
the longest of the block benches.

## Split samples stuck in the operating point
In the first CI run with the extracted array, some mismatch samples of the split bench at tt
spent over three minutes in gmin stepping (sample 3 had not left it when the run was
stopped), where the nominal run takes about 5 s. A shunt of 1e12 ohm on every node (`rshunt`)
brought sample 3's operating point to 11 s; 1 pA per volt is nothing against the cell currents.
It did not cure the bench. In the next clean-clone run the split samples still took 83 s on
average and up to 292 s, against about 40 s for a nominal run, almost all of the excess in the
operating point of samples at ss and sf, -40 C, and the bench alone took 208 of the run's CPU
minutes. Tried on single slow samples by hand, without a fix: skipping gmin stepping for source
stepping (faster on some samples, failed outright on sf sample 1 after two minutes), starting
guesses on every bitline, sense-amplifier node and wordline (31 s instead of 11 s on one sample,
3.3 minutes on another), and `uic` (the transient cannot start from the preset alone). This is
the largest open item of CI's CPU time.

## Pattern bench stopped at ss, -40 C on the Q load
In the clean-clone run the pattern bench at ss, -40 C stopped at 402 ns with "timestep too
small" on the internal node of a Q load. The load had been cut down to the kit flop's D input
stage, whose output node then carried only two drain junctions. A 1 fF capacitor now stands for
the three other drains and the wire of that net, and the whole-macro decks carry the same
1e12 ohm shunt as the split bench. In the same run ten split samples passed the bench's
5-minute limit in their operating points; the limit is now 15 minutes.

## noopiter made the split's slow samples slower
In the second clean-clone run, with the shunt in place, split sample 21 at tt sat in gmin
stepping for over ten minutes and samples 6 and 14 at ss for three to six. The same operating
points without `noopiter`, where gmin stepping starts from the failed Newton iterations, took
77 s, 30 s and 24 s; the slowest sample found, sf sample 1, took 4.5 minutes that way. The
split deck no longer sets `noopiter`; the whole-macro decks keep it, because there it halved the
nominal operating point. Starting guesses on the bitlines and sense-amplifier nodes brought sf
sample 1 to 37 s, but were not tried on the others.

Follow-up: with the periphery's nominal operating point as `.nodeset` on all 309 of its nodes
(benches/split_op.txt, written by benches/gen_op.py from a nominal tt run, scaled to each
corner's VDD), the operating point of the four slowest samples found (tt 3 and 21, ss 6, sf 1)
took about 10 Newton iterations and no gmin stepping; each whole sample took 22 to 25 s of one
core instead of 1.5 to 10 minutes, and split and droop came out equal to five digits with the
runs without nodesets (hand runs of those four decks, outside signoff). Every sample still
checks that all 512 preset storage nodes held.

## Whole-macro operating points in gmin stepping, and a truncated node list
The whole-macro decks (pattern, unique, access, active, standby) set `noopiter` and spent about
a minute of every run in gmin stepping: 339 iterations and 58 s of the 11-minute pattern run at
tt (ngspice's own accounting, hand run of the signoff deck). They now take the macro's nominal
operating point as `.nodeset` on its 635 periphery nodes (benches/macro_op.txt, written by
benches/gen_op.py from the pattern bench at tt), and no `noopiter`. Hand runs of the 22
whole-macro decks at their corners and temperatures, cut to the first 31 ns, reached their
operating points in 13 to 32 Newton iterations with no gmin stepping, and every one counted all
512 preset storage nodes held.
On the way, the first macro_op.txt held names cut short (xdut.xctrl.xcyc for
xdut.xctrl.xcyc.gckb): ngspice's `print` truncates long column heads, and every deck stopped on a
.nodeset syntax error. gen_op.py now reads the names and values from an ASCII raw file, and the
split file lost a stray line for the time axis.


## Model: the replica bitline ran ahead of the transistors
The model's first replica bitline took its capacitance from a ramp of RBL with only its own
precharge, write driver and sense amplifier, as the budget bench has it. At tt it put RBL 0.2 V
lower than the split bench at the detector's trip, so the trip came early. Two loads were
missing or wrong. The detector's gate hangs on RBL and its output swings the other way while
RBL falls, about 4 of the line's 20 fF. And the sense amplifier's latch nodes sit behind the
isolation devices, so they load a falling line less the faster it falls: the ramp gave 15 fF
at 12 V/ns, and the budget's 200 mV in 1 ns gives 24 fF. The high bitline's droop behaves the
same way (the coupling looked like 3.4 fF for a 0.4 ns fall and 5.4 fF for a 1.2 ns fall, and
is zero in DC), so it is no capacitance either. The model now takes each line's charge against
its voltage, and the droop against the low bitline, along the discharge it predicts, in a run
of the extracted array cut to row 0, column 15 and the replica column, with the timing core on
RBL and RWL. A first run with straight ramps gives the shape for the second. At tt the split at
the trip then came within 0.3% of the split bench (study runs at tt outside signoff).

## Model: the column run split the bitline pair before its ramp
In the model's column run the released precharge kicked the floating BLB15 17 to 21 mV above
BL15, which its source held at VDD, and the sense amplifier's path pulled the two together
during the ramp; at ss the wordline was also still falling when the ramp began. The droop and
the bitline's charge both carried these currents. In a read both bitlines are kicked alike.
The ramp now starts 1 ns after the wordline pulse is switched off, BL15 and RBL start from
BLB15's kicked level, and the run checks that the wordlines are down. At ss, -40 C the split at
SAE went from 2.9% to 1.5% below the split bench and the split at the trip from 1.0% below to
2.4% above (`signoff sim ... model --corner ss_1v08_m40C`, before and after).

## Bitcell fault for the model: a narrow pull-down stays far from the limit
With both pull-downs at the access width (0.30 um), the read SNM lobes at fs, 1.08 V, 105 C fell
from about 165 mV to 143 and 136 mV with a sigma of 14.6 mV, still 6.6 sigma above the 40 mV
floor, and the model's bit failure came out at 10^-10.9 (band up to 10^-6.8), under the 3.9 ppm
that 256 bits at 99.9% allow. The read SNM hardly depends on the pull-down at this corner (even
0.15 um leaves 123 mV without mismatch), so no pull-down slip reaches the limit. The planted
fault draws the pull-ups with the pull-down's width and length (0.46/0.13 um) instead: the
write margin at sf, 1.08 V, -40 C falls from about 300 mV to 188 mV (sigma 20 mV) and the bit
failure to 10^-1.2. The narrow pull-down did move the model's agreement rows, because its swept
cell no longer matched the drawn array: the split at the trip came out 19.5% off at fs. Both
from `signoff sim ... model` in patched copies of the tree.

## Sense-amplifier outputs moved 384 mV in writes
The isolation devices were driven by SAE alone, so they stayed on through every write. The
latch node on the driven side followed its bitline down to about |Vtp|, and its output inverter
lifted SQ or SQB to 384 mV at sf, 1.08 V, -40 C (active bench), a third of the way to the Q
latch's threshold. The isolation devices now have their own gate, ISO, which fb_ctrl_timing
makes from SAEB and the latched WE: ISO rises with SAE in a read and stays high through a
write. The largest output in writes is now 0.39 mV at the same corner (own row
`sa_quiet_in_writes`, at most 10% of VDD).

## CE sampled twice
The cycle latch took CE, and the data-clock gate took CE and WE again two gates later, so a CE
edge close to CLK could open one gate and not the other. The data-clock gate now takes the cycle
latch's node with WE, and the WE flop the data-clock gate's node. A late CE can then only turn a
write into a read or clock the data flops with no cycle, both harmless. The setup and hold
bench's CE searches now check the data clock too, and at ss the data clock sets the CE setup:
0.84 ns, up from 0.65 ns, against the 1.0 ns allowed.

## Droop during SAE read a stored value
The split bench measured the bitlines at SAE into vectors named bl15, blb15, bl14 and blb14. In
ngspice's control language such a vector hides the node of the same name, so the later line that
looked for extra droop during SAE's rise took the minimum of a constant and printed 0 at every
corner, whatever the waveform did. The values at SAE are now named bl15_sae and so on, and a
known-answer test feeds the measure a dip during SAE's rise in either column. The real figure
is negative (the high bitline recovers while ISO cuts the latch off), so the conclusion held.

## Pattern at ss stopped at the first falling clock edge
After the clock gates got their latch node as a port, benches/macro_op.txt still named the old
inner nodes (xcyc.l, xgckd.l), which ngspice ignores with a warning, and had no value for the
new nodes (CELAT, WELAT, ISO). In the clean-clone CI run of commit 3542fc7 the pattern bench at
ss_1v08_m40C then stopped at 21.1 ns with "timestep too small" at the clock buffer's inner node,
while every other whole-macro run passed. The operating-point files were regenerated with
benches/gen_op.py from the tt runs of the same commit (pattern from that CI run, split from
`make budget` on commit 810af84, whose periphery is the same), and the first 40 ns of the same
ss deck then ran through.

## make tails ran past its time limit
The first `make tails` (2,000 samples at each of two corners, on commit 60e34e7) ran each
corner's ten chunks of 200 seeds one after the other in one process, about ten samples a minute,
and signoff stopped the bench at its 120 minutes with about 1,200 samples done. model/tails.py
now runs the chunks side by side, each in its own folder (TAIL_JOBS, four by default), and the
run on commit 0d7cca9 took 39 minutes 27 s with eight processes.

## Co-simulated controller gave wrong macro inputs above bit 31
The first co-simulation top had one 41-bit output vector. ngspice's Verilator shim read the bits
above bit 31 wrongly, so on a small deck of the top alone CE, WE, A3 to A0 and D15 to D13 came
out stuck or wrong while the low bits were right. The top now has two output vectors of 22 and
19 bits (macro pins, then the flags and the serialiser's word), and `make cosim` fails if
Verilator's port order changes.

## Co-simulated pattern ran twice as long
ngspice cuts its truncation tolerance (trtol) from 7 to 1 in any deck that holds XSPICE devices,
which doubled the time points of each access: over the first 52 ns the pin-driven deck took 281
points, the same deck with one adc_bridge 497 and the co-simulated deck 542. The runs took 789 s
at tt and 1060 s at ss, against at most 520 s before. The pattern deck sets xtrtol to 7, the
tolerance of every other whole-macro bench (313 points), and its runs take 442 to 560 s. The
first round at trtol 1 gave the same 256 bits and no flag error at tt, ss and ff.

## Energy bench found no fb_ctrl helper cells
The energy deck's first run stopped with "unknown subckt" for fb_ctrl_inv. The deck instantiates
a copy of fb_ctrl with its pin receivers on their own supply, and signoff supplies
spice/fb_ctrl.spice only to decks that use fb_ctrl itself. benches/gen_energy.py now copies the
whole file with fb_ctrl renamed, so its helper cells come along.

## Configuration chain stopped or lost bits at large time steps
The first chain and one-pixel decks ran with TMAX 0.5 ns. At most corners the transient stopped
with "timestep too small" a few nanoseconds after an SCLK edge, always named at the SCLK input
(the kit buffer's inner node, SCLK or the generator's SCLKB), and where it ran through, storage
pairs flipped within a single time step. In the one-pixel deck at tt a slave's nodes went from 0
and 1.2 V to 0.88 and 0.07 V in one 0.42 ns step while its access devices were off, and in the
chain at ff 6 to 18 of the 32 bits came back wrong. The same one-pixel deck at 0.1 ns read back
every bit. Tried and dropped: the trapezoidal rule (which left point-to-point ringing on the
SCLK nodes), gear, KLU, rshunt at 1e9 to 1e12 ohm, xmu 0.4, trtol 1, estimated wire capacitance
on every storage and buffer node, TMAX 0.2 and 0.25 ns, and forced breakpoints every 0.1 ns
around each edge (right at the three corners tried, but 700 s a run). The chain and one-pixel
decks now run gear at TMAX 0.1 ns; all five corners read back every bit, at about 7 CPU-minutes
a chain run, more than the few minutes aimed at.

## Runs stopped at the SCLK input
With the generator's two input gates, and later 5 fF of wire, as the kit buffer's only load, runs
stopped at random corners with "timestep too small" named at the SCLK nodes (the buffer's inner
node, SCLK or the generator's SCLKB), even at TMAX 0.1 ns: one of the 73 crossing runs on commit
707386f and, in a sweep of the one-pixel deck over the five corners and five crossings, one of
ten runs with 5 fF and two of ten with 100 ohm alone. The generator alone on its wires never
stopped, and adding capacitance inside the generator made the first time point fail, so the
cause was not found. With an estimated 100 ohm and 20 fF of wire from the column end's buffer to
the generator, all ten conditions ran through; the decks now carry that wire.

## Register pairs left at their metastable point
Without a preset, the operating point left the pairs that no bench writes (the pair bench's
load stage, every pair of the standby bench) balanced at mid-rail; the transient then stopped
with "timestep too small" when a written pair flipped or at the first PHI1 edge. Every pair of
every register bench is now preset with .ic, and the chain and one-pixel benches count the
presets that held.

## Standby currents rang under the trapezoidal rule
Over the long steps of the 1 ms stops, the trapezoidal rule left the supply currents ringing
between time points, which moved the standby averages at tt by 1.5%. The standby deck runs gear.

## C_RBL 6.6% over C_BL with the detector in the replica slice
With the detector moved into the replica column's slice, the budget bench gave C_RBL 32.3 fF
against C_BL 30.3 fF at tt, over the 5% that replica timing allows: RBL carried the detector's
gate and about 0.9 fF more wire, and no bitline has either. The replica slice's write driver is
always off, so its RBL-side device now goes to VSS instead of RBL, and C_RBL is 3.7% over C_BL.

## Shorted dummy gates gave the sense amplifier a systematic offset
The dummy gates at the ends of the latch pair's rows were first drawn as transistors with source
and drain on one net, which LVS drops. The extraction then gave each dummy's diffusion to its
latch node unevenly, and the extracted amplifier showed -4.4 mV of mean offset against +0.06 mV
for the schematic. The dummies now stand on field oxide and extract as nothing (-0.06 mV).

## Decoder supply straps joined only through the well
The decoder's two VDD and two VSS straps first matched in LVS only because they met through the
well and the substrate, which signoff's well check refused. Two Metal3 bars join the VSS straps,
and the VDD straps meet on the well tie above the rows.

## Decks stopped on a nodeset of a renamed node
Every time a leaf's netlist changed (schematic to extracted, then the replica slice's write
driver), the whole-macro and split decks stopped with ".nodeset syntax error" on the stored
operating points, because some stored nodes no longer existed. benches/split_op.txt and
benches/macro_op.txt are regenerated by benches/gen_op.py after every netlist change.

## Model split error rose to 11% when ISO moved ahead of SAE
With ISO two stages ahead of SAE the model's split at SAE fell 8 to 11% short of the split
bench (ff 11.2%, over the 10% row). The model took the sense amplifier's coupling and its
capacitance on the bitline up to SAE, while the bench cuts both off at ISO, about 80 ps
earlier. Freezing the droop at ISO's VDD - 0.4 V point left 11.7% at tt, 105 C; at ISO's first
tenth it left 11.2% at ff, because the low bitline still discharged with the amplifier's nodes
on it. The column run now ramps BL15 a second time with ISO high, and the model continues the
low bitline on that charge curve from ISO's rise: 0.2 to 1.7% at the five corners.

## Wordline probes read nets that no longer existed
In the clean-clone CI run of commit 4bd7df5 the active bench counted no wordline pulse at any
corner (`wl_pulses_min` 0), while every read and write was right. Its probes, behavioural
sources outside the macro, read v(xdut.wl0) to v(xdut.wl15), but since the core became a level
of its own the wordlines are xdut.xcore.wl0 and so on, and a probe of a missing net reads 0 V
without an error. The probes now name the core's nets, and a test checks them in the deck.

## Write-slack samples lost their operating point
In the same run 4 of the 30 write-slack samples at ss, -40 C stopped with "timestep too small"
in the transient operating point after every gmin and source stepping had failed; with the
schematic periphery all had run. Without noopiter the same sample still failed. The deck now
starts from the nominal operating point (benches/write_slack_op.txt, written by gen_op.py), and
all 30 samples ran.

## The write-driver fault went uncaught once the slices were drawn
The planted fault narrowed the devices of spice/fb_wdrv.spice, but the benches now simulate
the extracted fb_column, so the fault changed nothing and was not caught (CI run of 4bd7df5).
The patch now draws the slice's driver diffusion at 0.15 um; write slack at sf nominal is then
-2446 ps.

## The chain bench timed out on a slower host
In the clean-clone CI run of commit ec354ad the benches took 1.6 to 2 times as long as in that of
c1517a3 (532 against 285 CPU-minutes of user time, 8 cores, no circuit or deck changed), and the
five pixcfg_chain runs passed their 15-minute time-out, so their five rows gave no value. Alone
on the idle host, `signoff sim` of the chain at tt took 861 s and met all five rows. The chain's
time-out is now 30 minutes, as the pattern bench's; no deck or limit changed.
