# FLARE-BANK datasheet

FLARE-BANK is a 16-word by 16-bit single-port synchronous SRAM in IHP SG13G2, built from sg13_lv
devices only, for the end of a pixel column. Each word holds one hit's 8-bit leading-edge and
8-bit trailing-edge time-stamps, so the double column keeps draining while the serialiser is
busy. One access, a read or a write, is done in each cycle of a 50 MHz clock, from 1.08 to
1.32 V and from -40 to 105 C. The read path is self-timed by a replica bitline: four hard-wired
replica cells discharge a bitline with exactly a column's load, and its detector ends the
wordline pulse and fires the sense amplifiers, so the timing follows the cell current over
process, supply and temperature. A SystemVerilog pointer controller turns the macro into a
16-deep FIFO between the column and the serialiser.

Every figure below names where it comes from: the drawn core's leaves extracted from their
layouts (capacitance only) with the control as a schematic ("extracted core"; the plots and the
energy table, made before the core was drawn, say "extracted array" for the array with a
schematic periphery), schematics alone ("schematic"), the Python yield model ("model"), or the
controller's RTL and routed block.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared by the array and the periphery |
| CLK | in | 50 MHz; inputs are taken at its rising edge |
| CE | in | 1 starts an access in this cycle, 0 leaves the macro idle |
| WE | in | 1 writes D into word A, 0 reads word A onto Q |
| A3..A0 | in | word address |
| D15..D0 | in | write data (D15..D8 leading edge, D7..D0 trailing edge) |
| Q15..Q0 | out | the last word read; changes only in a read, and holds through writes and idle cycles |

Each Q is specified into a kit flip-flop's D input and 5 fF of wire. The inputs expect real
edges from kit cells; the benches drive them from sg13g2_buf_2.

## Cycle and timing

The macro takes CE, WE, A and D at the rising edge of CLK. In a read, Q changes to the word read
within the access time, and the controller takes it at the next rising edge. In a write, Q
holds. An idle cycle (CE low) clocks no flop inside the macro.

```
                edge n                     edge n+1                   edge n+2
                  |                          |                          |
CLK    ___________/--------------\___________/--------------\___________/--
CE     X========== 1 ==========X=========== 1 ============X========= 0 =========
WE     X========== 0 ==========X=========== 1 ============X=====================
A, D   X======== A = 3 ========X===== A = 7, D = hit =====X=====================
        |<- tsu ->|<- th ->|
Q      ======= last word read ======X===== word 3, held through the write ======
                  |<---- tacc ----->|
```

At edge n the macro takes a read of word 3, and Q shows word 3 at most tacc later. At edge n+1
it takes a write of word 7, and Q holds. An input must be stable from tsu before each rising
edge until th after it; both are at most the values below, and a negative th means the input
may change before the edge.

| parameter | limit | worst found | where | from |
|---|---|---|---|---|
| setup at the pins (CE, WE, A, D, both edges) | at most 1.0 ns | 0.84 ns | ss, 1.08 V, 105 C | extracted slices |
| hold at the pins (positive: input must stay after CLK) | at most 0 ns | -0.158 ns | ff, 1.32 V, -40 C | extracted slices |
| access, CLK to the slowest Q bit, at 1.08 V | at most 5 ns | 3.19 ns | ss, 1.08 V, 105 C | extracted core |

The hold at the pins is negative at every corner that the setup and hold bench runs (ss,
1.08 V and ff, 1.32 V, each at -40 and 105 C) and at the two crossings of doc/corner_crossings.md;
tt and fs are not run. So the controller's flops, which launch on
the same edge with a clock-to-Q of about 0.13 ns at ff, 1.32 V, -40 C, can never give the macro
the next cycle's address. The setup, hold and access figures are those of the run named at the
figure tables below.

## The pointer controller

rtl/fb_fifo_ctrl.sv holds the write and read pointers over the sixteen words and the full and
empty flags, and issues at most one macro access a cycle. The column writes hits and the
serialiser reads them:

| port | direction | meaning |
|---|---|---|
| clk, rst_n | in | the macro's clock; asynchronous active-low reset |
| wr_req, wr_data[15:0] | in | a hit from the column |
| wr_ready | out | not full; a write is accepted when wr_req and wr_ready are both high |
| rd_req | in | the serialiser asks for a word |
| rd_ready | out | not empty, and no write accepted in this cycle |
| rd_valid, rd_data[15:0] | out | the word, for one cycle, two cycles after the read was accepted |
| full, empty | out | registered flags |
| mem_ce, mem_we, mem_addr[3:0], mem_d[15:0] | out | to the macro's CE, WE, A and D |
| mem_q[15:0] | in | the macro's Q |

A write and a read asked for in the same cycle go to the write, so the column never stalls
while there is room; the refused read sees rd_ready low and asks again. When the buffer is full
the write is refused and the read goes. The pointers move only on an accepted request. An
accepted request sets mem_ce, mem_we, mem_addr and mem_d at its edge, the macro takes them at
the next edge, and a read's Q is taken into rd_data at the edge after that, 20 ns after the
macro's edge against an access time of at most 5 ns.

The controller is checked by a cocotb bench around a functional model of the macro, by an
Icarus reset test, and through the stock OpenROAD flow for ihp-sg13g2 (README, Pointer
controller). Its SDC gives the macro's pins the macro's own promises (output delays of 1.0 ns
for setup and 0 ns for hold on CE, WE, A and D, an input delay of 5.0 ns on Q), and the
routed block is timed one corner at a time at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) standard-cell corners with a 5% derate. In the pattern bench the same controller,
compiled by Verilator, drives the transistor macro.

| figure | value | limit |
|---|---|---|
| cocotb bench: failed tests (8 tests, 21,026 accepted requests) | 0 | 0 |
| reset test: output bits unknown after reset (387 checked) | 0 | 0 |
| setup slack, slow / fast corner, 5% derate | 6.635 / 7.411 ns | at least 0 |
| hold slack, slow / fast corner, 5% derate | 0.367 / 0.154 ns | at least 0 |
| routing violations | 0 | 0 |
| cells (without fill), of them flops | 307, 52 | |
| core area | 9812 um2 | reported |

These are the figures of the clean-clone CI run of commit d81d6c7. The worst setup path runs
from wr_req to rd_ready, the combinational side path, and the hold slack is set by inputs with
a 0 ns minimum delay, which the flow repaired with hold buffers; the SPEF comes from the
platform's one extraction corner and serves both timing corners.

## Active energy

The active bench's cycles (four writes and four reads alternating at 50 MHz, every write
flipping its cells) with each block on its own supply source, at tt, 1.2 V, 27 C:

| block | current (uA) | energy a cycle (pJ) | share |
|---|---|---|---|
| array with its column periphery (cells, replica column, precharge, write drivers, sense amplifiers) | 34.2 | 0.821 | 44% |
| row decoder and wordline drivers | 6.2 | 0.149 | 8% |
| control (clock gates, flops, self-timing, Q latches and drivers) | 32.5 | 0.779 | 41% |
| pin receivers (CLK inverters, CE, WE, A and D input buffers) | 5.6 | 0.134 | 7% |
| total | 78.5 | 1.884 | |

The run is `make energy` (the energy bench, benches/gen_energy.py) on a clean clone of commit
d81d6c7, extracted array and schematic periphery. Its total, 78.5 uA, equals the active bench's
78.483 uA in that commit's CI run (the limit is 100 uA), so the split loses nothing. The bench
derives a copy of the top level and of fb_ctrl with one supply net per block, and the sources
that drive and load the pins sit on their own supply outside these figures. The control takes
about as much as the array: its clock buffers, gates and flops switch in every access, while a
write or a read moves one wordline and the bitlines of 16 columns.

## The configuration register

fb_pixcfg holds one pixel's eight configuration bits (TRIM3..TRIM0, MASK, CAL, AMON, CMON) in a
static two-phase shift register, loaded serially along the column; fb_pixcfg_clk makes PHI1 and
PHI2 from the shift clock at the column's end and drives a column of 64 pixels (README,
Per-pixel configuration register, has the ports and the loading sequence). CFGEN low holds MASK
high and the other outputs low, so a pixel is masked through every load.

| figure | value | conditions |
|---|---|---|
| shift clock | up to 20 MHz, every bit read back at every corner | chain of four pixels at the far end of the column |
| SIN | taken while PHI1 is high; change it while PHI2 is high | |
| far-end non-overlap, smallest | 2.08 ns (ff 1.32 V 105 C); 0.74 ns with the wire capacitance doubled | 0.2 V to 0.2 V, every edge |
| standby a pixel, clocks stopped with either phase high | 0.0825 uA (target 0.15 uA) | ff 1.32 V 105 C |
| pair write margin, mean - 5 sigma of 30 samples | 212.2 mV | sf 1.08 V -40 C |
| pair hold margin, mean - 5 sigma of 30 samples | 349.5 mV | fs 1.32 V 105 C |
| area a pixel | about 200 um2, an estimate from device counts at the array's cell density (not drawn) | target 210 um2 |

The figures come from the clean-clone CI run of commit ca2edf3 on schematics, with the column's
clock wires (4 mm of 0.3 um Metal2, 64 sections) and the other pixels' loads estimated, except
the doubled-wire figure, which is `make crossings` on commit 9bc4c35 (doc/corner_crossings.md).

## Figures at every corner

The tables give, for each row of the specification and each of its own rows, the value nearest
the limit at each corner (over both temperatures and over every mismatch sample where the row
has them; a mean or sigma row gives that statistic). A blank cell is a corner where the row is
not run.

<!-- figures: written by tools/datasheet_tables.py; edit the script, not this part -->

The tables are written by tools/datasheet_tables.py from `spec/values.csv` of the clean-clone CI run of commit c1517a3 (`.ci/run`, SIGNOFF PASS); edit the script, not the tables. "From" names the source: extracted core (the drawn leaves extracted, the control as a schematic), extracted slices, extracted sense amplifier, schematic, model, RTL, routed block or layout.

### Function and timing

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| 16 checkerboard writes then 16 reads at 50 MHz, typical corner: bits read back correctly | at least 256 | bits | 256 |  |  |  |  | extracted core |
| 16 checkerboard writes then 16 reads at 50 MHz, every corner: bits read back correctly | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | extracted core |
| read access, clock edge to data out, at 1.08 V and both ends of the temperature range | at most 5 | ns | 2.48 | 3.186 | 1.997 | 2.494 | 2.503 | extracted core |
| pattern bench, co-simulated controller: cycles in which full or empty differs from the sequence, of the 34 sampled | at most 0 | cycles | 0 | 0 | 0 | 0 | 0 | extracted core |
| setup at the pins, worst of CE, WE, A0 and D0 over both edges, at a 10% push-out of the captured output | at most 1 | ns |  | 0.8396 | 0.397 |  |  | extracted slices |
| hold at the pins, worst of CE, WE, A0, D0 and a write whose WE, A0 and D0 arrive just after a read's edge; positive means the input must stay after CLK | at most 0 | ns |  | -0.2433 | -0.1585 |  |  | extracted slices |
| setup and hold bench: column 0's storage nodes at their preset level just before the first active edge, the fewest of its runs | at least 32 | nodes |  | 32 | 32 |  |  | extracted slices |
| 16 writes of data unique to each address ({~A, A, ~A, A}) then 16 reads: bits read back correctly | at least 256 | bits | 256 |  |  |  |  | extracted core |
| RBL below VDD at the start of any wordline pulse in the pattern run | at most 50 | mV | -11.73 | -10.75 | -12.77 | -10.89 | -10.35 | extracted core |
| SAE fall after the slowest Q bit has moved, in both reads of the access bench | at least 0 | ns | 8.399 | 7.929 | 8.692 | 8.352 | 8.393 | extracted core |
| pattern bench: storage nodes at their preset level just before the first access | at least 512 | nodes | 512 | 512 | 512 | 512 | 512 | extracted core |
| unique bench: storage nodes at their preset level just before the first access | at least 512 | nodes | 512 |  |  |  |  | extracted core |
| access bench: storage nodes at their preset level just before the first access | at least 512 | nodes | 512 | 512 | 512 | 512 | 512 | extracted core |
| write slack, the smallest of 30 samples of cell and replica mismatch (about 2 sigma out, not the tail cell): wordline fall after the flipped storage node crosses VDD/2 | at least 0 | ps |  | 898.1 |  | 725.1 |  | extracted slices |
| write slack, mean of 30 samples of cell and replica mismatch | at least 0 | ps |  | 957 |  | 768.9 |  | extracted slices |
| write slack, sigma of 30 samples of cell and replica mismatch | at most 200 | ps |  | 23.02 |  | 18.48 |  | extracted slices |
| write slack bench: the replica timing ends the wordline pulse within the run, in every sample | at least 1 | pulses |  | 1 |  | 1 |  | extracted slices |
| write slack without mismatch, the row that the planted write-driver fault is aimed at | at least 0 | ps |  | 955.8 |  | 768.5 |  | extracted slices |

### Margins and matching

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| read static noise margin at 1.08 V, mean of 50 mismatch samples | at least 40 | mV | 206.1 | 243.7 | 151.4 | 246.5 | 152.9 | schematic |
| read static noise margin at 1.08 V, sigma of 50 mismatch samples | at most 125 | mV | 7.632 | 7.593 | 7.923 | 7.639 | 7.806 | schematic |
| write margin at 1.08 V (highest bitline voltage that still flips the cell), mean of 50 samples | at least 150 | mV | 365.2 | 302.9 | 431.3 | 290.6 | 445.4 | schematic |
| write margin at 1.08 V, sigma of 50 mismatch samples | at most 232 | mV | 17.05 | 17.34 | 16.47 | 17.14 | 16.55 | schematic |
| replica-timed bitline split at sense enable, smallest over cell, replica and sense-amplifier mismatch | at least 0 | mV | 1038 | 949.8 | 1058 | 869.8 | 950.2 | extracted core |
| sense-amplifier input offset, sigma of 30 mismatch samples | at most 216 | mV | 4.03 | 3.777 | 5.536 | 3.727 | 4.111 | extracted sense amplifier |
| sense-amplifier input offset, mean of 30 mismatch samples | at least -5, at most 5 | mV | -0.582 | -0.418 | -1.176 | -0.4805 | -0.5742 | extracted sense amplifier |
| split bench: both far columns (data 0 and data 1) resolved correctly, in every sample | at least 2 | reads | 2 | 2 | 2 | 2 | 2 | extracted core |
| split bench: ISO above VDD - 0.4 V when SAE passes 0.3 V, margin, in every sample | at least 0 | mV | 231.5 | 333.6 | 110.8 | 318.7 | 249.5 | extracted core |
| split bench: SBL less SBLB of the two far columns when ISO reaches VDD - 0.4 V, smallest over cell, replica and sense-amplifier mismatch | at least 0 | mV | 274.9 | 228.1 | 301 | 242.5 | 236.1 | extracted core |
| split bench: storage nodes at their preset level before CYC rises, in every sample | at least 512 | nodes | 512 | 512 | 512 | 512 | 512 | extracted core |

### Supply current

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| standby current, clock stopped, fast corner, 1.32 V, 105 C | at most 30 | uA |  |  | 3.064 |  |  | extracted core |
| active current at 50 MHz, alternating read and write, typical corner, 1.2 V, 27 C | at most 100 | uA | 91.67 |  |  |  |  | extracted core |
| Q bits that move during a write or an idle cycle | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted core |
| wordline pulses in each active cycle, fewest | at least 1 | pulses | 1 | 1 | 1 | 1 | 1 | extracted core |
| wordline pulses in each active cycle, most | at most 1 | pulses | 1 | 1 | 1 | 1 | 1 | extracted core |
| wordline pulses in idle cycles | at most 0 | pulses | 0 | 0 | 0 | 0 | 0 | extracted core |
| wordlines above VDD/2 at the same time | at most 1 | wordlines | 1 | 1 | 1 | 1 | 1 | extracted core |
| highest sense-amplifier output (SQ or SQB of any bit) in a write cycle, as a share of VDD | at most 10 | % | 0.3325 | 0.2582 | 0.4444 | 0.331 | 0.3211 | extracted core |
| standby bench: storage nodes at their preset level just before the first access | at least 512 | nodes |  |  | 512 |  |  | extracted core |
| active bench: storage nodes at their preset level just before the first access | at least 512 | nodes | 512 | 512 | 512 | 512 | 512 | extracted core |
| standby bench: Q bits right in the read after a write and 10 us with CLK stopped high, then 60 ns low | at least 16 | bits |  |  | 16 |  |  | extracted core |

The standby figure is measured with CLK stopped low, and with CLK stopped high after a write. With CLK stopped high after a read, the sense amplifiers stay enabled and the macro draws more. That state is not in this figure.

### Model

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| model against transistors: bitline split at sense enable, absolute error | at most 10 | % | 0.4804 | 0.2406 | 1.661 | 1.058 | 0.33 | model |
| model-predicted macro yield, slow corner, 1.08 V, 105 C | at least 99.9 | % |  | 100 |  |  |  | model |
| model against transistors: wordline rise to SAE, absolute error | at most 10 | % | 2.388 | 1.785 | 3.373 | 1.69 | 2.102 | model |
| model against transistors: bitline split at the detector's trip, absolute error | at most 10 | % | 0.309 | 0.3417 | 0.3539 | 0.02647 | 0.844 | model |
| model-predicted bit-failure probability at 1.08 V (read SNM, write margin, split against offset), as log10: at most 3.9 ppm | at most -5.408 | log10 |  |  |  | -14.8 |  | model |

### Pointer controller

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| self-checking cocotb bench of the pointer controller around a functional SRAM model: failed tests | at most 0 | tests | 0 |  |  |  |  | RTL |
| Icarus reset test of the pointer controller: outputs unknown after reset | at most 0 | outputs | 0 |  |  |  |  | RTL |
| pointer controller after the stock OpenROAD flow: setup slack at the slow and fast corners | at least 0 | ns | 6.635 |  |  |  |  | routed block |
| pointer controller after the stock OpenROAD flow: hold slack at the slow and fast corners | at least 0 | ns | 0.1541 |  |  |  |  | routed block |
| pointer controller after the stock OpenROAD flow: routing violations | at most 0 | violations | 0 |  |  |  |  | routed block |
| pointer controller after the stock OpenROAD flow: core area | no limit | um2 | 9812 |  |  |  |  | routed block |

### Configuration register

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| configuration register, four pixels at the far end of a 64-pixel column: PRBS7 bits shifted in at 20 MHz, held with the clocks stopped, and read back on SOUT at fixed clock counts | at least 32 | bits | 32 | 32 | 32 | 32 | 32 | schematic |
| configuration register: outputs within 10% of VDD of the loaded bit from CFGEN's rise to its fall, clocks stopped | at least 32 | outputs | 32 | 32 | 32 | 32 | 32 | schematic |
| configuration register: outputs that leave the level CFGEN low forces (MASK high, the rest low) by more than 10% of VDD while bits shift through with CFGEN low | at most 0 | outputs | 0 | 0 | 0 | 0 | 0 | schematic |
| configuration register clocks at the far end of the column: the rising phase passes 0.2 V after the falling phase is below 0.2 V, smallest gap over every edge | at least 0 | ns | 2.222 | 3.2 | 2.077 | 2.39 | 3.704 | schematic |
| configuration register chain bench: storage nodes at their preset level just before the first shift | at least 128 | nodes | 128 | 128 | 128 | 128 | 128 | schematic |
| configuration register, one pixel at the far end of a 64-pixel column: 8 PRBS7 bits shifted in and read back on SOUT, 16 shifts at 20 MHz | at least 8 | bits | 8 | 8 | 8 | 8 | 8 | schematic |
| one-pixel readback bench: storage nodes at their preset level just before the first shift | at least 32 | nodes | 32 | 32 | 32 | 32 | 32 | schematic |
| configuration register pair: highest series voltage on the low write input that still flips the pair, smaller direction, mean of 30 mismatch samples | at least 0 | mV |  |  |  | 324.2 |  | schematic |
| configuration register pair: write margin, sigma of 30 mismatch samples | at most 216 | mV |  |  |  | 22.4 |  | schematic |
| configuration register pair: static noise margin with its access devices off and the driver holding the opposite data, smaller state, mean of 30 mismatch samples | at least 0 | mV |  |  |  |  | 433.4 | schematic |
| configuration register pair: hold margin, sigma of 30 mismatch samples | at most 132 | mV |  |  |  |  | 16.77 | schematic |
| configuration register: one pixel's supply current with the shift clocks stopped, the worse of PHI1 and PHI2 held high | at most 0.15 | uA |  |  | 0.08255 |  |  | schematic |

### Area

| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| drawn 16x16 array with its replica column: area | no limit | um2 | 1991 |  |  |  |  | layout |

<!-- end of figures -->

### Drawn core

The core (array, row decoder, 16 column slices and the replica slice) is 3,890.7 um2 and draws
1.70 uA at ff, 1.32 V, 105 C on its flat extraction, with its inputs idle and a checkerboard
written (`signoff run signoff/flare_bank_core.toml` in the same CI run, which also finds it and
each drawn leaf DRC clean and matched in LVS).

| leaf | area (um2) |
|---|---|
| fb_array | 1,990.6 |
| fb_rowdec | 542.5 |
| fb_column (each of 16) | 73.0 |
| fb_column_replica | 73.0 |
| fb_sa (inside each slice) | 47.5 |

## Plots

The plots are drawn by `tools/datasheet_plots.py` (`make plots`) from the model and access runs
of the whole signoff run named above, and from an access sweep and one read run that `make
plots` adds.

### Read butterfly curves

![butterfly](plots/butterfly_fs_105C.png)

The 50 mismatch samples of the read SNM at fs, 1.08 V, 105 C, from the model's run at that
corner (schematic cell). The model draws its read SNM samples at fs, 105 C, where the
architecture places the worst read SNM; the smallest mean of the figure table is at ff, 1.08 V,
105 C, about 1.5 mV below fs.

### Margin distributions

![margins](plots/margin_distributions.png)

The smaller SNM lobe at fs, 1.08 V, 105 C and the smaller write direction at sf, 1.08 V, -40 C,
each over the 50 samples that CI draws, with the model's fit (the two lobes or directions as a
joint Gaussian) and the specification's floor. `make tails` checked the fit against 2,000
counted samples down to a share of 0.1% (doc/tails.md).

### A read at the slow corner

![read](plots/read_waveforms_ss.png)

Word 0 read by the split bench at ss, 1.08 V, -40 C, without mismatch, on the extracted array:
WL0 and RWL rise together, RBL falls under its four replica cells, the detector ends the
wordline and raises SAE, and SQB15 resolves; BL15 discharges while BLB15 stays near VDD. Run by
`make plots` on commit d81d6c7.

### Access time against supply and temperature

![access](plots/access_sweep.png)

CLK to the slowest Q bit at tt, extracted array, from 2.20 ns at 1.08 V and 105 C to 1.37 ns at
1.32 V and -40 C; the slowest corner (ss, 1.08 V, 105 C) gives 2.75 ns. Run by `make plots` on
commit d81d6c7.

### Bit failure and yield against supply

![yield](plots/bit_failure_yield.png)

The model's bit-failure probability (log10) and the failing share of 256-bit macros at the three
supplies at each corner, from the model's runs in the CI run of commit d81d6c7; the dotted lines
and the right panel take the pessimistic end of the fits' 95% bands. These are the Gaussian
fits' extrapolations far below anything 50 samples count, so they rank the corners and supplies
rather than state a rate.

### Layout

![array](fb_array.png)

The drawn 16 x 16 array with its replica column (layout/fb_array.py, picture by layout/plot.py).
