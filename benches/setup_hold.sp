FLARE-BANK setup_hold: setup and hold at the pins, and a write arriving just after a read's clock edge

.include ../spice/fb_replica.spice
.include ../spice/fb_ctrl.spice

* supplies: the circuit under test on VDD, the bench cells on VDDB
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* clock from a kit buffer
* Edges 1 to 5 run the read-then-write case at a 6 ns period with 4 ns high, so that a read
* completes at ss; edges 6 to 29 test one input after another, in groups of 8 at 3.2 ns.
VCK CKS 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 14n 0
+ 14.1n {vdd} 18n {vdd} 18.1n 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 26n 0 26.1n {vdd} 30n {vdd}
+ 30.1n 0 32.0n 0 32.1n {vdd} 33.6n {vdd} 33.7n 0 35.2n 0 35.3n {vdd} 36.8n {vdd} 36.9n 0
+ 38.4n 0 38.5n {vdd} 40n {vdd} 40.1n 0 41.6n 0 41.7n {vdd} 43.2n {vdd} 43.3n 0 44.8n 0
+ 44.9n {vdd} 46.4n {vdd} 46.5n 0 48.0n 0 48.1n {vdd} 49.6n {vdd} 49.7n 0 51.2n 0 51.3n {vdd}
+ 52.8n {vdd} 52.9n 0 54.4n 0 54.5n {vdd} 56n {vdd} 56.1n 0 57.6n 0 57.7n {vdd} 59.2n {vdd}
+ 59.3n 0 60.8n 0 60.9n {vdd} 62.4n {vdd} 62.5n 0 64.0n 0 64.1n {vdd} 65.6n {vdd} 65.7n 0
+ 67.2n 0 67.3n {vdd} 68.8n {vdd} 68.9n 0 70.4n 0 70.5n {vdd} 72n {vdd} 72.1n 0 73.6n 0
+ 73.7n {vdd} 75.2n {vdd} 75.3n 0 76.8n 0 76.9n {vdd} 78.4n {vdd} 78.5n 0 80.0n 0 80.1n {vdd}
+ 81.6n {vdd} 81.7n 0 83.2n 0 83.3n {vdd} 84.8n {vdd} 84.9n 0 86.4n 0 86.5n {vdd} 88n {vdd}
+ 88.1n 0 89.6n 0 89.7n {vdd} 91.2n {vdd} 91.3n 0 92.8n 0 92.9n {vdd} 94.4n {vdd} 94.5n 0
+ 96.0n 0 96.1n {vdd} 97.6n {vdd} 97.7n 0 99.2n 0 99.3n {vdd} 100.8n {vdd} 100.9n 0 102.4n 0
+ 102.5n {vdd} 104n {vdd} 104.1n 0 105.6n 0 105.7n {vdd} 107.2n {vdd} 107.3n 0)
XCK CLK CKS VDDB 0 sg13g2_buf_4

* inputs from kit buffers; the control section sets their waveforms before every run
VCE SCE 0 PWL(0 0)
XBCE CE SCE VDDB 0 sg13g2_buf_2
VWE SWE 0 PWL(0 0)
XBWE WE SWE VDDB 0 sg13g2_buf_2
VA0 SA0 0 PWL(0 0)
XBA0 A0 SA0 VDDB 0 sg13g2_buf_2
VD0 SD0 0 PWL(0 0)
XBD0 D0 SD0 VDDB 0 sg13g2_buf_2

* control block; A3 to A1 and D15 to D1 stay low, and the Q latches of columns 1 to 15 hold
Xctrl CLK CE WE 0 0 0 A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 D0 AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12
+ DL11 DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0 WLEN WEN PCHB SAE RBL RWL 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 SQ0 SQB0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4
+ Q3 Q2 Q1 Q0 VDD 0 fb_ctrl

* Q0 drives a kit flop input and wire
XLQ0 QL0 QLN0 CLK Q0 VDDB VDDB 0 sg13g2_dfrbp_1
CQ0 Q0 0 5f

* row decoder and replica column with its periphery
Xdec AL3 AL2 AL1 AL0 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD 0 fb_rowdec
Xrep RWL RBL VDD 0 fb_replica
Xpre_r RBL VDD PCHB VDD fb_precharge
Xwd_r RBL VDD 0 0 VDD 0 fb_wdrv
Xsa_r RBL VDD 0 SAQR SAQBR VDD 0 fb_sa

* column 0: 16 cells and its periphery
Xr0c0 BL0 BLB0 WL0 VDD 0 fb_bitcell
Xr1c0 BL0 BLB0 WL1 VDD 0 fb_bitcell
Xr2c0 BL0 BLB0 WL2 VDD 0 fb_bitcell
Xr3c0 BL0 BLB0 WL3 VDD 0 fb_bitcell
Xr4c0 BL0 BLB0 WL4 VDD 0 fb_bitcell
Xr5c0 BL0 BLB0 WL5 VDD 0 fb_bitcell
Xr6c0 BL0 BLB0 WL6 VDD 0 fb_bitcell
Xr7c0 BL0 BLB0 WL7 VDD 0 fb_bitcell
Xr8c0 BL0 BLB0 WL8 VDD 0 fb_bitcell
Xr9c0 BL0 BLB0 WL9 VDD 0 fb_bitcell
Xr10c0 BL0 BLB0 WL10 VDD 0 fb_bitcell
Xr11c0 BL0 BLB0 WL11 VDD 0 fb_bitcell
Xr12c0 BL0 BLB0 WL12 VDD 0 fb_bitcell
Xr13c0 BL0 BLB0 WL13 VDD 0 fb_bitcell
Xr14c0 BL0 BLB0 WL14 VDD 0 fb_bitcell
Xr15c0 BL0 BLB0 WL15 VDD 0 fb_bitcell
Xpre0 BL0 BLB0 PCHB VDD fb_precharge
Xwd0 BL0 BLB0 DL0 WEN VDD 0 fb_wdrv
Xsa0 BL0 BLB0 SAE SQ0 SQB0 VDD 0 fb_sa

* columns 1 to 15 as their gate capacitance, about 1.7 fF per um of gate width
* Lumped to keep the search's CPU time down: the figures come from fb_ctrl's own sampling.
Cld_sae SAE 0 64f
Cld_wen WEN 0 51f
Cld_pchb PCHB 0 23f
Cld_wl0 WL0 0 15f
Cld_wl1 WL1 0 15f

* estimated wire loads, as at the top level
Cbl0 BL0 0 6f
Cblb0 BLB0 0 6f
Cwl0 WL0 0 8f
Cwl1 WL1 0 8f
Cwl2 WL2 0 8f
Cwl3 WL3 0 8f
Cwl4 WL4 0 8f
Cwl5 WL5 0 8f
Cwl6 WL6 0 8f
Cwl7 WL7 0 8f
Cwl8 WL8 0 8f
Cwl9 WL9 0 8f
Cwl10 WL10 0 8f
Cwl11 WL11 0 8f
Cwl12 WL12 0 8f
Cwl13 WL13 0 8f
Cwl14 WL14 0 8f
Cwl15 WL15 0 8f
Crwl RWL 0 8f
Crbl RBL 0 6f
Cpchb PCHB 0 8f
Csae SAE 0 8f
Cwen WEN 0 8f

* word 0 holds 0 and word 1 holds 1, the inverse of what the case writes, and Q0 starts at 0
* The runs start from these values (uic), which saves an operating point of about 20 s per run;
* the flops and latches of fb_ctrl take their state from the first active edge.
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd}
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd}
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd}
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd}
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd}
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd}
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd}
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0
.ic v(xctrl.xq0.out)=0 v(xctrl.xq0.outb)={vdd}

.save v(vdd) v(clk) v(ce) v(we) v(a0) v(d0) v(al0) v(dl0) v(q0)
.save v(xctrl.cyc) v(xctrl.weq) v(xctrl.gckd)
.option method=gear

.control
set num_threads=1
let vs = @vdd[dc]

* 17 searches run side by side, each on its own clock edges: the read-then-write case, then the
* setup rise, setup fall, hold rise and hold fall tests of A0, D0, WE and CE. A test passes when
* its output reaches the new value within 110% of the first run's clock-to-output and keeps it
* to the next edge, and when a gated clock that must stay low stays under 10% of VDD.

* search ends in ns from the CLK source edge
let good = vector(17)
let bad = vector(17)
let good[0] = 0.8
let bad[0] = -1.2
let good[1] = -1.2
let bad[1] = 0.6
let good[2] = -1.2
let bad[2] = 0.6
let good[3] = 0.6
let bad[3] = -1.2
let good[4] = 0.6
let bad[4] = -1.2
let good[5] = -1.2
let bad[5] = 0.6
let good[6] = -1.2
let bad[6] = 0.6
let good[7] = 0.6
let bad[7] = -1.2
let good[8] = 0.6
let bad[8] = -1.2
let good[9] = -1.2
let bad[9] = 0.6
let good[10] = -1.2
let bad[10] = 0.6
let good[11] = 0.6
let bad[11] = -1.2
let good[12] = 0.6
let bad[12] = -1.2
let good[13] = -1.2
let bad[13] = 0.6
let good[14] = -1.2
let bad[14] = 0.6
let good[15] = 0.6
let bad[15] = -1.2
let good[16] = 0.6
let bad[16] = -1.2
let delta = vector(17)
let pass = vector(17)

* the first run is the good end, the second the bad end, the rest bisect
let step = 0
repeat 8
if step = 0
  let x = good
else
  if step = 1
    let x = bad
  else
    let x = (good + bad) / 2
  end
end
let x0 = x[0]
let x1 = x[1]
let x2 = x[2]
let x3 = x[3]
let x4 = x[4]
let x5 = x[5]
let x6 = x[6]
let x7 = x[7]
let x8 = x[8]
let x9 = x[9]
let x10 = x[10]
let x11 = x[11]
let x12 = x[12]
let x13 = x[13]
let x14 = x[14]
let x15 = x[15]
let x16 = x[16]

* input waveforms, 100 ps source ramps
let t_ce_0 = (5) * 1e-9
let u_ce_0 = t_ce_0 + 1e-10
let t_ce_1 = (81.6) * 1e-9
let u_ce_1 = t_ce_1 + 1e-10
let t_ce_2 = (86.4 + x13) * 1e-9
let u_ce_2 = t_ce_2 + 1e-10
let t_ce_3 = (92.8 + x14) * 1e-9
let u_ce_3 = t_ce_3 + 1e-10
let t_ce_4 = (97.6) * 1e-9
let u_ce_4 = t_ce_4 + 1e-10
let t_ce_5 = (99.2 + x15) * 1e-9
let u_ce_5 = t_ce_5 + 1e-10
let t_ce_6 = (100.8) * 1e-9
let u_ce_6 = t_ce_6 + 1e-10
let t_ce_7 = (104) * 1e-9
let u_ce_7 = t_ce_7 + 1e-10
let t_ce_8 = (105.6 + x16) * 1e-9
let u_ce_8 = t_ce_8 + 1e-10
alter @vce[pwl] = [ 0 0 $&t_ce_0 0 $&u_ce_0 $&vs $&t_ce_1 $&vs $&u_ce_1 0 $&t_ce_2 0 $&u_ce_2 $&vs $&t_ce_3 $&vs $&u_ce_3 0 $&t_ce_4 0 $&u_ce_4 $&vs $&t_ce_5 $&vs $&u_ce_5 0 $&t_ce_6 0 $&u_ce_6 $&vs $&t_ce_7 $&vs $&u_ce_7 0 $&t_ce_8 0 $&u_ce_8 $&vs ]
let t_we_0 = (12) * 1e-9
let u_we_0 = t_we_0 + 1e-10
let t_we_1 = (14 + x0) * 1e-9
let u_we_1 = t_we_1 + 1e-10
let t_we_2 = (20 + x0) * 1e-9
let u_we_2 = t_we_2 + 1e-10
let t_we_3 = (30) * 1e-9
let u_we_3 = t_we_3 + 1e-10
let t_we_4 = (56) * 1e-9
let u_we_4 = t_we_4 + 1e-10
let t_we_5 = (60.8 + x9) * 1e-9
let u_we_5 = t_we_5 + 1e-10
let t_we_6 = (67.2 + x10) * 1e-9
let u_we_6 = t_we_6 + 1e-10
let t_we_7 = (72) * 1e-9
let u_we_7 = t_we_7 + 1e-10
let t_we_8 = (73.6 + x11) * 1e-9
let u_we_8 = t_we_8 + 1e-10
let t_we_9 = (75.2) * 1e-9
let u_we_9 = t_we_9 + 1e-10
let t_we_10 = (78.4) * 1e-9
let u_we_10 = t_we_10 + 1e-10
let t_we_11 = (80 + x12) * 1e-9
let u_we_11 = t_we_11 + 1e-10
alter @vwe[pwl] = [ 0 $&vs $&t_we_0 $&vs $&u_we_0 0 $&t_we_1 0 $&u_we_1 $&vs $&t_we_2 $&vs $&u_we_2 0 $&t_we_3 0 $&u_we_3 $&vs $&t_we_4 $&vs $&u_we_4 0 $&t_we_5 0 $&u_we_5 $&vs $&t_we_6 $&vs $&u_we_6 0 $&t_we_7 0 $&u_we_7 $&vs $&t_we_8 $&vs $&u_we_8 0 $&t_we_9 0 $&u_we_9 $&vs $&t_we_10 $&vs $&u_we_10 0 $&t_we_11 0 $&u_we_11 $&vs ]
let t_a0_0 = (14 + x0) * 1e-9
let u_a0_0 = t_a0_0 + 1e-10
let t_a0_1 = (30) * 1e-9
let u_a0_1 = t_a0_1 + 1e-10
let t_a0_2 = (35.2 + x1) * 1e-9
let u_a0_2 = t_a0_2 + 1e-10
let t_a0_3 = (41.6 + x2) * 1e-9
let u_a0_3 = t_a0_3 + 1e-10
let t_a0_4 = (46.4) * 1e-9
let u_a0_4 = t_a0_4 + 1e-10
let t_a0_5 = (48 + x3) * 1e-9
let u_a0_5 = t_a0_5 + 1e-10
let t_a0_6 = (49.6) * 1e-9
let u_a0_6 = t_a0_6 + 1e-10
let t_a0_7 = (52.8) * 1e-9
let u_a0_7 = t_a0_7 + 1e-10
let t_a0_8 = (54.4 + x4) * 1e-9
let u_a0_8 = t_a0_8 + 1e-10
alter @va0[pwl] = [ 0 0 $&t_a0_0 0 $&u_a0_0 $&vs $&t_a0_1 $&vs $&u_a0_1 0 $&t_a0_2 0 $&u_a0_2 $&vs $&t_a0_3 $&vs $&u_a0_3 0 $&t_a0_4 0 $&u_a0_4 $&vs $&t_a0_5 $&vs $&u_a0_5 0 $&t_a0_6 0 $&u_a0_6 $&vs $&t_a0_7 $&vs $&u_a0_7 0 $&t_a0_8 0 $&u_a0_8 $&vs ]
let t_d0_0 = (14 + x0) * 1e-9
let u_d0_0 = t_d0_0 + 1e-10
let t_d0_1 = (35.2 + x5) * 1e-9
let u_d0_1 = t_d0_1 + 1e-10
let t_d0_2 = (41.6 + x6) * 1e-9
let u_d0_2 = t_d0_2 + 1e-10
let t_d0_3 = (46.4) * 1e-9
let u_d0_3 = t_d0_3 + 1e-10
let t_d0_4 = (48 + x7) * 1e-9
let u_d0_4 = t_d0_4 + 1e-10
let t_d0_5 = (49.6) * 1e-9
let u_d0_5 = t_d0_5 + 1e-10
let t_d0_6 = (52.8) * 1e-9
let u_d0_6 = t_d0_6 + 1e-10
let t_d0_7 = (54.4 + x8) * 1e-9
let u_d0_7 = t_d0_7 + 1e-10
alter @vd0[pwl] = [ 0 $&vs $&t_d0_0 $&vs $&u_d0_0 0 $&t_d0_1 0 $&u_d0_1 $&vs $&t_d0_2 $&vs $&u_d0_2 0 $&t_d0_3 0 $&u_d0_3 $&vs $&t_d0_4 $&vs $&u_d0_4 0 $&t_d0_5 0 $&u_d0_5 $&vs $&t_d0_6 $&vs $&u_d0_6 0 $&t_d0_7 0 $&u_d0_7 $&vs ]

tran 10p 108n 0 0.5n uic
let vhigh = v(vdd)[0]
let vhalf = vhigh / 2

* CLK pin edges
meas tran tk3 when v(clk)=vhalf rise=3
meas tran tk4 when v(clk)=vhalf rise=4
meas tran tk7 when v(clk)=vhalf rise=7
meas tran tk8 when v(clk)=vhalf rise=8
meas tran tk9 when v(clk)=vhalf rise=9
meas tran tk10 when v(clk)=vhalf rise=10
meas tran tk11 when v(clk)=vhalf rise=11
meas tran tk12 when v(clk)=vhalf rise=12
meas tran tk13 when v(clk)=vhalf rise=13
meas tran tk14 when v(clk)=vhalf rise=14
meas tran tk15 when v(clk)=vhalf rise=15
meas tran tk16 when v(clk)=vhalf rise=16
meas tran tk17 when v(clk)=vhalf rise=17
meas tran tk18 when v(clk)=vhalf rise=18
meas tran tk19 when v(clk)=vhalf rise=19
meas tran tk20 when v(clk)=vhalf rise=20
meas tran tk21 when v(clk)=vhalf rise=21
meas tran tk22 when v(clk)=vhalf rise=22
meas tran tk23 when v(clk)=vhalf rise=23
meas tran tk24 when v(clk)=vhalf rise=24
meas tran tk25 when v(clk)=vhalf rise=25
meas tran tk26 when v(clk)=vhalf rise=26
meas tran tk27 when v(clk)=vhalf rise=27
meas tran tk28 when v(clk)=vhalf rise=28
meas tran tk29 when v(clk)=vhalf rise=29

* rw
meas tran q_read_x find v(q0) at=19.5e-9
meas tran q_read_y find v(q0) at=31.5e-9
let ok = (q_read_x gt vhalf) * (q_read_y lt vhalf)
if step = 0
  meas tran tp_rw_we when v(we)=vhalf rise=1 from=14e-9 to=16e-9
  meas tran tp_rw_a0 when v(a0)=vhalf rise=1 from=14e-9 to=16e-9
  meas tran tp_rw_d0 when v(d0)=vhalf fall=1 from=14e-9 to=16e-9
  let dd = min(min(tp_rw_we, tp_rw_a0), tp_rw_d0) - tk3 - x0 * 1e-9
  set d0 = "$&dd"
end
set p0 = "$&ok"

* a_sr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk7) * (time le tk7 + 1.5e-9) * (v(al0) gt vhalf))) - tk7
  set r1 = "$&rr"
  if rr > 1.4e-9
    echo "error: a_sr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk7 + 1.1 * $r1
meas tran vd_a_sr find v(al0) at=$&tdl
let tst = tk8 - 0.2e-9
meas tran vs_a_sr find v(al0) at=$&tst
let ok = (vd_a_sr gt vhalf) * (vs_a_sr gt vhalf)
if step = 0
  meas tran tp_a_sr when v(a0)=vhalf rise=1 from=33.8e-9 to=35e-9
  let dd = tp_a_sr - tk7 - x1 * 1e-9
  set d1 = "$&dd"
end
set p1 = "$&ok"

* a_sf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk9) * (time le tk9 + 1.5e-9) * (v(al0) lt vhalf))) - tk9
  set r2 = "$&rr"
  if rr > 1.4e-9
    echo "error: a_sf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk9 + 1.1 * $r2
meas tran vd_a_sf find v(al0) at=$&tdl
let tst = tk10 - 0.2e-9
meas tran vs_a_sf find v(al0) at=$&tst
let ok = (vd_a_sf lt vhalf) * (vs_a_sf lt vhalf)
if step = 0
  meas tran tp_a_sf when v(a0)=vhalf fall=1 from=40.2e-9 to=41.4e-9
  let dd = tp_a_sf - tk9 - x2 * 1e-9
  set d2 = "$&dd"
end
set p2 = "$&ok"

* a_hr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk11) * (time le tk11 + 1.5e-9) * (v(al0) gt vhalf))) - tk11
  set r3 = "$&rr"
  if rr > 1.4e-9
    echo "error: a_hr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk11 + 1.1 * $r3
meas tran vd_a_hr find v(al0) at=$&tdl
let tst = tk12 - 0.2e-9
meas tran vs_a_hr find v(al0) at=$&tst
let ok = (vd_a_hr gt vhalf) * (vs_a_hr gt vhalf)
if step = 0
  meas tran tp_a_hr when v(a0)=vhalf fall=1 from=48.4e-9 to=49.6e-9
  let dd = tp_a_hr - tk11 - x3 * 1e-9
  set d3 = "$&dd"
end
set p3 = "$&ok"

* a_hf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk13) * (time le tk13 + 1.5e-9) * (v(al0) lt vhalf))) - tk13
  set r4 = "$&rr"
  if rr > 1.4e-9
    echo "error: a_hf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk13 + 1.1 * $r4
meas tran vd_a_hf find v(al0) at=$&tdl
let tst = tk14 - 0.2e-9
meas tran vs_a_hf find v(al0) at=$&tst
let ok = (vd_a_hf lt vhalf) * (vs_a_hf lt vhalf)
if step = 0
  meas tran tp_a_hf when v(a0)=vhalf rise=1 from=54.8e-9 to=56e-9
  let dd = tp_a_hf - tk13 - x4 * 1e-9
  set d4 = "$&dd"
end
set p4 = "$&ok"

* d_sr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk7) * (time le tk7 + 1.5e-9) * (v(dl0) gt vhalf))) - tk7
  set r5 = "$&rr"
  if rr > 1.4e-9
    echo "error: d_sr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk7 + 1.1 * $r5
meas tran vd_d_sr find v(dl0) at=$&tdl
let tst = tk8 - 0.2e-9
meas tran vs_d_sr find v(dl0) at=$&tst
let ok = (vd_d_sr gt vhalf) * (vs_d_sr gt vhalf)
if step = 0
  meas tran tp_d_sr when v(d0)=vhalf rise=1 from=33.8e-9 to=35e-9
  let dd = tp_d_sr - tk7 - x5 * 1e-9
  set d5 = "$&dd"
end
set p5 = "$&ok"

* d_sf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk9) * (time le tk9 + 1.5e-9) * (v(dl0) lt vhalf))) - tk9
  set r6 = "$&rr"
  if rr > 1.4e-9
    echo "error: d_sf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk9 + 1.1 * $r6
meas tran vd_d_sf find v(dl0) at=$&tdl
let tst = tk10 - 0.2e-9
meas tran vs_d_sf find v(dl0) at=$&tst
let ok = (vd_d_sf lt vhalf) * (vs_d_sf lt vhalf)
if step = 0
  meas tran tp_d_sf when v(d0)=vhalf fall=1 from=40.2e-9 to=41.4e-9
  let dd = tp_d_sf - tk9 - x6 * 1e-9
  set d6 = "$&dd"
end
set p6 = "$&ok"

* d_hr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk11) * (time le tk11 + 1.5e-9) * (v(dl0) gt vhalf))) - tk11
  set r7 = "$&rr"
  if rr > 1.4e-9
    echo "error: d_hr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk11 + 1.1 * $r7
meas tran vd_d_hr find v(dl0) at=$&tdl
let tst = tk12 - 0.2e-9
meas tran vs_d_hr find v(dl0) at=$&tst
let ok = (vd_d_hr gt vhalf) * (vs_d_hr gt vhalf)
if step = 0
  meas tran tp_d_hr when v(d0)=vhalf fall=1 from=48.4e-9 to=49.6e-9
  let dd = tp_d_hr - tk11 - x7 * 1e-9
  set d7 = "$&dd"
end
set p7 = "$&ok"

* d_hf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk13) * (time le tk13 + 1.5e-9) * (v(dl0) lt vhalf))) - tk13
  set r8 = "$&rr"
  if rr > 1.4e-9
    echo "error: d_hf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk13 + 1.1 * $r8
meas tran vd_d_hf find v(dl0) at=$&tdl
let tst = tk14 - 0.2e-9
meas tran vs_d_hf find v(dl0) at=$&tst
let ok = (vd_d_hf lt vhalf) * (vs_d_hf lt vhalf)
if step = 0
  meas tran tp_d_hf when v(d0)=vhalf rise=1 from=54.8e-9 to=56e-9
  let dd = tp_d_hf - tk13 - x8 * 1e-9
  set d8 = "$&dd"
end
set p8 = "$&ok"

* w_sr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk15) * (time le tk15 + 1.5e-9) * (v(xctrl.weq) gt vhalf))) - tk15
  set r9 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_sr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk15 + 1.1 * $r9
meas tran vd_w_sr find v(xctrl.weq) at=$&tdl
let tst = tk16 - 0.2e-9
meas tran vs_w_sr find v(xctrl.weq) at=$&tst
if step = 0
  let rr = vecmin(time + (1 - (time ge tk15) * (time le tk15 + 1.5e-9) * (v(xctrl.gckd) gt vhalf))) - tk15
  set g9 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_sr: the gated clock does not pulse at the good end"
    quit 1
  end
end
let tdl = tk15 + 1.1 * $g9
meas tran vp_w_sr find v(xctrl.gckd) at=$&tdl
let ok = (vd_w_sr gt vhalf) * (vs_w_sr gt vhalf) * (vp_w_sr gt vhalf)
if step = 0
  meas tran tp_w_sr when v(we)=vhalf rise=1 from=59.4e-9 to=60.6e-9
  let dd = tp_w_sr - tk15 - x9 * 1e-9
  set d9 = "$&dd"
end
set p9 = "$&ok"

* w_sf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk17) * (time le tk17 + 1.5e-9) * (v(xctrl.weq) lt vhalf))) - tk17
  set r10 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_sf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk17 + 1.1 * $r10
meas tran vd_w_sf find v(xctrl.weq) at=$&tdl
let tst = tk18 - 0.2e-9
meas tran vs_w_sf find v(xctrl.weq) at=$&tst
let vp_w_sf = vecmax(v(xctrl.gckd) * (time ge tk17) * (time le tk17 + 1.5e-9))
let ok = (vd_w_sf lt vhalf) * (vs_w_sf lt vhalf) * (vp_w_sf lt 0.1 * vhigh)
if step = 0
  meas tran tp_w_sf when v(we)=vhalf fall=1 from=65.8e-9 to=67e-9
  let dd = tp_w_sf - tk17 - x10 * 1e-9
  set d10 = "$&dd"
end
set p10 = "$&ok"

* w_hr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk19) * (time le tk19 + 1.5e-9) * (v(xctrl.weq) gt vhalf))) - tk19
  set r11 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_hr: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk19 + 1.1 * $r11
meas tran vd_w_hr find v(xctrl.weq) at=$&tdl
let tst = tk20 - 0.2e-9
meas tran vs_w_hr find v(xctrl.weq) at=$&tst
if step = 0
  let rr = vecmin(time + (1 - (time ge tk19) * (time le tk19 + 1.5e-9) * (v(xctrl.gckd) gt vhalf))) - tk19
  set g11 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_hr: the gated clock does not pulse at the good end"
    quit 1
  end
end
let tdl = tk19 + 1.1 * $g11
meas tran vp_w_hr find v(xctrl.gckd) at=$&tdl
let ok = (vd_w_hr gt vhalf) * (vs_w_hr gt vhalf) * (vp_w_hr gt vhalf)
if step = 0
  meas tran tp_w_hr when v(we)=vhalf fall=1 from=74e-9 to=75.2e-9
  let dd = tp_w_hr - tk19 - x11 * 1e-9
  set d11 = "$&dd"
end
set p11 = "$&ok"

* w_hf
if step = 0
  let rr = vecmin(time + (1 - (time ge tk21) * (time le tk21 + 1.5e-9) * (v(xctrl.weq) lt vhalf))) - tk21
  set r12 = "$&rr"
  if rr > 1.4e-9
    echo "error: w_hf: the output does not move at the good end"
    quit 1
  end
end
let tdl = tk21 + 1.1 * $r12
meas tran vd_w_hf find v(xctrl.weq) at=$&tdl
let tst = tk22 - 0.2e-9
meas tran vs_w_hf find v(xctrl.weq) at=$&tst
let vp_w_hf = vecmax(v(xctrl.gckd) * (time ge tk21) * (time le tk21 + 1.5e-9))
let ok = (vd_w_hf lt vhalf) * (vs_w_hf lt vhalf) * (vp_w_hf lt 0.1 * vhigh)
if step = 0
  meas tran tp_w_hf when v(we)=vhalf rise=1 from=80.4e-9 to=81.6e-9
  let dd = tp_w_hf - tk21 - x12 * 1e-9
  set d12 = "$&dd"
end
set p12 = "$&ok"

* c_sr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk23) * (time le tk23 + 1.5e-9) * (v(xctrl.cyc) gt vhalf))) - tk23
  set g13 = "$&rr"
  if rr > 1.4e-9
    echo "error: c_sr: the gated clock does not pulse at the good end"
    quit 1
  end
end
let tdl = tk23 + 1.1 * $g13
meas tran vp_c_sr find v(xctrl.cyc) at=$&tdl
let ok = (vp_c_sr gt vhalf)
if step = 0
  meas tran tp_c_sr when v(ce)=vhalf rise=1 from=85e-9 to=86.2e-9
  let dd = tp_c_sr - tk23 - x13 * 1e-9
  set d13 = "$&dd"
end
set p13 = "$&ok"

* c_sf
let vp_c_sf = vecmax(v(xctrl.cyc) * (time ge tk25) * (time le tk25 + 1.5e-9))
let ok = (vp_c_sf lt 0.1 * vhigh)
if step = 0
  meas tran tp_c_sf when v(ce)=vhalf fall=1 from=91.4e-9 to=92.6e-9
  let dd = tp_c_sf - tk25 - x14 * 1e-9
  set d14 = "$&dd"
end
set p14 = "$&ok"

* c_hr
if step = 0
  let rr = vecmin(time + (1 - (time ge tk27) * (time le tk27 + 1.5e-9) * (v(xctrl.cyc) gt vhalf))) - tk27
  set g15 = "$&rr"
  if rr > 1.4e-9
    echo "error: c_hr: the gated clock does not pulse at the good end"
    quit 1
  end
end
let tdl = tk27 + 1.1 * $g15
meas tran vp_c_hr find v(xctrl.cyc) at=$&tdl
let ok = (vp_c_hr gt vhalf)
if step = 0
  meas tran tp_c_hr when v(ce)=vhalf fall=1 from=99.6e-9 to=100.8e-9
  let dd = tp_c_hr - tk27 - x15 * 1e-9
  set d15 = "$&dd"
end
set p15 = "$&ok"

* c_hf
let vp_c_hf = vecmax(v(xctrl.cyc) * (time ge tk29) * (time le tk29 + 1.5e-9))
let ok = (vp_c_hf lt 0.1 * vhigh)
if step = 0
  meas tran tp_c_hf when v(ce)=vhalf rise=1 from=106e-9 to=107.2e-9
  let dd = tp_c_hf - tk29 - x16 * 1e-9
  set d16 = "$&dd"
end
set p16 = "$&ok"

destroy all
let pass[0] = $p0
let pass[1] = $p1
let pass[2] = $p2
let pass[3] = $p3
let pass[4] = $p4
let pass[5] = $p5
let pass[6] = $p6
let pass[7] = $p7
let pass[8] = $p8
let pass[9] = $p9
let pass[10] = $p10
let pass[11] = $p11
let pass[12] = $p12
let pass[13] = $p13
let pass[14] = $p14
let pass[15] = $p15
let pass[16] = $p16
if step = 0
  let delta[0] = $d0 * 1e9
  let delta[1] = $d1 * 1e9
  let delta[2] = $d2 * 1e9
  let delta[3] = $d3 * 1e9
  let delta[4] = $d4 * 1e9
  let delta[5] = $d5 * 1e9
  let delta[6] = $d6 * 1e9
  let delta[7] = $d7 * 1e9
  let delta[8] = $d8 * 1e9
  let delta[9] = $d9 * 1e9
  let delta[10] = $d10 * 1e9
  let delta[11] = $d11 * 1e9
  let delta[12] = $d12 * 1e9
  let delta[13] = $d13 * 1e9
  let delta[14] = $d14 * 1e9
  let delta[15] = $d15 * 1e9
  let delta[16] = $d16 * 1e9
  if vecmin(pass) < 1
    echo "error: a search fails at its good end"
    print pass
    quit 1
  end
end
if step = 1
  if vecmax(pass) > 0
    echo "error: a search passes at its bad end"
    print pass
    quit 1
  end
end
if step > 1
  let good = pass * x + (1 - pass) * good
  let bad = pass * bad + (1 - pass) * x
end
let step = step + 1
end

* pin to pin at the last passing offsets, in ns; setup counts before CLK, hold after it
let pin = good + delta
let setup_ce_ns = max(-pin[13], -pin[14])
let hold_ce_ns = max(pin[15], pin[16])
let setup_we_ns = max(-pin[9], -pin[10])
let hold_we_ns = max(pin[11], pin[12])
let setup_a0_ns = max(-pin[1], -pin[2])
let hold_a0_ns = max(pin[3], pin[4])
let setup_d0_ns = max(-pin[5], -pin[6])
let hold_d0_ns = max(pin[7], pin[8])
let hold_read_write_ns = pin[0]
let setup_ns = max(max(setup_ce_ns, setup_we_ns), max(setup_a0_ns, setup_d0_ns))
let hold_ns = max(max(max(hold_ce_ns, hold_we_ns), max(hold_a0_ns, hold_d0_ns)), hold_read_write_ns)
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "setup_ce_ns = $&setup_ce_ns"
echo "hold_ce_ns = $&hold_ce_ns"
echo "setup_we_ns = $&setup_we_ns"
echo "hold_we_ns = $&hold_we_ns"
echo "setup_a0_ns = $&setup_a0_ns"
echo "hold_a0_ns = $&hold_a0_ns"
echo "setup_d0_ns = $&setup_d0_ns"
echo "hold_d0_ns = $&hold_d0_ns"
echo "hold_read_write_ns = $&hold_read_write_ns"
.endc

.end
