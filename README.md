# FLARE-BANK

FLARE-BANK is a 16-word by 16-bit single-port SRAM for the end of a pixel column, built in IHP
SG13G2 from sg13_lv devices only. It buffers hits while the serialiser is busy: each word holds
one hit's 8-bit leading-edge and 8-bit trailing-edge time-stamps. One access, a read or a write,
is done in each cycle of the 50 MHz clock, from 1.08 to 1.32 V and from -40 to 105 C.

The read path is self-timed by a replica bitline. Four hard-wired replica cells discharge RBL,
which carries exactly a column's load, while the selected cells discharge their bitlines. When
RBL has fallen far enough, a done latch ends the wordline pulse and, in a read, fires the sense
amplifiers. The timing therefore follows the cell current over process, supply and temperature.


## Block diagram

```
 CLK CE WE A[3:0] D[15:0]
  |   |  |    |      |
+-v---v--v----v------v-------------------------------+
| fb_ctrl: input buffers and flops, clock gates,      |<-------- RBL (detector)
|          done latch, WLEN, WEN, PCHB, SAE (reads),  |                 ^
|          Q latches and drivers                      |                 |
+---+-------------+---------+-----------+-------------+                 |
    | AL[3:0]     | WLEN    | PCHB      | WEN, DL[15:0]                  |
+---v-------------v--+ WL  +v-----------v-----------------------------+  |
| fb_rowdec          |====>| fb_array: 16 x 16 fb_bitcell              |  |
| 2+2 predecode,     |     | fb_replica: 16 hard-wired cells, RBL -----+--+
| NAND2 + INV driver |RWL=>| fb_precharge x16, fb_wdrv x16             |
+--------------------+     +-------------------+-----------------------+
                                               | BL/BLB x16     SAE
                                        +------v------+
                                        | fb_sa x16   |--> SQ/SQB --> Q latch --> Q[15:0]
                                        +-------------+
```

## Results

All figures come from the schematic (hand-written SPICE with estimated wire loads); nothing is
drawn or extracted yet. Each names the run that made it: `sim BENCH CORNER` stands for
`signoff sim signoff/flare_bank.toml BENCH --corner CORNER`, with the rows' own mismatch samples
where they have them.

RESULTS_TABLE

## Running it

```
 make            # main job: checkerboard pattern at tt, prints every word read back
 make test       # tests: pytest, then signoff run on signoff/flare_bank.toml, then signoff/pending
```

The project needs the sign-off command `signoff` (installed on the design machines and in CI),
ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy and pytest
(`.ci/run` installs the last two). Only a last line of SIGNOFF PASS from `signoff run` is signed
off. Until then every unmet row and every part not built stands in `signoff/pending`, which
`make test` prints.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared by array and periphery |
| CLK | in | 50 MHz; inputs are sampled at its rising edge |
| CE | in | 1 starts an access in this cycle, 0 leaves the macro idle |
| WE | in | 1 writes D into word A, 0 reads word A onto Q |
| A3..A0 | in | word address |
| D15..D0 | in | write data (D15..D8 leading edge, D7..D0 trailing edge) |
| Q15..Q0 | out | the last word read; changes only in a read |

## Cycle

CLK rises and the input flops take CE and WE. The address flops are clocked by CYC, which is
CLK gated by CE, and the data flops by CLK gated by CE and WE, so idle cycles clock nothing.
CYC turns precharge off at once and, after a delay that covers the address flops and the
predecoder, raises WLEN, one wordline and RWL. The replica cells pull RBL down; the detector
sets the done latch, which ends WLEN and, in a read only, raises SAE. The sense amplifiers
isolate themselves from the bitlines and resolve, and their two outputs set or reset the Q
latch. Precharge restarts once done is set, the far end of RWL is low and, in a read, SAE is up.
Done, SAE and CYC clear only when CLK falls, so no second access can start in one cycle and Q
moves only in a read.

## Layout of the repository

| path | content |
|---|---|
| spice/ | one block a file: fb_bitcell, fb_array, fb_replica, fb_rowdec, fb_precharge, fb_wdrv, fb_sa, fb_ctrl, and the top level flare_bank |
| benches/ | ngspice testbenches; the whole-macro decks are written by `benches/gen_decks.py` |
| tools/margin.py | butterfly-curve margin extractor used by the SNM bench |
| tests/ | pytest tests; `tests/cases/` holds the inputs the project writes |
| signoff/ | `flare_bank.toml` (benches, cells, own rows), the locked limits, and `pending` |
| doc/ | error budget, design review findings, design failures |

## Testbenches

Whole-macro benches preset every cell with `.ic` to the inverse of what they will write, give
one CE-low clock edge first, launch the inputs from kit flip-flops (sg13g2_dfrbp_1) on the
bench clock, and load each Q with a kit flip-flop input and 5 fF. The clock comes through a kit
buffer. The macro has its own supply source, so the current figures exclude the bench cells.

| bench | circuit | figures |
|---|---|---|
| pattern | whole macro: 16 checkerboard writes then 16 reads | bits_correct, rbl_drop_at_wlen_mv, each word read |
| unique | whole macro: 16 writes of data unique to each address, 16 reads | bits_correct |
| access | whole macro: word 15 and word 0 of opposite data, read 0 then 15, for data 0 and 1 | t_access_ns (slowest Q bit) |
| snm | fb_bitcell, two half-cell curves, then tools/margin.py | read_snm_mv (smaller lobe) and both lobes |
| wm | fb_bitcell, each bitline swept down in turn | write_margin_mv (smaller direction) and both |
| offset | fb_sa with 20 fF bitlines, real SAE driver, Q latch loads; bisection | sa_offset_mv |
| split | two far columns, replica column, real timing core, decoder and drivers with full loads | bl_split_mv, sa_resolved, V_det, t_drv |
| standby | whole macro after four writes; CLK stopped low, then high | i_standby_ua (the worse) |
| active | whole macro, alternating writes and reads, two idle cycles | i_active_ua, wordline pulses a cycle, Q hold |
| budget | single cells, leaking cells, a swept column and RBL | I_cell, I_rep, I_leak15, C_BL, C_RBL |

## CPU time

CPU_TABLE

## What is not built yet

The drawn and extracted array, the Python yield model, the SystemVerilog pointer controller
with its cocotb bench, its reset test, its OpenROAD flow and its co-simulation with the
transistor bench, the four planted faults, the inverse-pattern make target, the datasheet and
the per-pixel configuration register are not built. Each stands in `signoff/pending`, as do the
setup and hold search bench and the write-slack bench of the design review.
