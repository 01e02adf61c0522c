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
| tt_1v20_27C | 74.48 | 74.48 | 0.085 | 24.02 | 24.02 | 891 | 117 | 295 | 426 | 1062 |
| ss_1v08_m40C | 40.63 | 40.63 | 0.0005 | 23.31 | 23.31 | 890 | 208 | 458 | 682 | 985 |
| ff_1v32_105C | 105.76 | 105.84 | 15.99 | 24.11 | 24.11 | 859 | 76 | 220 | 309 | 1074 |
| sf_1v08_m40C | 46.00 | 46.00 | 0.001 | 24.06 | 24.06 | 808 | 162 | 364 | 538 | 932 |
| fs_1v08_105C | 56.15 | 56.16 | 6.04 | 23.22 | 23.22 | 836 | 147 | 379 | 545 | 958 |

Every column comes from `make budget` on commit 24560b9, which runs the budget and split
benches in one `signoff sim signoff/flare_bank.toml budget split --corner CORNERS --samples 0`.
The budget bench gives the first six columns: it holds one cell or one active replica cell on a
bitline at VDD for the currents, puts fifteen unselected cells with the opposite data on a
bitline at VDD for the leakage, and sweeps BL15 and RBL of the extracted array, each with its
own precharge, write driver and open sense amplifier, from VDD down 200 mV for the
capacitances (charge over swing). The split bench gives the last five: V_det is VDD less RBL
when the detector output crosses VDD/2, t_rbl runs from RWL to the detector output, and t_drv
from the detector output to SAE, all at 50% points. The split is the smaller of the two far
columns. Extraction lowered C_BL by about 0.3 fF against the schematic's 6 fF wire estimate.

C_RBL matches C_BL within 0.001% at every corner, because RBL carries the same sixteen access
junctions, the same precharge block, a dummy write driver and a dummy sense amplifier.

## Shares against the budget

| share | budget | this design |
|---|---|---|
| sense-amplifier offset, abs(mean) + 5 sigma | at most 55 mV | 30 mV at ff (mean -0.9 mV, sigma 5.8 mV, 30 samples, offset rows of the clean-clone CI run of commit 2556b03, SAE from the macro's own driver stages) |
| leakage of 15 cells, 105 C | at most 5% of the nominal split | I_leak15 / I_cell is 0.015% at ff and 0.011% at fs |
| replica timing spread, 3 sigma | at most 20% of the nominal split | not measured apart yet; t_rbl has a sigma of 5.6 ps at ss (mean 212 ps) and 4.4 ps at sf (mean 164 ps), read from the split logs of CI's run of commit fe65c31 |
| cell current spread, 3 sigma | at most 35% of the nominal split | not measured apart yet; with the bitline nearly at VSS at sense enable, the split's own sigma is 17 mV at ss and 30 mV at sf (same logs) |
| sense-amplifier coupling (high bitline droop at SAE) | at most 10% of the nominal split | 6.2 to 8.5% of the low bitline's swing (66 to 100 mV at SAE, largest at ff; same `make budget` run) |
| nominal split at the worst corner | at least 180 mV | 932 mV at sf_1v08_m40C |
| smallest split under mismatch, over offset sigma | at least 5 (about 7 planned) | 863.7 mV over 5.84 mV, 148, on the extracted array (140 of 150 samples of the same run; 10 ran past the bench's time limit) |

The coupling share was added after the first cut. While SAE is low the isolation devices
connect both bitlines to the latch, and the latch pair's NMOS (4 x 0.4 um, on with its gate
high) couples the high side through its channel to the falling side and the tail node. The high
bitline then follows the low one by 6 to 9% of its swing. It is a loss of gain, not an offset,
so it scales with the split: at the budget's 180 mV it would take 11 to 15 mV. Nothing is added
while SAE rises (`droop_during_sae_mv` is 0 at every corner), so the tail does not turn on
before the isolation is off. The split bench prints the droop at SAE and the share.

## Where the first cut stands

The equation assumes the bitline is still falling linearly at sense enable. In this first cut
it is not: t_drv is 220 to 460 ps, while a cell discharges its 24 fF bitline at 2 to 4 mV/ps, so
the falling bitline is 36 to 159 mV above VSS when SAE rises (same runs). The linear form,
with the measured t_rbl + t_drv, predicts 1.27 V at tt, which the supply caps. The split is
therefore nearly the full supply at every corner, and mismatch in the cell and replica
currents moves it little. Reads have a large margin over the offset, but the read energy and
the access time carry the cost of the full swing. Shortening
the detector-to-SAE path (a lower-threshold detector driving a smaller SAE predriver directly)
is the way to bring the split down towards the budget's 180 mV, and is left for the polishing
of the read path.

## Choice of k

We chose k = 4. At tt the replica term C_RBL * V_det / (k * I_rep) is 72 ps with k = 4, against
a t_drv of 296 ps, so the replica share of t_se is about a fifth. With four active cells the
replica current averages four cells' mismatch, which halves its sigma against one cell. Fewer
cells would lengthen t_se and let the bitline swing still further; more cells would shorten
the replica term only a little, because t_drv dominates, and would cost wordline load and
layout rows. Once t_drv is shortened, k should be chosen again from this table.
