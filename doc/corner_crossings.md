# Corner crossings

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings, so each block's shortest bench was run once,
without mismatch, at each of them: slow and cold at 1.32 V, fast and hot at 1.08 V, fast and cold
at 1.32 V, and sf and fs at 1.32 V at their own temperatures. The estimated wire capacitors of
the block benches and of the write slack bench scale with the deck parameter `wire`. It was
doubled at the slow and cold corner and halved at the fast and hot corner, so the estimate is
bracketed against both ends of the transistors. The read path bench (split) keeps its own wire loads.

Each run is `signoff sim` on a configuration that includes signoff/flare_bank.toml and adds the
block benches, with `--samples 0`, the corner and `--at` overrides named in the table.
`make crossings` repeats the whole set and rewrites this page. The figures below were made by
commit 944ad4e with uncommitted changes.

A figure is judged against its row in the configuration where one applies, or else against its
block's rule in the plan. Rows stated at 1.08 V are held to the same bound at 1.32 V. The wire
pull-down is held to a quarter of the wordline pulse that the write slack bench measured at the
same crossing. Without mismatch the sense amplifier is symmetric, so the offset bench returns only
its bisection step. Its run still shows that the amplifier resolves both ways at the crossing.

| block | bench | crossing | figure | rule | result |
|---|---|---|---|---|---|
| fb_bitcell | snm | ss_1v32_m40C (slow and cold at high supply) | 286.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ss_1v32_m40C (slow and cold at high supply) | 451.2 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ss_1v32_m40C (slow and cold at high supply) | 0.01465 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ss_1v32_m40C (slow and cold at high supply) | 303.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ss_1v32_m40C (slow and cold at high supply) | 76.22 ps against 142 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ss_1v32_m40C (slow and cold at high supply) | 1 WL high, unselected peak 0.8592 mV, WL rise 200.7 ps, RWL skew 20.81/29.4 ps | one WL high, the others under 100 mV | within |
| read path | split | ss_1v32_m40C (slow and cold at high supply) | 1189 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ss_1v32_m40C (slow and cold at high supply) | 439.4 ps (pulse 568.1 ps, flip 128.7 ps) | slack above 0 (write_slack row) | within |
| fb_bitcell | snm | ff_1v08_105C (fast and hot at low supply) | 160.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ff_1v08_105C (fast and hot at low supply) | 440.9 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ff_1v08_105C (fast and hot at low supply) | 0.01465 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ff_1v08_105C (fast and hot at low supply) | 301 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v08_105C (fast and hot at low supply) | 98.36 ps against 147 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v08_105C (fast and hot at low supply) | 1 WL high, unselected peak 0.7747 mV, WL rise 223 ps, RWL skew 23.02/31.92 ps | one WL high, the others under 100 mV | within |
| read path | split | ff_1v08_105C (fast and hot at low supply) | 895.8 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ff_1v08_105C (fast and hot at low supply) | 450.3 ps (pulse 587.8 ps, flip 137.5 ps) | slack above 0 (write_slack row) | within |
| fb_bitcell | snm | ff_1v32_m40C (fast and cold at high supply) | 232.3 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | ff_1v32_m40C (fast and cold at high supply) | 519.3 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | ff_1v32_m40C (fast and cold at high supply) | 0.01465 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | ff_1v32_m40C (fast and cold at high supply) | 204.8 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v32_m40C (fast and cold at high supply) | 61.5 ps against 96.81 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v32_m40C (fast and cold at high supply) | 1 WL high, unselected peak 0.9758 mV, WL rise 144.6 ps, RWL skew 15.89/21.19 ps | one WL high, the others under 100 mV | within |
| read path | split | ff_1v32_m40C (fast and cold at high supply) | 1144 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | ff_1v32_m40C (fast and cold at high supply) | 297.2 ps (pulse 387.3 ps, flip 90.01 ps) | slack above 0 (write_slack row) | within |
| fb_bitcell | snm | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 283.1 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 442.8 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 0.01465 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 232.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 68.85 ps against 118.8 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 1 WL high, unselected peak 0.9158 mV, WL rise 168.3 ps, RWL skew 16.25/26.8 ps | one WL high, the others under 100 mV | within |
| read path | split | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 1147 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | sf_1v32_m40C (slow NMOS, fast PMOS, cold, high supply) | 363 ps (pulse 475.1 ps, flip 112.1 ps) | slack above 0 (write_slack row) | within |
| fb_bitcell | snm | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 171.8 mV | read SNM at least 40 mV (mean row) | within |
| fb_bitcell | wm | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 600.6 mV | write margin at least 150 mV (mean row) | within |
| fb_sa | offset | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 0.01465 mV | offset within 5 mV without mismatch (mean row) | within |
| fb_precharge | blk_precharge | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 324.4 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 79.58 ps against 127.4 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 1 WL high, unselected peak 0.9397 mV, WL rise 191.9 ps, RWL skew 23.88/26.51 ps | one WL high, the others under 100 mV | within |
| read path | split | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 1147 mV, 2 reads resolved | split at least 180 mV (error budget), both reads resolved | within |
| write path | write_slack | fs_1v32_105C (fast NMOS, slow PMOS, hot, high supply) | 395 ps (pulse 509.6 ps, flip 114.7 ps) | slack above 0 (write_slack row) | within |
| fb_precharge | blk_precharge | ss_1v08_m40C_wire2 (slow and cold, wire loads doubled) | 649.3 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ss_1v08_m40C_wire2 (slow and cold, wire loads doubled) | 155.6 ps against 260.2 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ss_1v08_m40C_wire2 (slow and cold, wire loads doubled) | 1 WL high, unselected peak 0.5947 mV, WL rise 369.9 ps, RWL skew 30.5/43.56 ps | one WL high, the others under 100 mV | within |
| write path | write_slack | ss_1v08_m40C_wire2 (slow and cold, wire loads doubled) | 792.4 ps (pulse 1041 ps, flip 248.6 ps) | slack above 0 (write_slack row) | within |
| fb_precharge | blk_precharge | ff_1v32_105C_wire0.5 (fast and hot, wire loads halved) | 183.2 ps | restore within 2.5 ns | within |
| fb_wdrv | blk_wdrv | ff_1v32_105C_wire0.5 (fast and hot, wire loads halved) | 64.57 ps against 101.2 ps | 10% of VDD within a quarter of the WL pulse | within |
| fb_rowdec | blk_rowdec | ff_1v32_105C_wire0.5 (fast and hot, wire loads halved) | 1 WL high, unselected peak 1.066 mV, WL rise 152.1 ps, RWL skew 18.27/24.73 ps | one WL high, the others under 100 mV | within |
| write path | write_slack | ff_1v32_105C_wire0.5 (fast and hot, wire loads halved) | 313.6 ps (pulse 404.7 ps, flip 91.09 ps) | slack above 0 (write_slack row) | within |

All 48 runs stay within their rules.
