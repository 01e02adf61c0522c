FLARE-BANK split: replica-timed bitline split at sense enable, far columns, real drivers

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/fb_replica.spice
.include ../spice/fb_ctrl.spice

VDD VDD 0 {vdd}

* CYC as the cycle latch's gated clock would deliver it; WEQ low for a read, address 0
VCY CYS 0 PULSE(0 {vdd} 1n 50p 50p 8n 20n)
XCY CYC CYS VDD 0 sg13g2_buf_4

* self-timed core, row decoder and replica column
Xtim CYC 0 RBL RWL WLEN WEN SAE PCHB VDD 0 fb_ctrl_timing
Xdec 0 0 0 0 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD 0 fb_rowdec
Xrep RWL RBL PCHB VDD 0 fb_replica

* columns 15 (read 0) and 14 (read 1), each with 15 cells of the opposite data leaking onto the high side
Xr0c14 BL14 BLB14 WL0 VDD 0 fb_bitcell
Xr1c14 BL14 BLB14 WL1 VDD 0 fb_bitcell
Xr2c14 BL14 BLB14 WL2 VDD 0 fb_bitcell
Xr3c14 BL14 BLB14 WL3 VDD 0 fb_bitcell
Xr4c14 BL14 BLB14 WL4 VDD 0 fb_bitcell
Xr5c14 BL14 BLB14 WL5 VDD 0 fb_bitcell
Xr6c14 BL14 BLB14 WL6 VDD 0 fb_bitcell
Xr7c14 BL14 BLB14 WL7 VDD 0 fb_bitcell
Xr8c14 BL14 BLB14 WL8 VDD 0 fb_bitcell
Xr9c14 BL14 BLB14 WL9 VDD 0 fb_bitcell
Xr10c14 BL14 BLB14 WL10 VDD 0 fb_bitcell
Xr11c14 BL14 BLB14 WL11 VDD 0 fb_bitcell
Xr12c14 BL14 BLB14 WL12 VDD 0 fb_bitcell
Xr13c14 BL14 BLB14 WL13 VDD 0 fb_bitcell
Xr14c14 BL14 BLB14 WL14 VDD 0 fb_bitcell
Xr15c14 BL14 BLB14 WL15 VDD 0 fb_bitcell
Xpre14 BL14 BLB14 PCHB VDD fb_precharge
Xwd14 BL14 BLB14 0 WEN VDD 0 fb_wdrv
Xsa14 BL14 BLB14 SAE SQ14 SQB14 VDD 0 fb_sa
Xq14 SQ14 SQB14 Q14 VDD 0 fb_ctrl_qlatch
Cbl14 BL14 0 6f
Cblb14 BLB14 0 6f
Xr0c15 BL15 BLB15 WL0 VDD 0 fb_bitcell
Xr1c15 BL15 BLB15 WL1 VDD 0 fb_bitcell
Xr2c15 BL15 BLB15 WL2 VDD 0 fb_bitcell
Xr3c15 BL15 BLB15 WL3 VDD 0 fb_bitcell
Xr4c15 BL15 BLB15 WL4 VDD 0 fb_bitcell
Xr5c15 BL15 BLB15 WL5 VDD 0 fb_bitcell
Xr6c15 BL15 BLB15 WL6 VDD 0 fb_bitcell
Xr7c15 BL15 BLB15 WL7 VDD 0 fb_bitcell
Xr8c15 BL15 BLB15 WL8 VDD 0 fb_bitcell
Xr9c15 BL15 BLB15 WL9 VDD 0 fb_bitcell
Xr10c15 BL15 BLB15 WL10 VDD 0 fb_bitcell
Xr11c15 BL15 BLB15 WL11 VDD 0 fb_bitcell
Xr12c15 BL15 BLB15 WL12 VDD 0 fb_bitcell
Xr13c15 BL15 BLB15 WL13 VDD 0 fb_bitcell
Xr14c15 BL15 BLB15 WL14 VDD 0 fb_bitcell
Xr15c15 BL15 BLB15 WL15 VDD 0 fb_bitcell
Xpre15 BL15 BLB15 PCHB VDD fb_precharge
Xwd15 BL15 BLB15 0 WEN VDD 0 fb_wdrv
Xsa15 BL15 BLB15 SAE SQ15 SQB15 VDD 0 fb_sa
Xq15 SQ15 SQB15 Q15 VDD 0 fb_ctrl_qlatch
Cbl15 BL15 0 6f
Cblb15 BLB15 0 6f

* the other 14 columns as loads on WL0, SAE, WEN and PCHB; their bitlines stay at VDD
Xr0c0 VDD VDD WL0 VDD 0 fb_bitcell
Xpre0 VDD VDD PCHB VDD fb_precharge
Xwd0 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa0 VDD VDD SAE SQ0 SQB0 VDD 0 fb_sa
Xr0c1 VDD VDD WL0 VDD 0 fb_bitcell
Xpre1 VDD VDD PCHB VDD fb_precharge
Xwd1 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa1 VDD VDD SAE SQ1 SQB1 VDD 0 fb_sa
Xr0c2 VDD VDD WL0 VDD 0 fb_bitcell
Xpre2 VDD VDD PCHB VDD fb_precharge
Xwd2 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa2 VDD VDD SAE SQ2 SQB2 VDD 0 fb_sa
Xr0c3 VDD VDD WL0 VDD 0 fb_bitcell
Xpre3 VDD VDD PCHB VDD fb_precharge
Xwd3 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa3 VDD VDD SAE SQ3 SQB3 VDD 0 fb_sa
Xr0c4 VDD VDD WL0 VDD 0 fb_bitcell
Xpre4 VDD VDD PCHB VDD fb_precharge
Xwd4 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa4 VDD VDD SAE SQ4 SQB4 VDD 0 fb_sa
Xr0c5 VDD VDD WL0 VDD 0 fb_bitcell
Xpre5 VDD VDD PCHB VDD fb_precharge
Xwd5 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa5 VDD VDD SAE SQ5 SQB5 VDD 0 fb_sa
Xr0c6 VDD VDD WL0 VDD 0 fb_bitcell
Xpre6 VDD VDD PCHB VDD fb_precharge
Xwd6 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa6 VDD VDD SAE SQ6 SQB6 VDD 0 fb_sa
Xr0c7 VDD VDD WL0 VDD 0 fb_bitcell
Xpre7 VDD VDD PCHB VDD fb_precharge
Xwd7 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa7 VDD VDD SAE SQ7 SQB7 VDD 0 fb_sa
Xr0c8 VDD VDD WL0 VDD 0 fb_bitcell
Xpre8 VDD VDD PCHB VDD fb_precharge
Xwd8 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa8 VDD VDD SAE SQ8 SQB8 VDD 0 fb_sa
Xr0c9 VDD VDD WL0 VDD 0 fb_bitcell
Xpre9 VDD VDD PCHB VDD fb_precharge
Xwd9 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa9 VDD VDD SAE SQ9 SQB9 VDD 0 fb_sa
Xr0c10 VDD VDD WL0 VDD 0 fb_bitcell
Xpre10 VDD VDD PCHB VDD fb_precharge
Xwd10 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa10 VDD VDD SAE SQ10 SQB10 VDD 0 fb_sa
Xr0c11 VDD VDD WL0 VDD 0 fb_bitcell
Xpre11 VDD VDD PCHB VDD fb_precharge
Xwd11 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa11 VDD VDD SAE SQ11 SQB11 VDD 0 fb_sa
Xr0c12 VDD VDD WL0 VDD 0 fb_bitcell
Xpre12 VDD VDD PCHB VDD fb_precharge
Xwd12 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa12 VDD VDD SAE SQ12 SQB12 VDD 0 fb_sa
Xr0c13 VDD VDD WL0 VDD 0 fb_bitcell
Xpre13 VDD VDD PCHB VDD fb_precharge
Xwd13 VDD VDD 0 WEN VDD 0 fb_wdrv
Xsa13 VDD VDD SAE SQ13 SQB13 VDD 0 fb_sa

* estimated wire loads, as in the array and the top level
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

* The load cells on WL0 and the two Q latches get a starting state too: left symmetric, a
* mismatch sample at ss, -40 C could stop the operating point.
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd}
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0
.ic v(xr0c2.q)=0 v(xr0c2.qb)={vdd}
.ic v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr0c4.q)=0 v(xr0c4.qb)={vdd}
.ic v(xr0c5.q)={vdd} v(xr0c5.qb)=0
.ic v(xr0c6.q)=0 v(xr0c6.qb)={vdd}
.ic v(xr0c7.q)={vdd} v(xr0c7.qb)=0
.ic v(xr0c8.q)=0 v(xr0c8.qb)={vdd}
.ic v(xr0c9.q)={vdd} v(xr0c9.qb)=0
.ic v(xr0c10.q)=0 v(xr0c10.qb)={vdd}
.ic v(xr0c11.q)={vdd} v(xr0c11.qb)=0
.ic v(xr0c12.q)=0 v(xr0c12.qb)={vdd}
.ic v(xr0c13.q)={vdd} v(xr0c13.qb)=0
.nodeset v(xq14.out)=0 v(xq14.outb)={vdd} v(xq15.out)=0 v(xq15.outb)={vdd}

* worst data: the selected cell against 15 of the opposite value
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(xr0c14.q)={vdd} v(xr0c14.qb)=0
.ic v(xr1c15.q)={vdd} v(xr1c15.qb)=0
.ic v(xr1c14.q)=0 v(xr1c14.qb)={vdd}
.ic v(xr2c15.q)={vdd} v(xr2c15.qb)=0
.ic v(xr2c14.q)=0 v(xr2c14.qb)={vdd}
.ic v(xr3c15.q)={vdd} v(xr3c15.qb)=0
.ic v(xr3c14.q)=0 v(xr3c14.qb)={vdd}
.ic v(xr4c15.q)={vdd} v(xr4c15.qb)=0
.ic v(xr4c14.q)=0 v(xr4c14.qb)={vdd}
.ic v(xr5c15.q)={vdd} v(xr5c15.qb)=0
.ic v(xr5c14.q)=0 v(xr5c14.qb)={vdd}
.ic v(xr6c15.q)={vdd} v(xr6c15.qb)=0
.ic v(xr6c14.q)=0 v(xr6c14.qb)={vdd}
.ic v(xr7c15.q)={vdd} v(xr7c15.qb)=0
.ic v(xr7c14.q)=0 v(xr7c14.qb)={vdd}
.ic v(xr8c15.q)={vdd} v(xr8c15.qb)=0
.ic v(xr8c14.q)=0 v(xr8c14.qb)={vdd}
.ic v(xr9c15.q)={vdd} v(xr9c15.qb)=0
.ic v(xr9c14.q)=0 v(xr9c14.qb)={vdd}
.ic v(xr10c15.q)={vdd} v(xr10c15.qb)=0
.ic v(xr10c14.q)=0 v(xr10c14.qb)={vdd}
.ic v(xr11c15.q)={vdd} v(xr11c15.qb)=0
.ic v(xr11c14.q)=0 v(xr11c14.qb)={vdd}
.ic v(xr12c15.q)={vdd} v(xr12c15.qb)=0
.ic v(xr12c14.q)=0 v(xr12c14.qb)={vdd}
.ic v(xr13c15.q)={vdd} v(xr13c15.qb)=0
.ic v(xr13c14.q)=0 v(xr13c14.qb)={vdd}
.ic v(xr14c15.q)={vdd} v(xr14c15.qb)=0
.ic v(xr14c14.q)=0 v(xr14c14.qb)={vdd}
.ic v(xr15c15.q)={vdd} v(xr15c15.qb)=0
.ic v(xr15c14.q)=0 v(xr15c14.qb)={vdd}

.save v(CYC) v(SAE) v(RWL) v(xtim.det) v(BL15) v(BLB15) v(BL14) v(BLB14) v(SQ15) v(SQB15) v(SQ14) v(SQB14) v(RBL) v(WL0)
.option method=gear

.control
set num_threads=1
tran 5p 6n 0 20p
meas tran vhigh find v(CYC) at=5n
let vhalf = vhigh / 2
meas tran t_sae when v(sae)=vhalf rise=1
meas tran bl15 find v(bl15) when v(sae)=vhalf rise=1
meas tran blb15 find v(blb15) when v(sae)=vhalf rise=1
meas tran bl14 find v(bl14) when v(sae)=vhalf rise=1
meas tran blb14 find v(blb14) when v(sae)=vhalf rise=1
meas tran t_wl when v(wl0)=vhalf rise=1
meas tran sqb15 find v(sqb15) at=5.5n
meas tran sq14 find v(sq14) at=5.5n
let split_read0_mv = (blb15 - bl15) * 1000
let split_read1_mv = (bl14 - blb14) * 1000
let bl_split_mv = min(split_read0_mv, split_read1_mv)
let sa_resolved = (sqb15 gt vhalf) + (sq14 gt vhalf)
let t_wl_to_sae_ps = (t_sae - t_wl) * 1e12
meas tran t_rwl when v(rwl)=vhalf rise=1
meas tran t_det when v(xtim.det)=vhalf rise=1
meas tran rbl_at_det find v(rbl) when v(xtim.det)=vhalf rise=1
let v_det_mv = (vhigh - rbl_at_det) * 1000
let t_rbl_ps = (t_det - t_rwl) * 1e12
let t_drv_ps = (t_sae - t_det) * 1e12
print split_read0_mv
print split_read1_mv
print bl_split_mv
print sa_resolved
print t_wl_to_sae_ps
print v_det_mv
print t_rbl_ps
print t_drv_ps
.endc
.end
