# FLARE-BANK

FLARE-BANK is a 16-word by 16-bit single-port SRAM for the end of a pixel column, built in IHP
SG13G2 from sg13_lv devices only. It buffers hits while the serialiser is busy: each word holds
one hit's 8-bit leading-edge and 8-bit trailing-edge time-stamps. One access, a read or a write,
is done in each cycle of the 50 MHz clock, from 1.08 to 1.32 V and from -40 to 105 C.

The read path is self-timed by a replica bitline. Four hard-wired replica cells discharge RBL,
which carries exactly a column's load, while the selected cells discharge their bitlines. When
RBL has fallen far enough, a done latch ends the wordline pulse and, in a read, fires the sense
amplifiers. The timing therefore follows the cell current over process, supply and temperature.

The datasheet, doc/datasheet.md, gives the ports, the cycle and pin timing, every figure at
every corner, the energy by block and the main curves.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0]
  |   |  |    |      |
+-v---v--v----v------v-------------------------------+
| fb_ctrl (schematic): input buffers and flops,       |<----------- DET
|   clock gates, done latch, WLEN, WEN, PCHB, ISO,    |               ^
|   SAE (reads), Q latches and drivers                |               |
+---+-------------+---------+-----------+-------------+               |
    | AL[3:0]     | WLEN    | PCHB, WEN, ISO, SAE, DL[15:0]            |
+---v-------------v--+-------v---------------------------------------+ |
| fb_core (drawn)    |                                               | |
| fb_rowdec    WL    | fb_array: 16 x 16 fb_bitcell, and fb_replica,  | |
| 2+2 predecode, ===>| 16 hard-wired cells on RBL                    | |
| NAND2 + INV   RWL  +-----------------------------------------------+ |
| drivers, with  ===>| fb_column x 16: fb_precharge, fb_wdrv, fb_sa   | |
| predecoders below  | fb_column_replica: RBL's periphery, detector --+-+
+--------------------+-------------------+---------------------------+
                                         | SQ/SQB[15:0] --> Q latches --> Q[15:0]
```

## Results

The core (array, row decoder and column slices) is drawn (see Layout) and passes the kit's DRC
and LVS, as does each of its leaves. Every bench that holds part of the core simulates the
extracted leaves (capacitance only), joined by spice/fb_core.spice; the control block fb_ctrl
and the configuration register are schematics, which is why signoff prints "met on the
schematic" for most rows (given here as met). The "From" column says what each row simulates.
The table is signoff's own `spec/table.md` from `.ci/run` on a clean clone of commit c1517a3,
with that column added. That run ended SIGNOFF PASS for all three configurations: every row
below is met, the goals and the four planted faults of the macro's configuration pass, the
array's own configuration (DRC, LVS, array standby 0.74 uA, the layout fault) passes, and the
core's (DRC and LVS of the core and of each drawn leaf, core standby 1.70 uA at ff 1.32 V
105 C, area 3,890.7 um2) passes. Every part of the specification is built and
`signoff/pending` is empty. Against the run of commit ca2edf3 with the schematic periphery,
the drawn slices add about 6 fF to each bitline: access at ss, 1.08 V, 105 C went from 2.75 to
3.19 ns and active current at tt from 78.5 to 91.7 uA, both still inside their limits. The
split and access rows leave out the wordline's poly resistance, which extraction does not
see; the error budget counts it (Wordline lag, below).

| Row | Limit | Worst | Unit | Where | Status | From |
|---|---|---|---|---|---|---|
| 16 checkerboard writes then 16 reads at 50 MHz, typical corner: bits read back correctly | at least 256 | 256 | bits | tt_1v20_27C | met | extracted core, schematic control |
| 16 checkerboard writes then 16 reads at 50 MHz, every corner: bits read back correctly | at least 256 | 256 | bits | tt_1v20_27C | met | extracted core, schematic control |
| read access, clock edge to data out, at 1.08 V and both ends of the temperature range | at most 5 | 3.1864 | ns | ss_1v08_m40C temp=105 vdd=1.08 | met | extracted core, schematic control |
| read static noise margin at 1.08 V, mean of 50 mismatch samples | at least 40 | 151.36 | mV | ff_1v32_105C vdd=1.08, mean of 50 samples | met | schematic |
| read static noise margin at 1.08 V, sigma of 50 mismatch samples | at most 125 | 7.9227 | mV | ff_1v32_105C vdd=1.08, sigma of 50 samples | met | schematic |
| write margin at 1.08 V (highest bitline voltage that still flips the cell), mean of 50 samples | at least 150 | 290.61 | mV | sf_1v08_m40C vdd=1.08, mean of 50 samples | met | schematic |
| write margin at 1.08 V, sigma of 50 mismatch samples | at most 232 | 17.342 | mV | ss_1v08_m40C vdd=1.08, sigma of 50 samples | met | schematic |
| replica-timed bitline split at sense enable, smallest over cell, replica and sense-amplifier mismatch | at least 0 | 869.82 | mV | sf_1v08_m40C sample 8 | met | extracted core, schematic timing core |
| sense-amplifier input offset, sigma of 30 mismatch samples | at most 216 | 5.5357 | mV | ff_1v32_105C, sigma of 30 samples | met | extracted sense amplifier |
| standby current, clock stopped, fast corner, 1.32 V, 105 C | at most 30 | 3.0642 | uA | ff_1v32_105C | met | extracted core, schematic control; CLK stopped low, and stopped high after a write |
| active current at 50 MHz, alternating read and write, typical corner, 1.2 V, 27 C | at most 100 | 91.671 | uA | tt_1v20_27C | met | extracted core, schematic control |
| model against transistors: bitline split at sense enable, absolute error | at most 10 | 1.6606 | % | ff_1v32_105C | met | model, from block runs on the extracted leaves and schematic cells |
| model-predicted macro yield, slow corner, 1.08 V, 105 C | at least 99.9 | 100 | % | ss_1v08_m40C temp=105 | met (stretch) | model, from block runs on the extracted leaves and schematic cells |
| self-checking cocotb bench of the pointer controller around a functional SRAM model: failed tests | at most 0 | 0 | tests | tt_1v20_27C | met | RTL |
| Icarus reset test of the pointer controller: outputs unknown after reset | at most 0 | 0 | outputs | tt_1v20_27C | met | RTL |
| pointer controller after the stock OpenROAD flow: setup slack at the slow and fast corners | at least 0 | 6.6352 | ns | tt_1v20_27C | met | routed block |
| pointer controller after the stock OpenROAD flow: hold slack at the slow and fast corners | at least 0 | 0.1541 | ns | tt_1v20_27C | met | routed block |
| pointer controller after the stock OpenROAD flow: routing violations | at most 0 | 0 | violations | tt_1v20_27C | met | routed block |
| drawn 16x16 array with its replica column: area | no limit | 1990.6 | um2 | the bounding box of fb_array | measured (stretch) | layout |
| pointer controller after the stock OpenROAD flow: core area | no limit | 9812.3 | um2 | tt_1v20_27C | measured (stretch) | routed block |
| pattern bench, co-simulated controller: cycles in which full or empty differs from the sequence, of the 34 sampled | at most 0 | 0 | cycles | tt_1v20_27C | met | extracted core, schematic control |
| setup at the pins, worst of CE, WE, A0 and D0 over both edges, at a 10% push-out of the captured output | at most 1 | 0.83964 | ns | ss_1v08_m40C temp=105 | met | extracted slices and decoder, schematic cells and control |
| hold at the pins, worst of CE, WE, A0, D0 and a write whose WE, A0 and D0 arrive just after a read's edge; positive means the input must stay after CLK | at most 0 | -0.15846 | ns | ff_1v32_105C temp=-40 | met | extracted slices and decoder, schematic cells and control |
| setup and hold bench: column 0's storage nodes at their preset level just before the first active edge, the fewest of its runs | at least 32 | 32 | nodes | ss_1v08_m40C temp=-40 | met | extracted slices and decoder, schematic cells and control |
| configuration register, four pixels at the far end of a 64-pixel column: PRBS7 bits shifted in at 20 MHz, held with the clocks stopped, and read back on SOUT at fixed clock counts | at least 32 | 32 | bits | tt_1v20_27C | met | schematic |
| configuration register: outputs within 10% of VDD of the loaded bit from CFGEN's rise to its fall, clocks stopped | at least 32 | 32 | outputs | tt_1v20_27C | met | schematic |
| configuration register: outputs that leave the level CFGEN low forces (MASK high, the rest low) by more than 10% of VDD while bits shift through with CFGEN low | at most 0 | 0 | outputs | tt_1v20_27C | met | schematic |
| configuration register clocks at the far end of the column: the rising phase passes 0.2 V after the falling phase is below 0.2 V, smallest gap over every edge | at least 0 | 2.0768 | ns | ff_1v32_105C | met | schematic |
| configuration register chain bench: storage nodes at their preset level just before the first shift | at least 128 | 128 | nodes | tt_1v20_27C | met | schematic |
| configuration register, one pixel at the far end of a 64-pixel column: 8 PRBS7 bits shifted in and read back on SOUT, 16 shifts at 20 MHz | at least 8 | 8 | bits | tt_1v20_27C | met | schematic |
| one-pixel readback bench: storage nodes at their preset level just before the first shift | at least 32 | 32 | nodes | tt_1v20_27C | met | schematic |
| 16 writes of data unique to each address ({~A, A, ~A, A}) then 16 reads: bits read back correctly | at least 256 | 256 | bits | tt_1v20_27C | met | extracted core, schematic control |
| RBL below VDD at the start of any wordline pulse in the pattern run | at most 50 | -10.349 | mV | fs_1v08_105C | met | extracted core, schematic control |
| Q bits that move during a write or an idle cycle | at most 0 | 0 | bits | tt_1v20_27C | met | extracted core, schematic control |
| wordline pulses in each active cycle, fewest | at least 1 | 1 | pulses | tt_1v20_27C | met | extracted core, schematic control |
| wordline pulses in each active cycle, most | at most 1 | 1 | pulses | tt_1v20_27C | met | extracted core, schematic control |
| wordline pulses in idle cycles | at most 0 | 0 | pulses | tt_1v20_27C | met | extracted core, schematic control |
| wordlines above VDD/2 at the same time | at most 1 | 1 | wordlines | tt_1v20_27C | met | extracted core, schematic control |
| highest sense-amplifier output (SQ or SQB of any bit) in a write cycle, as a share of VDD | at most 10 | 0.44441 | % | ff_1v32_105C | met | extracted core, schematic control |
| sense-amplifier input offset, mean of 30 mismatch samples | at least -5, at most 5 | -1.1758 | mV | ff_1v32_105C, mean of 30 samples | met | extracted sense amplifier |
| split bench: both far columns (data 0 and data 1) resolved correctly, in every sample | at least 2 | 2 | reads | tt_1v20_27C sample 1 | met | extracted core, schematic timing core |
| split bench: ISO above VDD - 0.4 V when SAE passes 0.3 V, margin, in every sample | at least 0 | 110.77 | mV | ff_1v32_105C sample 11 | met | extracted core, schematic timing core |
| split bench: SBL less SBLB of the two far columns when ISO reaches VDD - 0.4 V, smallest over cell, replica and sense-amplifier mismatch | at least 0 | 228.11 | mV | ss_1v08_m40C sample 21 | met | extracted core, schematic timing core |
| SAE fall after the slowest Q bit has moved, in both reads of the access bench | at least 0 | 7.9289 | ns | ss_1v08_m40C temp=105 vdd=1.08 | met | extracted core, schematic control |
| pattern bench: storage nodes at their preset level just before the first access | at least 512 | 512 | nodes | tt_1v20_27C | met | extracted core, schematic control |
| unique bench: storage nodes at their preset level just before the first access | at least 512 | 512 | nodes | tt_1v20_27C | met | extracted core, schematic control |
| access bench: storage nodes at their preset level just before the first access | at least 512 | 512 | nodes | tt_1v20_27C temp=-40 vdd=1.08 | met | extracted core, schematic control |
| standby bench: storage nodes at their preset level just before the first access | at least 512 | 512 | nodes | ff_1v32_105C | met | extracted core, schematic control |
| active bench: storage nodes at their preset level just before the first access | at least 512 | 512 | nodes | tt_1v20_27C | met | extracted core, schematic control |
| split bench: storage nodes at their preset level before CYC rises, in every sample | at least 512 | 512 | nodes | tt_1v20_27C sample 1 | met | extracted core, schematic timing core |
| standby bench: Q bits right in the read after a write and 10 us with CLK stopped high, then 60 ns low | at least 16 | 16 | bits | ff_1v32_105C | met | extracted core, schematic control |
| write slack, the smallest of 30 samples of cell and replica mismatch (about 2 sigma out, not the tail cell): wordline fall after the flipped storage node crosses VDD/2 | at least 0 | 725.06 | ps | sf_1v08_m40C sample 15 | met | extracted slices and decoder, schematic cells and control |
| write slack, mean of 30 samples of cell and replica mismatch | at least 0 | 768.94 | ps | sf_1v08_m40C, mean of 30 samples | met | extracted slices and decoder, schematic cells and control |
| write slack, sigma of 30 samples of cell and replica mismatch | at most 200 | 23.023 | ps | ss_1v08_m40C, sigma of 30 samples | met | extracted slices and decoder, schematic cells and control |
| write slack bench: the replica timing ends the wordline pulse within the run, in every sample | at least 1 | 1 | pulses | sf_1v08_m40C sample 1 | met | extracted slices and decoder, schematic cells and control |
| write slack without mismatch, the row that the planted write-driver fault is aimed at | at least 0 | 768.46 | ps | sf_1v08_m40C | met | extracted slices and decoder, schematic cells and control |
| model against transistors: wordline rise to SAE, absolute error | at most 10 | 3.3729 | % | ff_1v32_105C | met | model, from block runs on the extracted leaves and schematic cells |
| model against transistors: bitline split at the detector's trip, absolute error | at most 10 | 0.84402 | % | fs_1v08_105C | met | model, from block runs on the extracted leaves and schematic cells |
| model-predicted bit-failure probability at 1.08 V (read SNM, write margin, split against offset), as log10: at most 3.9 ppm | at most -5.408 | -14.797 | log10 | sf_1v08_m40C | met | model, from block runs on the extracted leaves and schematic cells |
| configuration register pair: highest series voltage on the low write input that still flips the pair, smaller direction, mean of 30 mismatch samples | at least 0 | 324.2 | mV | sf_1v08_m40C, mean of 30 samples | met | schematic |
| configuration register pair: write margin, sigma of 30 mismatch samples | at most 216 | 22.398 | mV | sf_1v08_m40C, sigma of 30 samples | met | schematic |
| configuration register pair: static noise margin with its access devices off and the driver holding the opposite data, smaller state, mean of 30 mismatch samples | at least 0 | 433.38 | mV | fs_1v08_105C vdd=1.32, mean of 30 samples | met | schematic |
| configuration register pair: hold margin, sigma of 30 mismatch samples | at most 132 | 16.771 | mV | fs_1v08_105C vdd=1.32, sigma of 30 samples | met | schematic |
| configuration register: one pixel's supply current with the shift clocks stopped, the worse of PHI1 and PHI2 held high | at most 0.15 | 0.082545 | uA | ff_1v32_105C | met | schematic |

| figure | value | run |
|---|---|---|
| read SNM, mean - 4 sigma (goal, at least 40 mV) | 119.7 mV | same run, goal met |
| write margin, mean - 4 sigma (goal, at least 150 mV) | 221.2 mV | same run, goal met |
| smallest split over offset sigma (goal, at least 5) | 157.1 (869.8 mV over 5.54 mV) | same run, goal met |
| smallest latch-node split over offset sigma (goal, at least 5) | 41.2 (228.1 mV over 5.54 mV) | same run, goal met |
| write slack, mean - 5 sigma of 30 samples (goal, at least 0 ps) | 653.8 ps | same run, goal met |
| access time at tt, 1.08 V | 2.48 ns at 105 C, 2.42 ns at -40 C | same run, `spec/values.csv` |
| array standby current, ff, 1.32 V, 105 C, extracted array alone | 0.74 uA (limit 30), 512 storage nodes at their preset | same run, `signoff run signoff/flare_bank_array.toml`: DRC no violation, LVS 1632 devices and 52 ports match, the layout fault caught, SIGNOFF PASS |
| core standby current, ff, 1.32 V, 105 C, flat extraction of the core alone | 1.70 uA (limit 30), 512 storage nodes at their preset | same run, `signoff run signoff/flare_bank_core.toml`: DRC no violation and LVS match for fb_core (2,184 devices, 61 ports), fb_rowdec, fb_column, fb_column_replica and fb_sa; area 3,890.7 um2; SIGNOFF PASS |
| planted write-driver fault (tests/faults/wdrv_min_width.patch, drawn into the slice) | write slack -2445.7 ps at sf, caught by write_slack_nominal | same run |
| planted bitcell fault (tests/faults/bitcell_pullup_as_pulldown.patch) | bit failure -1.21 log10 at sf 1.08 V -40 C, caught by model_bit_failure | same run |
| planted logic fault (tests/faults/ctrl_full_late.patch) | 5 of 8 cocotb tests fail, caught by controller_bench | same run |
| configuration register pair: write margin at sf 1.08 V -40 C and hold margin at fs 1.32 V 105 C, mean - 5 sigma of 30 samples (goals, at least 0 mV) | 212.2 mV and 349.5 mV | same run, goals met |
| planted register fault (tests/faults/pixcfg_master_phase.patch) | 1 of 8 bits read back at every corner, caught by pixcfg_one_readback | same run |
| pattern bench, CLK pin to the A0 and D0 pins (controller launch through d_cosim's bridges and kit buffers) | 211 ps (ff) to 289 ps (ss) | same run, `spec/pattern/<corner>/run.log` |
| pointer controller: setup and hold slack, slow / fast corner, 5% derate | setup 6.635 / 7.411 ns, hold 0.367 / 0.154 ns; 307 cells (52 flops) | same run, `spec/ctrl_flow/tt_1v20_27C/command.log` |
| sense-amplifier output in writes, sf, 1.32 V, 105 C | 0.042% of VDD (0.55 mV) | `make crossings` on commit b2d4c15, clean tree (doc/corner_crossings.md); spice/ is unchanged since |
| setup and hold, ss 1.32 V -40 C and ff 1.08 V 105 C | setup 0.518 and 0.582 ns, hold -0.164 and -0.243 ns | the same crossings run |

The setup row rose from 0.65 to 0.84 ns (CE at ss 1.08 V, both temperatures) when the data-clock
gate took the cycle latch's held CE, so that CE is sampled at one latch, and the CE searches
began to check the data clock as well as CYC (design review, fourth section, D6). It is within
its 1 ns, with 0.16 ns left.

The split is far above the error budget's nominal 180 mV, because the bitlines are almost fully
discharged when SAE rises; doc/error_budget.md explains why and what comes next.

## Running it

```
 make            # main job: builds the array and the co-simulation, runs the pattern bench at tt, prints the hits
 make test       # tests: pytest, then signoff run on both configurations, then signoff/pending
```

The main job runs the pattern bench, in which the pointer controller writes sixteen checkerboard
hits into the transistor macro and the serialiser reads them back, and ends with a table of the
sixteen hits as the column wrote them and as the serialiser received them, read from the run's
log (`tools/hit_table.py`). `make CORNER=ss_1v08_m40C` runs it at another corner. The table
only shows the words; the rows of `make test` judge them. In the CI run of commit d81d6c7 the
pattern run at tt shows 0xAAAA and 0x5555 in turn, written and received alike.

The project needs the sign-off command `signoff` (installed on the design machines and in CI),
ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`,
default /opt/eda/bin/python3) for the layout script, Verilator and Icarus Verilog for the
controller's co-simulation and benches, OpenROAD, Yosys and the stock OpenROAD flow under
`$FLOW_HOME` for the controller's flow, and Python 3 with numpy, scipy (the model), cocotb and
pytest (`.ci/run` installs these four and checks for the tools). The decks name the kit's
standard cells without including them; signoff supplies them from the kit under `$PDK_ROOT`.
Recorded runs outside CI: `make crossings`, `make budget`, `make tails` and `make inverse`
(doc/corner_crossings.md, doc/error_budget.md, doc/tails.md, doc/inverse_pattern.md), and
`make energy` and `make plots` (needs matplotlib) for doc/datasheet.md. `make model CORNER=...`
runs the model at one corner. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. Until then every unmet row and every part not built stands in `signoff/pending`, which
`make test` prints.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared by array and periphery |
| CLK | in | 50 MHz; inputs are sampled at its rising edge (setup at most 1.0 ns, hold at most 0 ns at the pins) |
| CE | in | 1 starts an access in this cycle, 0 leaves the macro idle |
| WE | in | 1 writes D into word A, 0 reads word A onto Q |
| A3..A0 | in | word address |
| D15..D0 | in | write data (D15..D8 leading edge, D7..D0 trailing edge) |
| Q15..Q0 | out | the last word read; changes only in a read |

## Cycle

CLK rises and the clock gates close on CE and on CE and WE. The address flops are clocked by
CYC, which is CLK gated by CE, and the data flops by CLK gated by CE and WE, so idle cycles clock
nothing. Each input is sampled at one latch. CE is taken only by the cycle latch, and the
data-clock gate takes that latch's node with WE. WE is taken only by the data-clock gate's
latch, and the WE flop takes that latch's node. A CE edge too close to CLK can then at worst
turn a write into a read. The input buffers carry two long-channel stages, so an input edge
reaches the flops and gates later than the clock. The setup and hold bench shows the hold at the
pins negative at ss 1.08 V and ff 1.32 V, each at -40 and 105 C, and the corner crossings add
ss 1.32 V -40 C and ff 1.08 V 105 C (doc/corner_crossings.md).
CYC turns precharge off at once and, after a delay that covers the address flops and the
predecoder, raises WLEN, one wordline and RWL. The replica cells pull RBL down; the detector,
in the replica column's slice, sets the done latch, which ends WLEN and, in a read only, raises
SAE. ISO is taken from the done latch two stages ahead of SAE, so it cuts the sense amplifiers
off from the bitlines before their tails conduct; they resolve, and their two outputs set or
reset the Q latch. In a write ISO rises as soon as the WE flop has taken the write, and stays
high until CLK falls, so the driven bitline never reaches the latch nodes and both outputs stay
low. ISO is low whenever CLK is low, so the latch nodes rest on the precharged bitlines between
accesses and cannot drift while the clock stops. Precharge restarts once done is set, the far
end of RWL is low and, in a read, SAE is up.
Done, SAE and CYC clear only when CLK falls, so no second access can start in one cycle and Q
moves only in a read. The cycle latch is the CE clock gate's own latch, which holds CE through
the high phase; since done cannot clear while CYC is high, the access cannot restart and no
separate one-shot on the clock edge is used.

## Layout of the repository

| path | content |
|---|---|
| spice/ | one block a file: fb_bitcell, fb_array, fb_replica, fb_rowdec, fb_precharge, fb_wdrv, fb_sa, the column slices fb_column and fb_column_replica, the drawn core fb_core, fb_ctrl, and the top level flare_bank; the per-pixel configuration register fb_pixcfg and its clock generator fb_pixcfg_clk |
| layout/ | klayout.db scripts (GDS into build/gds/): `fb_array.py` draws the cell and tiles the array, `fb_rowdec.py` the row decoder, `fb_column.py` the sense amplifier and the two column slices, `fb_core.py` assembles the core by abutment; `plot.py` writes the layout PNGs in doc/ |
| benches/ | ngspice testbenches; the decks that hold the array are written by `benches/gen_decks.py` (the energy deck by `gen_energy.py`, the register's decks by `gen_pixcfg.py` and `gen_pixcfg_standby.py`), their starting operating points (`*_op.txt`) by `benches/gen_op.py`; `crossings.py` runs the corner crossings; `cosim/` holds the pattern bench's logic and `ctrl/` the controller's cocotb bench and reset test |
| tools/ | `margin.py`, the butterfly-curve margin extractor used by the SNM bench; `hit_table.py` for the main job's table; `datasheet_tables.py` and `datasheet_plots.py` for doc/datasheet.md |
| rtl/ | `fb_fifo_ctrl.sv`, the pointer controller |
| flow/ | the controller through the stock OpenROAD flow: `run_flow.py`, `config.mk`, `constraint.sdc`, `corner_timing.tcl` |
| model/ | the yield model (`flare_bank_model.py`), its signoff command (`run_model.py`) with its decks, and `tails.py` for `make tails` |
| tests/ | pytest tests; `tests/cases/` holds the inputs the project writes |
| signoff/ | `flare_bank.toml` (the macro: benches, cells, own rows, the circuit, register and logic faults), `flare_bank_array.toml` (the drawn array: DRC, LVS, array standby, the layout fault), `flare_bank_core.toml` (the assembled core and each drawn leaf: DRC, LVS, core standby, area), the locked limits, and `pending` |
| tests/faults/ | the planted faults, each a patch whose first lines say it is a deliberate test bug |
| doc/ | datasheet (with its plots in doc/plots/), error budget, design review findings, design failures, corner crossings, margin tails, inverse pattern, layout pictures |

## Layout

`layout/fb_array.py` draws the cell under the kit's ordinary logic rules and tiles the array.
Each half of the cell is one vertical strip, with the pull-down and access devices in line and
the pull-up beside them in a central n-well; the six devices are mirror images about the cell's
centre line and share the same poly lines. Only the cross-coupling wires are not mirrored,
because two wires that swap sides must cross once: Q crosses in Metal1 and the other gate runs
under it in poly. The cell is 4.40 x 1.38 um (6.07 um2). Odd rows are flipped in y and odd
columns in x, so bitline and VSS contacts are shared across cell edges. Wordlines run in poly
and are contacted at the decoder edge; bitlines, VDD and VSS run in Metal2. A tap row at the top
and bottom of the array holds the well and substrate ties.

The replica column sits past column 15, where the wordlines stop. Its BLB-side track is tied to
VDD, rows 0 to 3 are the active replica cells and the rest are idle. RWL enters at the decoder
edge in Metal3 along the lower tap row and climbs the replica column in Metal2. It crosses the
array with a wordline's load but not its resistance: a wordline is one poly line of 541 squares
(about 3.7 kohm at tt), RWL a few tens of ohms of metal. The far end of a wordline lags RWL by
12 to 20 ps at 50% of its rise, a share of the error budget (doc/error_budget.md, Wordline
resistance). Extraction is capacitance only, so the split and access rows leave this lag out.
The GDS is built into build/gds/ by `make gds` and never committed.

![cell](doc/fb_bitcell.png)

![array](doc/fb_array.png)

### The core

fb_core holds everything but the control: the array, the row decoder on its left and a column
slice under each column and under the replica column. `layout/fb_core.py` only places the
leaves and labels the core's ports on their pins; every wire between leaves is made by
abutment. The array's bitlines, VDD tracks and VSS edges run in Metal2 down through its lower
tap row to its edge, where the slices pick them up.

| leaf | size (um) | drawn as |
|---|---|---|
| fb_array | 76.15 x 26.14 | cells in mirror, replica column at the far end, tap rows above and below |
| fb_rowdec | 12.0 wide, over the rows and 18 um down beside the slices | the NAND2 and driver of two rows in each 2.76 um slot; the replica row, the predecoders and the address inverters below; the 24 gates that load RWL like a wordline in the lower tap-row band |
| fb_column | 4.40 x 15.56 | write driver, precharge and data inverter, then fb_sa; WEN, PCHB, ISO and SAE cross it in Metal3, so abutted slices form the lines; D, SQ and SQB leave at the bottom edge |
| fb_column_replica | 4.40 x 15.56 | the same devices on RBL with WEN, D, ISO and SAE low, the RBL-side write-driver device on VSS instead of RBL, and the RBL detector |
| fb_sa | 4.40 x 10.80 | each NMOS of the latch pair as two 2 um fingers in a common-centroid ABBA arrangement with the tail row between the halves and dummy gates on field oxide at the row ends; the PMOS pair and the isolation devices mirrored about the slice's centre line, BL and BLB wired alike |

The slices are mirrored like the cells. The replica slice sits 0.10 um past column 15, as the
replica column does, and reaches back over the gap with PCHB and its rails. The dummy gates of
the sense amplifier stand on field oxide: drawn as shorted transistors, they gave the two latch
nodes unequal diffusion in the extraction and a systematic offset of -4.4 mV.

The detector's gate hangs on RBL, which no bitline has, so the replica slice connects the
RBL-side device of its (always off) write driver to VSS instead. With that, the budget bench
gives C_RBL 3.7% above C_BL at tt (30.3 fF), inside the 5% that replica timing allows.

The core is 3,890.7 um2 against a target of 4,000 um2. It passes the kit's DRC and matches
spice/fb_core.spice in LVS (2,184 devices, 61 ports), and so does each leaf on its own
(signoff/flare_bank_core.toml). The macro's benches simulate the extracted leaves, joined by
spice/fb_core.spice, because a flat core would hide the bitlines and wordlines that the model
and the budget bench drive; the core's standby runs on its flat extraction.

![core](doc/fb_core.png)

## Testbenches

Whole-macro benches simulate the extracted leaves of the core with the control as a schematic. They preset every
cell with `.ic` to the inverse of what they will write, count the storage nodes that sit at
their preset just before the first access (`preset_held`, which must be 512), and give one
CE-low clock edge first. That edge clocks none of the gated flops, so the flops' starting
guesses stand until the first active edge. The clock and every input come from kit buffers fed
by timed sources; each input changes half a period before the edge that takes it, clear of
setup and hold, which have their own bench. In the pattern bench the pointer controller drives
the pins instead, through d_cosim's bridges and the same kit buffers, so they change 0.21 to
0.29 ns after the CLK pin's edge, as a kit flop's output would; its Q inputs are taken behind the
same loads. Each Q is loaded by the D input stage of a kit flop
(sg13g2_dfrbp_1, its three input devices as the kit draws them) and 5 fF. The macro has its own
supply source, so the current figures exclude the bench cells.

| bench | circuit | figures |
|---|---|---|
| pattern | whole macro driven by the pointer controller in d_cosim: the column's 16 checkerboard hits until full, then 16 reads by the serialiser until empty | bits_correct (right at the Q pin and as received), flag_errors and flag_cycles, rbl_drop_at_wlen_mv (signed: negative while RBL is above VDD), preset_held, launch_min_ps and launch_max_ps (CLK pin to the A0 and D0 pins), hit_written_N and hit_received_N |
| unique | whole macro: 16 writes of data unique to each address, 16 reads | bits_correct, preset_held |
| inverse | whole macro, driven at the pins: cells preset to the checkerboard, 16 writes of its inverse, 16 reads (`make inverse`, not in CI) | bits_correct, preset_held, rbl_drop_at_wlen_mv |
| energy | the active bench's cycles with the array and its column periphery, the row decoder, the control and the pin receivers each on its own supply source (`make energy`, not in CI) | i_vdda_ua, i_vddr_ua, i_vddc_ua, i_vddi_ua, i_total_ua, energy_cycle_pj |
| access | whole macro: word 15 and word 0 of opposite data, read 0, then 15, then 0 | t_access_ns (slowest Q bit, both edges), sae_q_margin_ns |
| standby | whole macro: writes and a read, then CLK held high for 10 us after a write, low for 60 ns, and a read whose every bit differs from Q | i_standby_ua (the worse of CLK high after a write and CLK low), idle_read_bits |
| core_standby | the flat extraction of the core alone, inputs idle, a checkerboard preset (signoff/flare_bank_core.toml) | i_standby_ua |
| active | whole macro, alternating writes and reads, two idle cycles | i_active_ua, wordline pulses a cycle, Q hold, sa_write_max_mv and sa_write_max_pct (largest SA output in writes) |
| split | the extracted core (array with the replica column, decoder, every column slice and the replica slice) with the real timing core; reads columns 15 and 14 against 15 cells of the opposite data | bl_split_mv, sa_resolved, V_det, t_drv, droop_at_sae_mv, iso_margin_mv, latch_split_mv |
| write_slack | one column of schematic cells with the real write path and replica timing, the other columns as loads | write_slack_ps (rows on its smallest sample, mean and sigma), wl_closed, pulse and flip times |
| setup_hold | fb_ctrl, fb_rowdec, the replica column and one column; bisection on CE, WE, A0 and D0, both edges, and a write just after a read; CE is checked on CYC and on the data clock | setup_ns, hold_ns (hold positive means the input must stay after CLK), preset_held |
| snm | fb_bitcell, two half-cell curves, then tools/margin.py | read_snm_mv (smaller lobe) and both lobes |
| wm | fb_bitcell, each bitline swept down in turn | write_margin_mv (smaller direction) and both |
| offset | fb_sa with 20 fF bitlines, SAE and ISO from fb_ctrl_timing's driver stages, Q latch loads; bisection to 0.12 mV | sa_offset_mv |
| budget | single cells, leaking cells, and BL15 and RBL of the extracted array swept down with column 15's slice and the replica slice | I_cell, I_rep, I_leak15, C_BL, C_RBL |
| array_standby | the extracted array alone, bitlines held by their precharge, wordlines low | i_standby_ua, preset_held |
| wl_rc | fb_rowdec driving WL0 as 16 sections of the kit's salicided poly resistor with 16 cells, beside RWL and a one-node copy of WL0 | the far end's lag behind RWL and the near end, the split the far cell loses |
| model | command bench (model/run_model.py): cell and replica sweeps, a cut of the extracted array, the detector-to-SAE chain, the nominal split deck, and the snm, wm and offset decks under mismatch at 1.08, 1.20 and 1.32 V | split_error_pct, interval_error_pct, trip_split_error_pct, bit failure and macro yield with their bands |
| tails | command bench for `make tails`: many mismatch samples of the snm and wm decks | doc/tails.md |

The offset bench holds both bitlines near VDD, at half the error budget's smallest split, which
is where an offset could decide a read. In today's macro the low bitline is close to VSS when
SAE rises, so there the split is far larger than any offset.

## Yield model

`model/flare_bank_model.py` predicts the read split, the bit-failure probability and the macro
yield from block runs at one corner, which `model/run_model.py` makes through signoff as the
command bench `model`. The split follows the column's real discharge, because the bitlines are
far from linear at sense enable. The selected cell's current, swept against wordline and
bitline voltage on a schematic cell, less the leakage of the fifteen unselected cells, is
integrated into the bitline's charge curve from the wordline's rise. The charge curve comes from
a cut of the extracted array (row 0, column 15 and the replica column) discharged along the
predicted waveform, since the sense amplifier's nodes behind the isolation devices load a fast
discharge less than a slow one. RBL is integrated the same way under its four replica cells,
and a run of the detector, done latch and SAE driver on that predicted RBL gives the trip and
SAE times. Nothing is read from the split bench, which the model runs only to compare with.

A bit fails when its read SNM falls below 40 mV, its write margin below 150 mV, or its split
below its sense amplifier's offset, the floors of the specification at 1.08 V; the three terms
are added as a union bound, and the macro yield is that of 256 bits. The two SNM lobes and the
two write directions are each fitted as a joint Gaussian, and the offset as a Gaussian, with
95% bands on each mean and sigma from the sample count. At 1.08 V the model draws the snm, wm
and offset decks with the seeds and counts of the locked rows (50, 50 and 30), so its SNM and
write-margin samples are the rows' own; its offset search stops at 1.9 mV instead of the
bench's 0.12 mV. At 1.20 and 1.32 V it draws 20, 20 and 10, with wider bands. `make tails`
compares the fitted tails with 2,000 counted samples (doc/tails.md). On commit 0d7cca9, at
fs 1.08 V 105 C and sf 1.08 V -40 C, the band of the fit to CI's 50 samples holds the counted
share at 10%, 1% and 0.1% for both margins at both corners; no sample of the 4,000 falls below
either floor (smallest read SNM 113.2 mV at fs, smallest write margin 226.0 mV at sf). The
count therefore checks the fit only down to a share of 0.1%, about 3.1 sigma; the bit-failure
figures at the floors remain the fit's extrapolation. The run took 39 minutes 27 s of wall time
and 264 CPU-minutes, eight ngspice processes at a time (two corners, four chunks of 200 seeds
each).

The model at each corner where CI runs it, from the same clean-clone run of commit d81d6c7
(`spec/model/<corner>/command.log`); every figure but the CPU time is the same as in the run of
commit 6ded3fb. The errors are absolute, against that corner's own
nominal split run; the rows allow 10%. The bit-failure figures are log10 of the probability
from the fitted Gaussians' tails, far beyond anything 50 samples count, so they rank the corners
and supplies rather than state a rate; the band's upper end at 1.08 V takes the 95% ends of
each mean and sigma. The yield of 256 bits is 100% to the printed digits at every corner.

| corner | split error (%) | interval error (%) | split at the trip, error (%) | bit failure at 1.08 / 1.20 / 1.32 V (log10, band's upper end at 1.08 V) | macro yield at the corner's supply, band's lower end (%) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 2.73 | 2.58 | 1.82 | -32.6 / -54.9 / -60.3 (-20.3) | 100 (100) | 293 |
| ss_1v08_m40C | 1.53 | 1.99 | 2.35 | -16.8 / -33.7 / -57.3 (-10.4) | 100 (100) | 274 |
| ss_1v08_m40C at 105 C | 2.04 | 1.70 | 1.24 | -33.9 / -55.9 / -61.4 (-21.2) | 100 (100) | 285 |
| ff_1v32_105C | 4.74 | 3.76 | 1.55 | -21.6 / -25.7 / -25.1 (-13.5) | 100 (100) | 265 |
| sf_1v08_m40C | 1.67 | 1.71 | 1.48 | -14.8 / -31.4 / -54.2 (-9.2) | 100 (100) | 282 |
| fs_1v08_105C | 2.66 | 2.40 | 1.67 | -22.5 / -28.1 / -28.5 (-14.0) | 100 (100) | 279 |

The largest of the three terms sets each figure (`snm_fail_*`, `write_fail_*` and
`sense_fail_*` in the same logs). At ff and fs the read SNM term sets it at every supply and
changes little with it (-21.6, -25.7 and -25.1 at ff); at ss and sf, -40 C, the write-margin term
sets it at 1.08 V and it falls steeply as the supply rises. The split against the offset is the
smallest term everywhere, below -115.

## Pointer controller

`rtl/fb_fifo_ctrl.sv` turns the macro into a 16-deep FIFO between the column and the
serialiser (ports and cycle in doc/datasheet.md). It keeps a write and a read pointer with one
bit more than the address, so equal addresses tell full from empty, and registered full and
empty flags. A write and a read asked for in the same cycle go to the write while there is room;
the refused read sees rd_ready low and asks again, and the pointers move only on an accepted
request. An accepted request sets the macro's CE, WE, A and D at its edge, the macro takes them
at the next, and a read's Q is taken at the edge after that.

| bench | what it runs | figures |
|---|---|---|
| ctrl_bench | cocotb on Icarus (`benches/ctrl/`): the controller around a functional model of the macro (writes at the edge, Q changes 5 ns after a read's edge and holds otherwise, X on CE, WE, or on A and D with CE high flagged), checked after every edge against a reference queue; directed cases and 20,000 random accepted requests from a fixed seed | failures, tests, transactions |
| ctrl_reset | Icarus (`benches/ctrl/reset_test.sv`): every output bit checked for x or z at nine points in and after reset, with every input known but Q | unknown_outputs, output_bits_checked, unknown_before_reset (must be above 0, or the test could not see an x) |
| ctrl_flow | `flow/run_flow.py`: the stock OpenROAD flow for ihp-sg13g2 to a routed and filled block, then `flow/corner_timing.tcl` on the final database and its parasitics, one corner at a time, with a 5% derate | setup_slack_ns, hold_slack_ns (worst of slow and fast), route_violations, core_area_um2, cell_count |

The flow's SDC (`flow/constraint.sdc`) gives the macro's pins the macro's own promises: an output
delay of 1.0 ns (setup) and 0 ns (hold) on CE, WE, A and D, and an input delay of 5.0 ns (the
access time) on Q, with 0 ns as its minimum. The column and serialiser sides get 30% of the
period each way. The flow's `make lvs` fails as installed, so the script stops at the routed
block and does not run it; the block's GDS and LVS are not part of the specification. The
planted logic fault, `tests/faults/ctrl_full_late.patch`, computes full from the pointers before
the edge instead of after it, so full rises one cycle late and a write into a full buffer
overwrites the oldest word; the cocotb bench must fail on it.

In the pattern bench the same controller drives the transistor macro through ngspice's d_cosim.
`make cosim` compiles `benches/cosim/fb_pattern_top.sv` (the controller, a column that offers
the sixteen checkerboard hits and a serialiser that reads once it sees full) with Verilator
through `ngspice vlnggen` into build/cosim/.

## Per-pixel configuration register

Each pixel of the matrix holds eight configuration bits in `fb_pixcfg`: a 4-bit threshold trim
(TRIM3..TRIM0), the mask flag (MASK) and the enables of the pixel's calibration circuit (CAL),
amplifier output monitor (AMON) and comparator output monitor (CMON). The registers of a column
form one shift register, loaded serially from the column end while the chip is initialised and
then held with the shift clocks stopped. `fb_pixcfg_clk` at the column end makes the two phases
from one shift clock.

Each bit is a master-slave stage of two storage pairs, the same cross-coupled pair written
through two NMOS access devices as the array's cell. The master is written while PHI1 is high,
the slave while PHI2 is high. A pair is never loaded by the pair it writes: it drives the next
pair's access devices and its configuration output through two inverters of its own, because two
bare pairs joined through access devices fight to a draw. The pair is never read, so its
pull-down can stay at minimum width, and its pull-up is long (0.15/0.3 um) so that the driver
wins a write at sf, -40 C. Every NMOS is at minimum length, which leaks least in this kit, and
the PMOS are long, which cuts their leakage to about a third. The storage is static, so the
clocks may stop with either phase high. The register has no reset.

CFGEN gates the outputs. While it is low, MASK is held high and every other output low, whatever
the register holds, so the bits passing through during a load never unmask a pixel or switch a
monitor. CFGEN comes low from the chip's power-on reset and rises after the last shift.

| port | direction | meaning |
|---|---|---|
| SIN | in | serial data from the previous pixel (or the column end), taken while PHI1 is high |
| SOUT | out | serial data to the next pixel's SIN, changing while PHI2 is high |
| PHI1, PHI2 | in | the two non-overlapping shift phases from fb_pixcfg_clk |
| CFGEN | in | 1 lets the register drive the outputs, 0 masks the pixel |
| TRIM3..TRIM0, MASK, CAL, AMON, CMON | out | configuration, stages 7 to 0; TRIM3 is shifted in first |
| VDD, VSS | supply | 1.08 to 1.32 V |

| port of fb_pixcfg_clk | direction | meaning |
|---|---|---|
| SCLK | in | shift clock, up to 20 MHz |
| PHI1 | out | high while SCLK is high, after PHI2 has been low for about 3 ns |
| PHI2 | out | high while SCLK is low, after PHI1 has been low for about 3 ns |

A column's load shifts its bits in with CFGEN low, last pixel's TRIM3 first; after 8 x 64
shifts the clock stops and CFGEN rises:

```
SCLK    __|--|__|--|__ ... __|--|_________________________
PHI1    ___|-|___|-|__ ... ___|-|_________________________   each rises ~3 ns after PHI2 falls
PHI2    --|__|-|__|-|_ ... --|__|--------------------------   (and PHI2 after PHI1), at the far end
SIN     X b0 X b1 X b2  ...  X b511 X_______________________   changes while PHI2 is high
CFGEN   ____________________________________|--------------   outputs masked until here
outputs MASK=1, rest 0 ........................X loaded bits
```

The generator is a cross-coupled pair of NOR gates with a hold stage in each feedback path. A
phase rises only after the other phase has been low at the generator's output for about 3 ns
(tt). The hold stages take their slow edges through 1.6 um long devices, because long channels
slow down when hot, as the Metal2 line does. The column line (4 mm of 0.3 um Metal2 at the kit's
maximum sheet resistance, 1.36 kohm and 1.03 pF with the access gates of 64 pixels) takes up to
about 2.4 ns of that non-overlap at its far end.

| bench | circuit | figures |
|---|---|---|
| pixcfg_chain | four pixels on the last four taps of both 64-section column wires, driven by fb_pixcfg_clk from a kit buffer; the other 60 pixels' access gates as capacitors. 32 PRBS7 bits (x^7 + x^6 + 1 from seed 0x33) shifted in at 20 MHz with CFGEN low, CFGEN raised with the clocks stopped for 200 ns, lowered again, then 31 more shifts with the complement on SIN; every pair preset to the inverse of what it will hold | bits_read_back (SOUT read 1 ns before each SCLK rise, at fixed clock counts), outputs_correct, outputs_moved and load_excursion_mv, nonoverlap_far_ns and nonoverlap_near_ns (every edge), phase_high_far_ns, preset_held |
| pixcfg_one | one pixel on tap 64 of the same wires: 8 bits in and out, 16 shift cycles, CFGEN low | bits_read_back, readback_margin_mv, preset_held |
| pixcfg_pair | a stage's master pair, written by the previous stage's slave buffers through series sources and loading its own slave and the next stage; write by a 5 us ramp of the series source in each direction, hold as the butterfly of the pair with its access devices off and the driver holding the opposite data (benches/pixcfg_hold.py with tools/margin.py) | write_margin_mv (smaller direction), hold_margin_mv (smaller state) |
| pixcfg_standby | one pixel and a copy of it with its pairs, drivers and output gates on their own supplies (derived from spice/fb_pixcfg.spice by the generator), 8 shifts, then 1 ms with PHI2 held high and 1 ms with PHI1 held high | i_pixel_ua (the worse stop) and its parts for each stop |
| blk_pixcfg_clk | the generator alone on its two loaded wires, 8 cycles (`make crossings` only) | nonoverlap_far_ns, nonoverlap_near_ns, phase_high_far_ns, i_clk_ua |

The chain and one-pixel decks run gear at a stated TMAX of 0.1 ns, because larger steps let pairs
flip within a single step (doc/failures.md). The chain therefore costs about 7 CPU-minutes a
corner alone and 9 in CI (CPU time, below), more than the few minutes aimed at.

The register's figures from the clean-clone CI run of commit ca2edf3 (schematics, with the
column's clock wires and loads estimated as above):

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| chain: bits read back on SOUT, of 32 | 32 | 32 | 32 | 32 | 32 |
| chain: outputs right with CFGEN high and the clocks stopped, of 32 | 32 | 32 | 32 | 32 | 32 |
| chain: outputs moved while shifting with CFGEN low (largest excursion) | 0 (16.0 mV) | 0 (11.8 mV) | 0 (13.8 mV) | 0 (12.1 mV) | 0 (16.5 mV) |
| far-end non-overlap, smallest over 126 edges (ns) | 2.22 | 3.20 | 2.08 | 2.39 | 3.70 |
| near-end non-overlap (ns) | 2.99 | 3.57 | 3.24 | 2.83 | 4.60 |
| far-end phase above 0.9 VDD, shortest (ns) | 19.7 | 18.8 | 19.4 | 20.0 | 17.5 |
| one pixel: bits read back, of 8 | 8 | 8 | 8 | 8 | 8 |

| figure | value | where |
|---|---|---|
| pair write margin, mean / sigma / mean - 5 sigma of 30 samples | 324.2 / 22.4 / 212.2 mV | sf 1.08 V -40 C |
| pair hold margin, mean / sigma / mean - 5 sigma of 30 samples | 433.4 / 16.8 / 349.5 mV | fs 1.32 V 105 C |
| standby a pixel, clocks stopped (target 0.15 uA) | 0.0825 uA: pairs 0.0292, drivers 0.0337, output gates 0.0197 | ff 1.32 V 105 C, PHI2 held high; PHI1 held high gives the same to 0.01% |
| planted fault (stage 3's master on PHI2) | 1 of 8 bits read back at every corner | pixcfg_one_readback |
| far-end non-overlap at the crossings, smallest | 0.74 ns | ff 1.32 V 105 C with the wire capacitance doubled (`make crossings` on commit 9bc4c35, doc/corner_crossings.md) |

The 30 pair samples reach only about 2 sigma; the goals judge mean - 5 sigma, because a 64 x 64
matrix holds about 65,000 pairs, and that tail is the Gaussian fit's extrapolation.

The register is not drawn, so its area is an estimate from device counts at the drawn array's
density (the cell is 4.40 x 1.38 um, 6.07 um2 for six devices). A pixel holds 198 devices:
16 pairs (97 um2 as cells) and 102 devices of inverters and gates, about 103 um2 at the same
density, so about 200 um2 in all. The target is half the cell area of eight kit flip-flops
(8 x 52.6 um2 / 2 = 210 um2). The inverters and gates will not pack as densely as the cell, so
whether a drawn register stays within the target is open until it is drawn.

## CPU time

The CPU minutes of each bench in the clean-clone run of commit c1517a3, on 8 cores with every
run single-threaded and no other run of the project on the machine, taken as each run's wall
time (from its deck's creation to its last file's last write). The whole `.ci/run` took 41
minutes 42 s of wall time and 285 CPU-minutes (user and system time of the whole job, GNU time),
within the 50 minutes asked for; the aim of 30 is not reached. The array's and the core's own
configurations (DRC, LVS and extraction of the array, the core and its four drawn leaves, and
the two standby benches) took under a minute together. Against the run of commit ca2edf3 with
the schematic periphery (275 CPU-minutes, 39 minutes 18 s), the extracted leaves cost most in
the split, pattern, standby and write-slack benches; the setup and hold runs took less.

| bench | runs | CPU minutes | longest run (s) |
|---|---|---|---|
| setup_hold | 4 | 45.8 | 803 |
| split | 150 | 42.1 | 22 |
| pattern (co-simulated) | 5 | 40.2 | 540 |
| pixcfg_chain | 5 | 39.3 | 482 |
| model | 6 | 27.0 | 273 |
| access | 10 | 15.7 | 110 |
| write_slack | 62 | 14.2 | 32 |
| active | 5 | 12.0 | 162 |
| offset | 150 | 11.0 | 6 |
| unique | 1 | 7.4 | 443 |
| pixcfg_pair | 60 | 6.3 | 9 |
| standby (with the 10 us idle) | 1 | 5.1 | 303 |
| snm | 250 | 2.6 | 1 |
| pixcfg_one | 5 | 2.4 | 30 |
| wm | 250 | 2.4 | 1 |
| ctrl_flow | 1 | 1.1 | 69 |
| pixcfg_standby | 1 | 0.1 | 7 |
| ctrl_bench | 1 | 0.1 | 9 |
| ctrl_reset | 1 | 0.0 | 0.4 |
| faults: bitcell_pullup_as_pulldown (model at sf) | 1 | 4.4 | 261 |
| faults: pixcfg_master_phase (one-pixel readback at every corner) | 5 | 2.4 | 29 |
| faults: wdrv_min_width (write slack at sf and ss) | 2 | 0.3 | 11 |
| faults: ctrl_full_late (cocotb bench) | 1 | 0.0 | 0.8 |
| total | | 282 | |

The chain bench is the register's cost: about 8 CPU-minutes a corner here, because its decks
need TMAX 0.1 ns (Per-pixel configuration register, above); that is more than the few
CPU-minutes a corner aimed at, and three cheaper settings failed (doc/failures.md).

The model prints its own CPU time with that of the simulators it runs (`model_cpu_s`): 255 to
271 s a corner in the run of commit ca2edf3, most of it in the 50 snm,
50 wm and 30 offset samples at 1.08 V and the nominal split deck. A timing of one model run at
ss before the bench joined the rows was made while it was built but not recorded, so the table
gives the CI runs' figures only. The flow prints its own wall and CPU time (`flow_wall_s`,
`flow_cpu_s`): 68 s and 75 s in the run of commit ca2edf3.

The recorded runs outside CI of commit d81d6c7, on its clean clone after CI: `make inverse`
took 13 minutes of wall time and 34 CPU-minutes (five runs, four at a time), `make energy` one
run of 2.4 minutes, and `make plots` 12.8 CPU-minutes (nine access runs and one split run, plus
the split run again by hand for its waveforms, about 25 s). They were not repeated for commit
ca2edf3, which changes none of the macro's blocks or decks. `make crossings` on commit 9bc4c35
(73 runs, six at a time) took 14 minutes 33 s of wall time and 45 CPU-minutes.

Where the time went was measured before cutting (ngspice's own accounting, `.option acct`, on
hand runs of signoff's decks). The whole-macro benches lost their 39 kit flops (about 900
devices) and the access bench runs five accesses instead of eight. The operating points no
longer fall back to gmin stepping: the split bench and the whole-macro benches start from the
nominal operating point of the periphery as `.nodeset` (benches/gen_op.py), which took the
split samples at ss and sf from minutes to about 20 s each and removed about a minute from every
whole-macro run (doc/failures.md). What is left is transient: a split sample spends 13 of its
20 s in 609 Newton iterations of the transient, the pattern run 520 of its 660 s in 20,500
iterations at about 25 ms each, almost all of it in evaluating the transistor models; each of
the setup and hold bench's six transients a run spends 150 of its 168 s in the model evaluation
of its 1,362 devices.
Most of the wall time is the benches' CPU time spread over 8 cores (274 CPU-minutes are 34
minutes). Signoff starts the runs in the order of the rows, the specification's first; in the run
of commit ca2edf3 the pattern runs start at once, the six model runs 13.0 minutes into the rows,
the flow at 14.7 and the four setup and hold runs between 15.2 and 17.4 minutes; those end 27.4
to 32.0 minutes into the rows.
The co-simulated pattern runs cost about what the pin-driven ones did (longest 555 s against
520 s in the run of commit 6ded3fb), because the deck keeps ngspice's truncation tolerance at
the 7 of the other benches (doc/failures.md).
Splitting the setup and hold searches into three runs a corner was tried (at ss the same setup
and hold to within 0.4 ps) and dropped: it took 17% more CPU time, and a list-scheduling
estimate with this run's run times put the end of the run no earlier.

## What is not built yet

Every part of the specification is built, and `signoff/pending` is empty. The core (array, row
decoder and column slices) is drawn and every bench simulates its extracted leaves; the control
block fb_ctrl is not drawn and is simulated as a schematic, and the wires between it and the core
carry no load (DET, the address, data and Q lines, and the line drivers' outputs up to the first
slice). The wordlines are not strapped, and their poly resistance is counted in the error budget
only. The read still fires at nearly full swing, so the isolation-lag share of the error budget
(design review M1) is not built yet. The configuration register is not drawn, so its area is an
estimate. The controller's routed block is not taken to GDS or LVS (the flow's `make lvs` fails
as installed), since the specification asks for routing and timing only.
