FLARE-BANK write_slack: replica-timed write of one column, real drivers

.include ../spice/fb_replica.spice
.include ../spice/fb_ctrl.spice

* estimated wire loads are scaled by wire (0.5 and 2 in the crossing runs)
.param wire=1

VDD VDD 0 {vdd}

* CYC as the cycle latch's gated clock would deliver it; WEQ high for a write, address 0
VCY CYS 0 PULSE(0 {vdd} 0.5n 50p 50p 8n 20n)
XCY CYC CYS VDD 0 sg13g2_buf_4
VWE WES 0 {vdd}
XWE WEQ WES VDD 0 sg13g2_buf_1

* write data, settled before CYC rises: 1 into the target column, 0 into the others
VD DS 0 PWL(0 0 0.1n 0 0.15n {vdd})
XBD D DS VDD 0 sg13g2_buf_1
VDO DOS 0 0
XBDO DO DOS VDD 0 sg13g2_buf_2

* self-timed core, row decoder and replica column
Xtim CYC WEQ RBL RWL WLEN WEN SAE PCHB VDD 0 fb_ctrl_timing
Xdec 0 0 0 0 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD 0 fb_rowdec
Xrep RWL RBL VDD 0 fb_replica
Xpre_r RBL VDD PCHB VDD fb_precharge
Xwd_r RBL VDD 0 0 VDD 0 fb_wdrv
Xsa_r RBL VDD 0 SAQR SAQBR VDD 0 fb_sa

* column 15; its cell on WL0 is written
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
Xwd15 BL15 BLB15 D WEN VDD 0 fb_wdrv
Xsa15 BL15 BLB15 SAE SQ15 SQB15 VDD 0 fb_sa
Xq15 SQ15 SQB15 Q15 VDD 0 fb_ctrl_qlatch
Cbl15 BL15 0 {6f*wire}
Cblb15 BLB15 0 {6f*wire}

* the other 15 columns: their cell on WL0 and periphery, written with 0
* The other 15 cells of each such column are lumped with the wire: 4 fF of access junctions
* (a column of 15 idle cells swept 200 mV below VDD at sf, -40 C), so WEN and WL see
* bitlines that really fall.
Xr0c0 BL0 BLB0 WL0 VDD 0 fb_bitcell
Xpre0 BL0 BLB0 PCHB VDD fb_precharge
Xwd0 BL0 BLB0 DO WEN VDD 0 fb_wdrv
Xsa0 BL0 BLB0 SAE SQ0 SQB0 VDD 0 fb_sa
Cbl0 BL0 0 {4f + 6f*wire}
Cblb0 BLB0 0 {4f + 6f*wire}
Xr0c1 BL1 BLB1 WL0 VDD 0 fb_bitcell
Xpre1 BL1 BLB1 PCHB VDD fb_precharge
Xwd1 BL1 BLB1 DO WEN VDD 0 fb_wdrv
Xsa1 BL1 BLB1 SAE SQ1 SQB1 VDD 0 fb_sa
Cbl1 BL1 0 {4f + 6f*wire}
Cblb1 BLB1 0 {4f + 6f*wire}
Xr0c2 BL2 BLB2 WL0 VDD 0 fb_bitcell
Xpre2 BL2 BLB2 PCHB VDD fb_precharge
Xwd2 BL2 BLB2 DO WEN VDD 0 fb_wdrv
Xsa2 BL2 BLB2 SAE SQ2 SQB2 VDD 0 fb_sa
Cbl2 BL2 0 {4f + 6f*wire}
Cblb2 BLB2 0 {4f + 6f*wire}
Xr0c3 BL3 BLB3 WL0 VDD 0 fb_bitcell
Xpre3 BL3 BLB3 PCHB VDD fb_precharge
Xwd3 BL3 BLB3 DO WEN VDD 0 fb_wdrv
Xsa3 BL3 BLB3 SAE SQ3 SQB3 VDD 0 fb_sa
Cbl3 BL3 0 {4f + 6f*wire}
Cblb3 BLB3 0 {4f + 6f*wire}
Xr0c4 BL4 BLB4 WL0 VDD 0 fb_bitcell
Xpre4 BL4 BLB4 PCHB VDD fb_precharge
Xwd4 BL4 BLB4 DO WEN VDD 0 fb_wdrv
Xsa4 BL4 BLB4 SAE SQ4 SQB4 VDD 0 fb_sa
Cbl4 BL4 0 {4f + 6f*wire}
Cblb4 BLB4 0 {4f + 6f*wire}
Xr0c5 BL5 BLB5 WL0 VDD 0 fb_bitcell
Xpre5 BL5 BLB5 PCHB VDD fb_precharge
Xwd5 BL5 BLB5 DO WEN VDD 0 fb_wdrv
Xsa5 BL5 BLB5 SAE SQ5 SQB5 VDD 0 fb_sa
Cbl5 BL5 0 {4f + 6f*wire}
Cblb5 BLB5 0 {4f + 6f*wire}
Xr0c6 BL6 BLB6 WL0 VDD 0 fb_bitcell
Xpre6 BL6 BLB6 PCHB VDD fb_precharge
Xwd6 BL6 BLB6 DO WEN VDD 0 fb_wdrv
Xsa6 BL6 BLB6 SAE SQ6 SQB6 VDD 0 fb_sa
Cbl6 BL6 0 {4f + 6f*wire}
Cblb6 BLB6 0 {4f + 6f*wire}
Xr0c7 BL7 BLB7 WL0 VDD 0 fb_bitcell
Xpre7 BL7 BLB7 PCHB VDD fb_precharge
Xwd7 BL7 BLB7 DO WEN VDD 0 fb_wdrv
Xsa7 BL7 BLB7 SAE SQ7 SQB7 VDD 0 fb_sa
Cbl7 BL7 0 {4f + 6f*wire}
Cblb7 BLB7 0 {4f + 6f*wire}
Xr0c8 BL8 BLB8 WL0 VDD 0 fb_bitcell
Xpre8 BL8 BLB8 PCHB VDD fb_precharge
Xwd8 BL8 BLB8 DO WEN VDD 0 fb_wdrv
Xsa8 BL8 BLB8 SAE SQ8 SQB8 VDD 0 fb_sa
Cbl8 BL8 0 {4f + 6f*wire}
Cblb8 BLB8 0 {4f + 6f*wire}
Xr0c9 BL9 BLB9 WL0 VDD 0 fb_bitcell
Xpre9 BL9 BLB9 PCHB VDD fb_precharge
Xwd9 BL9 BLB9 DO WEN VDD 0 fb_wdrv
Xsa9 BL9 BLB9 SAE SQ9 SQB9 VDD 0 fb_sa
Cbl9 BL9 0 {4f + 6f*wire}
Cblb9 BLB9 0 {4f + 6f*wire}
Xr0c10 BL10 BLB10 WL0 VDD 0 fb_bitcell
Xpre10 BL10 BLB10 PCHB VDD fb_precharge
Xwd10 BL10 BLB10 DO WEN VDD 0 fb_wdrv
Xsa10 BL10 BLB10 SAE SQ10 SQB10 VDD 0 fb_sa
Cbl10 BL10 0 {4f + 6f*wire}
Cblb10 BLB10 0 {4f + 6f*wire}
Xr0c11 BL11 BLB11 WL0 VDD 0 fb_bitcell
Xpre11 BL11 BLB11 PCHB VDD fb_precharge
Xwd11 BL11 BLB11 DO WEN VDD 0 fb_wdrv
Xsa11 BL11 BLB11 SAE SQ11 SQB11 VDD 0 fb_sa
Cbl11 BL11 0 {4f + 6f*wire}
Cblb11 BLB11 0 {4f + 6f*wire}
Xr0c12 BL12 BLB12 WL0 VDD 0 fb_bitcell
Xpre12 BL12 BLB12 PCHB VDD fb_precharge
Xwd12 BL12 BLB12 DO WEN VDD 0 fb_wdrv
Xsa12 BL12 BLB12 SAE SQ12 SQB12 VDD 0 fb_sa
Cbl12 BL12 0 {4f + 6f*wire}
Cblb12 BLB12 0 {4f + 6f*wire}
Xr0c13 BL13 BLB13 WL0 VDD 0 fb_bitcell
Xpre13 BL13 BLB13 PCHB VDD fb_precharge
Xwd13 BL13 BLB13 DO WEN VDD 0 fb_wdrv
Xsa13 BL13 BLB13 SAE SQ13 SQB13 VDD 0 fb_sa
Cbl13 BL13 0 {4f + 6f*wire}
Cblb13 BLB13 0 {4f + 6f*wire}
Xr0c14 BL14 BLB14 WL0 VDD 0 fb_bitcell
Xpre14 BL14 BLB14 PCHB VDD fb_precharge
Xwd14 BL14 BLB14 DO WEN VDD 0 fb_wdrv
Xsa14 BL14 BLB14 SAE SQ14 SQB14 VDD 0 fb_sa
Cbl14 BL14 0 {4f + 6f*wire}
Cblb14 BLB14 0 {4f + 6f*wire}

* estimated wire loads, as at the top level
Cwl0 WL0 0 {8f*wire}
Cwl1 WL1 0 {8f*wire}
Cwl2 WL2 0 {8f*wire}
Cwl3 WL3 0 {8f*wire}
Cwl4 WL4 0 {8f*wire}
Cwl5 WL5 0 {8f*wire}
Cwl6 WL6 0 {8f*wire}
Cwl7 WL7 0 {8f*wire}
Cwl8 WL8 0 {8f*wire}
Cwl9 WL9 0 {8f*wire}
Cwl10 WL10 0 {8f*wire}
Cwl11 WL11 0 {8f*wire}
Cwl12 WL12 0 {8f*wire}
Cwl13 WL13 0 {8f*wire}
Cwl14 WL14 0 {8f*wire}
Cwl15 WL15 0 {8f*wire}
Crwl RWL 0 {8f*wire}
Crbl RBL 0 {6f*wire}
Cpchb PCHB 0 {8f*wire}
Csae SAE 0 {8f*wire}
Cwen WEN 0 {8f*wire}

* target cell holds 0 and is written with 1; the rest of its column alternates
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(xr1c15.q)={vdd} v(xr1c15.qb)=0
.ic v(xr2c15.q)=0 v(xr2c15.qb)={vdd}
.ic v(xr3c15.q)={vdd} v(xr3c15.qb)=0
.ic v(xr4c15.q)=0 v(xr4c15.qb)={vdd}
.ic v(xr5c15.q)={vdd} v(xr5c15.qb)=0
.ic v(xr6c15.q)=0 v(xr6c15.qb)={vdd}
.ic v(xr7c15.q)={vdd} v(xr7c15.qb)=0
.ic v(xr8c15.q)=0 v(xr8c15.qb)={vdd}
.ic v(xr9c15.q)={vdd} v(xr9c15.qb)=0
.ic v(xr10c15.q)=0 v(xr10c15.qb)={vdd}
.ic v(xr11c15.q)={vdd} v(xr11c15.qb)=0
.ic v(xr12c15.q)=0 v(xr12c15.qb)={vdd}
.ic v(xr13c15.q)={vdd} v(xr13c15.qb)=0
.ic v(xr14c15.q)=0 v(xr14c15.qb)={vdd}
.ic v(xr15c15.q)={vdd} v(xr15c15.qb)=0

* the other cells on WL0 hold 1, so their write flips them too
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0
.ic v(xr0c2.q)={vdd} v(xr0c2.qb)=0
.ic v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr0c4.q)={vdd} v(xr0c4.qb)=0
.ic v(xr0c5.q)={vdd} v(xr0c5.qb)=0
.ic v(xr0c6.q)={vdd} v(xr0c6.qb)=0
.ic v(xr0c7.q)={vdd} v(xr0c7.qb)=0
.ic v(xr0c8.q)={vdd} v(xr0c8.qb)=0
.ic v(xr0c9.q)={vdd} v(xr0c9.qb)=0
.ic v(xr0c10.q)={vdd} v(xr0c10.qb)=0
.ic v(xr0c11.q)={vdd} v(xr0c11.qb)=0
.ic v(xr0c12.q)={vdd} v(xr0c12.qb)=0
.ic v(xr0c13.q)={vdd} v(xr0c13.qb)=0
.ic v(xr0c14.q)={vdd} v(xr0c14.qb)=0
.nodeset v(xq15.out)=0 v(xq15.outb)={vdd}

.save v(CYC) v(WL0) v(RWL) v(RBL) v(WEN) v(PCHB) v(SAE) v(BL15) v(BLB15) v(xr0c15.q) v(xr0c15.qb)
* Every node gets 1 Tohm to ground. Without it some mismatch samples at ss, -40 C fail every
* operating-point method, and ngspice's transient fallback drops the .ic preset, so the cell
* would start out written. The 1 pA per volt is far below any device current in the write.
.option method=gear rshunt=1e12

.control
set num_threads=1
tran 10p 4n 0 10p

meas tran vhigh find v(CYC) at=3.9n
let vhalf = vhigh / 2
let last = length(time) - 1
let index = vector(length(time))

* Crossings are interpolated between time points, and found without meas, which would stop the
* run where a node never crosses.
* wordline pulse at WL0; it always ends, because CYC falls long after this window
let wl_up = v(wl0) gt vhalf
if vecmax(wl_up) < 0.5
  echo "error: WL0 never rises"
  quit 1
end
let k = vecmin(index + (1 - wl_up) * 1e9)
let t_wl_rise = time[k-1] + (vhalf - v(wl0)[k-1]) / (v(wl0)[k] - v(wl0)[k-1]) * (time[k] - time[k-1])
let k = vecmax(index * wl_up)
let wl_closed = k lt last
if k >= last
  let k = last - 1
end
let t_wl_fall = time[k] + (v(wl0)[k] - vhalf) / (v(wl0)[k] - v(wl0)[k+1]) * (time[k+1] - time[k])
let wl_pulse_ps = (t_wl_fall - t_wl_rise) * 1e12

* Flip time: both storage nodes past VDD/2, the later of the two crossings. A cell that does not
* end up written, or that did not start from its preset, gets a flip time 1 ns after the end of
* the run, so its slack is clearly negative.
let q = v(xr0c15.q)
let qb = v(xr0c15.qb)
let flipped = (q gt vhalf) * (qb lt vhalf)
let cell_written = (q[last] gt vhalf) * (qb[last] lt vhalf)
let preset_held = (q[0] lt vhalf) * (qb[0] gt vhalf)
let t_flip = time[last] + 1e-9
if cell_written * preset_held > 0.5
  let k = vecmin(index + (1 - flipped) * 1e9)
  let rise_part = (vhalf - q[k-1]) / (q[k] - q[k-1])
  let fall_part = (qb[k-1] - vhalf) / (qb[k-1] - qb[k])
  let part = max(max(rise_part, fall_part), 0)
  let t_flip = time[k-1] + part * (time[k] - time[k-1])
end
let flip_ps = (t_flip - t_wl_rise) * 1e12
let write_slack_ps = (t_wl_fall - t_flip) * 1e12

* bitline pull-down and write enable, for reading the slack apart
let blb_low = v(blb15) lt (0.1 * vhigh)
let t_blb_low = vecmin(time + (1 - blb_low) * 1)
let bl_pull_ps = (t_blb_low - t_wl_rise) * 1e12
let wen_up = v(wen) gt vhalf
let t_wen_rise = vecmin(time + (1 - wen_up) * 1)
let wen_after_wl_ps = (t_wen_rise - t_wl_rise) * 1e12

echo "write_slack_ps = $&write_slack_ps"
echo "wl_pulse_ps = $&wl_pulse_ps"
echo "flip_ps = $&flip_ps"
echo "bl_pull_ps = $&bl_pull_ps"
echo "wen_after_wl_ps = $&wen_after_wl_ps"
echo "cell_written = $&cell_written"
echo "wl_closed = $&wl_closed"
echo "preset_held = $&preset_held"
.endc
.end
