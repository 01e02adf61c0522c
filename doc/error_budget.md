# Read error budget

A read is correct when the bitline split at sense enable is larger than the sense amplifier's
offset. The split comes from the selected cell's current, less the leakage of the other fifteen
cells of the column, integrated over the replica-timed interval:

    dV = (I_cell - I_leak15) * t_se / C_BL,    t_se = C_RBL * V_det / (k * I_rep) + t_drv

Here I_rep is one replica cell's current, k the number of active replica cells, V_det the drop
on RBL at which the detector has switched, and t_drv the delay from the detector to SAE (done
latch and SAE driver). The table below gives this design's numbers with no mismatch, at each
corner of the specification. The currents come from single schematic cells; the capacitances,
the timing and the split come from the extracted array with schematic periphery.

## Block figures

| corner | I_cell (uA) | I_rep (uA) | I_leak15 (nA) | C_BL (fF) | C_RBL (fF) | V_det (mV) | t_rbl (ps) | t_drv (ps) | WL to SAE (ps) | split (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 74.48 | 74.48 | 0.085 | 30.27 | 31.37 | 953 | 138 | 328 | 449 | 1074 |
| ss_1v08_m40C | 40.63 | 40.63 | 0.0005 | 29.03 | 30.09 | 937 | 243 | 528 | 734 | 992 |
| ff_1v32_105C | 105.76 | 105.84 | 15.99 | 30.65 | 31.82 | 928 | 91 | 239 | 322 | 1097 |
| sf_1v08_m40C | 46.00 | 46.00 | 0.001 | 30.22 | 31.33 | 857 | 187 | 420 | 584 | 929 |
| fs_1v08_105C | 56.15 | 56.16 | 6.04 | 29.07 | 30.16 | 886 | 173 | 415 | 568 | 978 |

Every column comes from `make budget` on commit 83d1dbb (the circuits and layouts of the CI run
named in the README), which runs the budget, split and wl_rc benches in one `signoff sim
signoff/flare_bank.toml budget split wl_rc --corner CORNERS --samples 0`. Every block in these
runs but the control is extracted from its layout. The drawn slices added about 6 fF to each
bitline against the schematic periphery with its wire estimates (C_BL was 23.2 to 24.1 fF), and
t_drv grew by 17 to 56 ps; the shares of the drawn SAE line, the new ISO gate and the detector's
new place were not run apart.
The budget bench gives the first six columns: it holds one cell or one active replica cell on a
bitline at VDD for the currents, puts fifteen unselected cells with the opposite data on a
bitline at VDD for the leakage, and sweeps BL15 and RBL of the extracted array, each with its
own column slice (precharge and write driver off, sense amplifier open) or the replica slice
with its detector, from VDD down 200 mV for the capacitances (charge over swing). The split bench gives the last five: V_det is VDD less RBL
when the detector output crosses VDD/2, t_rbl runs from RWL to the detector output, and t_drv
from the detector output to SAE, all at 50% points. The split is the smaller of the two far
columns.

C_RBL is 3.6 to 3.8% above C_BL at every corner, inside the 5% that the replica timing allows.
RBL carries the same sixteen access junctions, the same precharge devices and a dummy sense
amplifier; it also carries the detector's gate and its wire, which no bitline has, so the
replica slice's write driver, which is always off, has its RBL-side device on VSS instead of
RBL.

## Shares against the budget

| share | budget | this design |
|---|---|---|
| sense-amplifier offset, abs(mean) + 5 sigma | at most 55 mV | 28.9 mV at ff (mean -1.18 mV, sigma 5.54 mV, 30 samples on the extracted fb_sa, offset rows of the clean-clone CI run of commit c1517a3); the schematic amplifier gave 7.2 mV sigma in the run of commit 6ded3fb, and the shares of the drawn pair's common-centroid layout and the other changes since were not run apart |
| leakage of 15 cells, 105 C | at most 5% of the nominal split | I_leak15 / I_cell is 0.015% at ff and 0.011% at fs |
| replica timing spread, 3 sigma | at most 20% of the nominal split | not measured apart yet; t_rbl has a sigma of 4.9 ps at ss (mean 209 ps) and 3.8 ps at sf (mean 161 ps) over the 30 split samples of each, read from the split logs of the clean-clone CI run of commit 6ded3fb |
| cell current spread, 3 sigma | at most 35% of the nominal split | not measured apart yet; with the bitline nearly at VSS at sense enable, the split's own sigma (bl_split_mv, the smaller read) is 11 mV at ss and 25 mV at sf (same logs) |
| sense-amplifier coupling (high bitline droop at SAE) | at most 10% of the nominal split | 3.1 to 4.1% of the low bitline's swing (32 to 47 mV at SAE, largest at ff; same `make budget` run); ISO cuts the coupling off ahead of SAE |
| far-end lag of the poly wordline | none yet | 55 to 108 mV of the 180 mV split, largest at ff (see Wordline resistance) |
| nominal split at the worst corner | at least 180 mV | 929 mV at sf_1v08_m40C (same `make budget` run) |
| smallest split under mismatch, over offset sigma | at least 5 (about 7 planned) | 869.8 mV (sf_1v08_m40C, sample 8) over 5.54 mV, 157, all 150 split samples of the CI run of commit c1517a3 |
| smallest latch-node split when ISO cuts off, over offset sigma | at least 5 | 228.1 mV (ss_1v08_m40C, sample 21) over 5.54 mV, 41.2, same samples |

The coupling share was added after the first cut. While SAE is low the isolation devices
connect both bitlines to the latch, and the latch pair's NMOS (4 x 0.4 um, on with its gate
high) couples the high side through its channel to the falling side and the tail node. The high
bitline then follows the low one by 3 to 4% of its swing at SAE. It is a loss of gain, not an offset,
so it scales with the split: at the budget's 180 mV the shares above would take 6 to 7 mV. ISO, which turns
the isolation devices off, is taken from the done latch two stages ahead of SAE (ISO = DONE +
WEQ.CYC), so in a read the bitlines are cut off before the tail turns on, and the droop stops
growing once ISO starts to rise; ISO's own rise then couples the high bitline back up by 18 to
21 mV (`droop_during_sae_mv` of -17.6 to -20.5 mV in the same `make budget` run). Before the core was drawn ISO was a NAND of SAEB and WEQB, at the same
stage as SAE, and SAE passed 0.4 V 24 to 36 ps before ISO was up (design review L1). An
earlier version of the bench printed 0 for the droop during SAE's rise at every corner because
its measure read a stored value instead of the node (see the design failures). The split bench
prints the droop at SAE, the share and the droop during SAE's rise, ISO's margin above
VDD - 0.4 V when SAE passes 0.3 V, and the latch-node split when ISO reaches VDD - 0.4 V.

## Wordline resistance

Each wordline is one GatPoly line, 0.13 um wide, across the 16 cells (70.4 um, 541.5 squares),
contacted through a short pad at the decoder edge. The extraction is capacitance only, so every
bench that holds the extracted array sees WL0 as a single node, and the far column's access gates
rise with the driver. RWL runs in Metal3 and Metal2 (about 35 ohm), so the replica does not
follow the wordline's RC either.

The wl_rc bench measures what this leaves out. fb_rowdec, selected by address 0 and a WLEN pulse
from kit buffers, drives WL0 through 16 sections of the kit's salicided poly resistor (rsil,
whose sheet resistance follows the corner's res setting and whose temperature coefficient
follows the temperature), with one cell holding data on each section and the extracted 7.64 fF
of wire spread along the line. RWL has its own driver, the replica cells and its extracted
9.23 fF of wire. A second decoder drives a copy of WL0 as the macro benches see it, with the same
gates and wire on one node. The far cell and its copy each discharge a 24 fF bitline, and the
bench prints how far the far cell's bitline lags when the copy's is 180 mV down. The rsil model
widens a line by 0.02 um, so we hand it 0.02 um less than drawn and it sees the drawn squares,
as the kit's extraction data do (7.0 ohm a square at 0.13 um).

| corner | line (kohm) | far end after the one-node WL0, rise at 50% / 90% (ps) | after RWL, rise (ps) | after RWL, fall (ps) | slope (mV/ps) | slope x lag (mV) | split lost at 180 mV (mV) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 3.68 | 21.8 / 57.0 | 14.6 / 34.6 | 8.1 / 29.8 | 3.10 | 68 / 177 | 87 |
| ss_1v08_m40C | 3.33 | 18.9 / 45.0 | 12.0 / 18.8 | 0.3 / 11.2 | 1.74 | 33 / 78 | 55 |
| ss_1v08_m40C at 105 C | 5.22 | 29.8 / 75.7 | 20.2 / 45.1 | 9.7 / 37.2 | 1.71 | 51 / 130 | 75 |
| ff_1v32_105C | 3.94 | 24.6 / 66.6 | 17.7 / 47.7 | 13.2 / 42.5 | 4.39 | 108 / 292 | 108 |
| sf_1v08_m40C | 2.92 | 17.1 / 42.0 | 11.8 / 22.3 | -0.6 / 9.3 | 1.91 | 33 / 80 | 59 |
| fs_1v08_105C | 4.58 | 26.7 / 68.8 | 16.4 / 37.9 | 11.9 / 41.2 | 2.42 | 65 / 166 | 78 |

The line's resistance is measured to the far column's gates. A fall lag is taken at 50% and at
10% of VDD. The slope is I_cell / C_BL from the budget bench, taken with the bitline at VDD, so
it is a few percent high at a 180 mV split. The split and access rows run on the
capacitance-only extracted array and leave this share out.

The last column is the share itself. When a far cell's one-node copy has split 180 mV, the far
cell has lost 55 to 108 mV of it, a third to three fifths of the budget's nominal split. That is
at least the product of the slope and the 50% lag, because the cell's current only grows as the
wordline passes the access device's threshold, and a split of 180 mV is reached before the far
end is at 90%. At ff the 180 mV take only about 40 ps of full cell current, which is why the
share is largest there. Today's read fires with the low bitline close to VSS (a split of
932 mV or more), so the lag should cost little there, though no macro bench has been run with
the RC line. It does not fit the budget once the read is re-timed. Strapping the wordlines in metal, or giving RWL the wordline's RC and taking the
precharge guard from the far end, must come first. The far end also falls up to 42 ps (to 10%
of VDD) after RWL, which the precharge guard, taken from RWL, does not see.

With the model's own width the line is 4.52 kohm at ss 105 C and the far cell loses 66 mV
instead of 75 mV. Every figure above comes from `make budget` on commit 810af84, which runs
wl_rc and the budget bench (for the slope) at the five corners and again at ss_1v08_m40C with
`--at temp=105` (I_cell 39.78 uA and C_BL 23.20 fF there); the model's own width is the same
wl_rc run with `--at poly_width=0.13e-6`, also on commit 810af84.

## Where the first cut stands

The equation assumes the bitline is still falling linearly at sense enable. In this first cut
it is not: t_drv is 222 to 472 ps, while a cell discharges its 24 fF bitline at 2 to 4 mV/ps, so
the falling bitline is 36 to 159 mV above VSS when SAE rises (same runs). The linear form,
with the measured t_rbl + t_drv, predicts 1.27 V at tt, which the supply caps. The split is
therefore nearly the full supply at every corner, and mismatch in the cell and replica
currents moves it little. Reads have a large margin over the offset, but the read energy and
the access time carry the cost of the full swing. Shortening
the detector-to-SAE path (a lower-threshold detector driving a smaller SAE predriver directly)
is the way to bring the split down towards the budget's 180 mV, and is left for the polishing
of the read path. The wordline strap of the section above must come first.

The yield model (model/, described in the README) therefore does not use the straight-line form.
It integrates the swept cell current, less the swept leakage, into the bitline's charge curve
along the discharge, and the replica bitline the same way, and it is judged against the split
bench both at SAE and at the detector's trip, where the low bitline has not saturated yet. Along
a real discharge the top 200 mV of a bitline carry 17 to 19 fF, not the 24 fF of the slow sweep
above, because the sense amplifier's nodes behind the isolation devices follow a fast fall less.

## Choice of k

We chose k = 4. At tt the replica term C_RBL * V_det / (k * I_rep) is 72 ps with k = 4, against
a t_drv of 296 ps, so the replica share of t_se is about a fifth. With four active cells the
replica current averages four cells' mismatch, which halves its sigma against one cell. Fewer
cells would lengthen t_se and let the bitline swing still further; more cells would shorten
the replica term only a little, because t_drv dominates, and would cost wordline load and
layout rows. Once t_drv is shortened, k should be chosen again from this table.
