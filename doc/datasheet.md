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

Every figure below names where it comes from: the drawn array extracted from its layout
(capacitance only) with the periphery as schematics ("extracted array"), schematics alone
("schematic"), the Python yield model ("model"), or the controller's RTL and routed block.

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
            edge n                  edge n+1                edge n+2
              |                       |                       |
CLK   ________/‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾‾‾
CE    ==X===== 1 =====================X===== 1 =====================X== 0
WE    ==X===== 0 (read word 3) =======X===== 1 (write word 7) ======X==
A, D  ==X===== A=3 ===================X===== A=7, D ================X==
          |<-tsu->|<-th->|
Q     ================X====== word 3 =====================================
              |<-tacc->|
```

| parameter | limit | worst found | where | from |
|---|---|---|---|---|
| setup at the pins (CE, WE, A, D, both edges) | at most 1.0 ns | 0.84 ns | ss, 1.08 V, 105 C | schematic |
| hold at the pins (positive: input must stay after CLK) | at most 0 ns | -0.158 ns | ff, 1.32 V, -40 C | schematic |
| access, CLK to the slowest Q bit, at 1.08 V | at most 5 ns | 2.75 ns | ss, 1.08 V, 105 C | extracted array |

The hold at the pins is negative at every corner, so the controller's flops, which launch on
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

## Active energy

The active bench's cycles (four writes and four reads alternating at 50 MHz, every write
flipping its cells) with each block on its own supply source, at tt, 1.2 V, 27 C:

## Figures at every corner

The tables give, for each row of the specification and each of its own rows, the value nearest
the limit at each corner (over both temperatures and over every mismatch sample where the row
has them; a mean or sigma row gives that statistic). A blank cell is a corner where the row is
not run.

<!-- figures: written by tools/datasheet_tables.py; edit the script, not this part -->
<!-- end of figures -->

## Plots

The plots are drawn by `tools/datasheet_plots.py` (`make plots`) from the model and access runs
of the whole signoff run named above, and from an access sweep and one read run that `make
plots` adds.
