# Corner crossings

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings, so each block's shortest bench is run once,
without mismatch, at each of them: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold
at 1.32 V, and sf and fs at 1.32 V at their own temperatures. The read path bench (split) holds
the extracted array and keeps its own wire loads.

Four parts get crossings of their own:

- fb_ctrl runs the setup and hold bench at ss 1.32 V -40 C and at ff 1.08 V 105 C. The rows run it
  at ss 1.08 V and ff 1.32 V, each at both temperatures, while the long-channel input buffers and
  the clock path follow supply and temperature differently.
- The sense amplifier's outputs in writes are printed by the active bench at sf 1.32 V 105 C.
  The PMOS isolation devices are off for the whole of a write, and fast PMOS at high supply and
  105 C are where they pass most of a driven bitline to the latch. The figure is judged against
  the row that limits it to 10% of VDD, with the output in millivolts beside it.
- The wire loads are crossed against the transistors. The block benches and the write slack bench
  scale their estimated wire capacitors by the deck parameter `wire`, which is halved at ss 1.08 V
  -40 C (slow devices, light wires) and doubled at ff 1.32 V 105 C and at sf 1.08 V -40 C (fast
  devices, or the hardest write, with heavy wires). A figure that rests on a wire delay against a
  gate delay (the restore, the write driver's pull-down against the wordline pulse, the replica
  pulse against the cell's flip) is then seen at both ends of that ratio.
- The configuration register runs its pair bench (write and hold margins without mismatch), its
  one-pixel readback and the clock generator alone on its two column wires (blk_pixcfg_clk) at
  the same crossings. The generator's far-end non-overlap rests on its own delay stages against
  the wire's delay, so its wire loads are crossed as well.

Each bench at each crossing is one `signoff sim` on a configuration that includes
signoff/flare_bank.toml and adds the block benches, with `--samples 0`, the corner and the `--at`
overrides named in the table, each run on one thread. `make crossings` repeats the whole set and
rewrites this page, and `benches/crossings.py --dry-run` prints the commands without running them.

The figures below were made by commit 9bc4c35, on a clean working tree.

A figure is judged against its row in the configuration where one applies, or else against its
block's rule in the plan. Rows stated at 1.08 V are held to the same bound at 1.32 V. The write
driver's pull-down is held to a quarter of the wordline pulse that the write slack bench measured
at the same crossing. Without mismatch the sense amplifier is symmetric, so the offset bench
returns only its bisection step. Its run still shows that the amplifier resolves both ways at the
crossing. A run that exits with an error or leaves no figures is marked as failed.

| block | bench | crossing | figure | rule | result |
|---|---|---|---|---|---|
| fb_bitcell | snm | ss_1v32_m40C (slow and cold at high supply) | 286.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ss_1v32_m40C (slow and cold at high supply) | 451.2 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ss_1v32_m40C (slow and cold at high supply) | 0.05859 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ss_1v32_m40C (slow and cold at high supply) | 303.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ss_1v32_m40C (slow and cold at high supply) | 76.22 ps against 141.6 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ss_1v32_m40C (slow and cold at high supply) | 1 WL high, unselected peak 0.8592 mV, WL rise 200.7 ps, RWL skew 20.81/29.4 ps | one WL high, the others under 100 mV | within |
| read path | split | ss_1v32_m40C (slow and cold at high supply) | 1180 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ss_1v32_m40C (slow and cold at high supply) | 446 ps (pulse 566.3 ps, flip 120.3 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg pair | pixcfg_pair | ss_1v32_m40C (slow and cold at high supply) | write 477.1 mV, hold 568.8 mV | write and hold margins above 0 without mismatch (pair goals) | within |
| fb_pixcfg | pixcfg_one | ss_1v32_m40C (slow and cold at high supply) | 8 bits, SOUT margin 660 mV | 8 bits read back (pixcfg_one_readback row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | ss_1v32_m40C (slow and cold at high supply) | far 1.719 ns, near 2.308 ns, far high 20.65 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_ctrl | setup_hold | ss_1v32_m40C (slow and cold at high supply) | setup 0.5182 ns, hold -0.1637 ns | setup at most 1.0 ns, hold at most 0 ns (setup_at_pins, hold_at_pins rows) | within |
| fb_bitcell | snm | ff_1v08_105C (fast and hot at low supply) | 160.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ff_1v08_105C (fast and hot at low supply) | 440.9 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ff_1v08_105C (fast and hot at low supply) | 0.05859 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ff_1v08_105C (fast and hot at low supply) | 301 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v08_105C (fast and hot at low supply) | 98.36 ps against 146.3 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v08_105C (fast and hot at low supply) | 1 WL high, unselected peak 0.7747 mV, WL rise 223 ps, RWL skew 23.02/31.92 ps | one WL high, the others under 100 mV | within |
| read path | split | ff_1v08_105C (fast and hot at low supply) | 882.2 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ff_1v08_105C (fast and hot at low supply) | 460.8 ps (pulse 585.2 ps, flip 124.4 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg pair | pixcfg_pair | ff_1v08_105C (fast and hot at low supply) | write 483.2 mV, hold 373.4 mV | write and hold margins above 0 without mismatch (pair goals) | within |
| fb_pixcfg | pixcfg_one | ff_1v08_105C (fast and hot at low supply) | 8 bits, SOUT margin 540 mV | 8 bits read back (pixcfg_one_readback row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | ff_1v08_105C (fast and hot at low supply) | far 3.045 ns, near 4.028 ns, far high 18.4 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_ctrl | setup_hold | ff_1v08_105C (fast and hot at low supply) | setup 0.5819 ns, hold -0.2427 ns | setup at most 1.0 ns, hold at most 0 ns (setup_at_pins, hold_at_pins rows) | within |
| fb_bitcell | snm | ff_1v32_m40C (fast and cold at high supply) | 232.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ff_1v32_m40C (fast and cold at high supply) | 519.3 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ff_1v32_m40C (fast and cold at high supply) | 0.05859 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ff_1v32_m40C (fast and cold at high supply) | 204.8 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v32_m40C (fast and cold at high supply) | 61.5 ps against 96.38 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v32_m40C (fast and cold at high supply) | 1 WL high, unselected peak 0.9758 mV, WL rise 144.6 ps, RWL skew 15.89/21.19 ps | one WL high, the others under 100 mV | within |
| read path | split | ff_1v32_m40C (fast and cold at high supply) | 1129 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ff_1v32_m40C (fast and cold at high supply) | 303.3 ps (pulse 385.5 ps, flip 82.2 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg pair | pixcfg_pair | ff_1v32_m40C (fast and cold at high supply) | write 564.9 mV, hold 487.8 mV | write and hold margins above 0 without mismatch (pair goals) | within |
| fb_pixcfg | pixcfg_one | ff_1v32_m40C (fast and cold at high supply) | 8 bits, SOUT margin 660 mV | 8 bits read back (pixcfg_one_readback row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | ff_1v32_m40C (fast and cold at high supply) | far 1.185 ns, near 1.861 ns, far high 21.42 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_bitcell | snm | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 283.1 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 442.8 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 0.05859 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 232.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 68.85 ps against 118.3 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 1 WL high, unselected peak 0.9158 mV, WL rise 168.3 ps, RWL skew 16.25/26.8 ps | one WL high, the others under 100 mV | within |
| read path | split | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 1137 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 370.9 ps (pulse 473.3 ps, flip 102.4 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg pair | pixcfg_pair | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | write 479.1 mV, hold 545.1 mV | write and hold margins above 0 without mismatch (pair goals) | within |
| fb_pixcfg | pixcfg_one | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 8 bits, SOUT margin 660 mV | 8 bits read back (pixcfg_one_readback row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | far 1.376 ns, near 2.006 ns, far high 21.13 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_bitcell | snm | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 171.8 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 600.6 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 0.05859 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 324.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 79.58 ps against 126.8 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 1 WL high, unselected peak 0.9397 mV, WL rise 191.9 ps, RWL skew 23.88/26.51 ps | one WL high, the others under 100 mV | within |
| read path | split | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 1131 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 401.6 ps (pulse 507.3 ps, flip 105.8 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg pair | pixcfg_pair | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | write 615 mV, hold 443.6 mV | write and hold margins above 0 without mismatch (pair goals) | within |
| fb_pixcfg | pixcfg_one | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 8 bits, SOUT margin 660 mV | 8 bits read back (pixcfg_one_readback row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | far 2.305 ns, near 3.449 ns, far high 18.95 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_sa in writes | active | sf_1v32_105C (slow NMOS, fast PMOS, hot, high supply) | 0.04159% of VDD (0.5489 mV) | sense-amplifier output in writes at most 10% of VDD (row on sa_write_max_pct) | within |
| fb_precharge | blk_precharge | ss_1v08_m40C_wire0.5 (slow devices, wire loads halved) | 350.8 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ss_1v08_m40C_wire0.5 (slow devices, wire loads halved) | 108.4 ps against 226.6 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ss_1v08_m40C_wire0.5 (slow devices, wire loads halved) | 1 WL high, unselected peak 0.6914 mV, WL rise 333.8 ps, RWL skew 31.2/44.9 ps | one WL high, the others under 100 mV | within |
| write path | write_slack | ss_1v08_m40C_wire0.5 (slow devices, wire loads halved) | 720.1 ps (pulse 906.6 ps, flip 186.5 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | ss_1v08_m40C_wire0.5 (slow devices, wire loads halved) | far 3.328 ns, near 3.51 ns, far high 20.12 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_precharge | blk_precharge | ff_1v32_105C_wire2 (fast devices, wire loads doubled) | 348.3 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v32_105C_wire2 (fast devices, wire loads doubled) | 93.04 ps against 113.7 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v32_105C_wire2 (fast devices, wire loads doubled) | 1 WL high, unselected peak 0.8637 mV, WL rise 169.8 ps, RWL skew 17.5/23.89 ps | one WL high, the others under 100 mV | within |
| write path | write_slack | ff_1v32_105C_wire2 (fast devices, wire loads doubled) | 351.3 ps (pulse 455 ps, flip 103.7 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | ff_1v32_105C_wire2 (fast devices, wire loads doubled) | far 0.7401 ns, near 3.139 ns, far high 17.14 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |
| fb_precharge | blk_precharge | sf_1v08_m40C_wire2 (hardest write, wire loads doubled) | 459.2 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | sf_1v08_m40C_wire2 (hardest write, wire loads doubled) | 137.1 ps against 206.3 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | sf_1v08_m40C_wire2 (hardest write, wire loads doubled) | 1 WL high, unselected peak 0.6418 mV, WL rise 293.1 ps, RWL skew 22/39.5 ps | one WL high, the others under 100 mV | within |
| write path | write_slack | sf_1v08_m40C_wire2 (hardest write, wire loads doubled) | 632.6 ps (pulse 825.4 ps, flip 192.8 ps) | slack above 0 (write_slack row) | within |
| fb_pixcfg_clk | blk_pixcfg_clk | sf_1v08_m40C_wire2 (hardest write, wire loads doubled) | far 1.808 ns, near 2.721 ns, far high 17.9 ns | far-end non-overlap above 0 (pixcfg_nonoverlap row) | within |

All 73 runs stay within their rules.
