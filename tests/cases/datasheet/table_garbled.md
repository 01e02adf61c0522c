| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every corner: bits read back | at least 256 | 255 | bits | ss_1v08_m40C | 255 | 256 | missed |
| access at 1.08 V
| offset mean | at least -5, at most 5 | -2.5 | mV | ss_1v08_m40C | -2.5 | 1.5 | met |
| array area | no limit | 1990.6 | um2 | the bounding box of fb_array | 1990.6 | 1990.6 | measured (stretch) |
