blk_precharge: bitline restore after a write

.include ../spice/fb_bitcell.spice
.include ../spice/fb_precharge.spice

* estimated wire loads are scaled by wire (0.5 and 2 in the crossing runs)
.param wire=1

VSUP VDD 0 {vdd}
VGND VSS 0 0

* column: 16 cells with the wordline low, wire, precharge
XC0 BL BLB VSS VDD VSS fb_bitcell
XC1 BL BLB VSS VDD VSS fb_bitcell
XC2 BL BLB VSS VDD VSS fb_bitcell
XC3 BL BLB VSS VDD VSS fb_bitcell
XC4 BL BLB VSS VDD VSS fb_bitcell
XC5 BL BLB VSS VDD VSS fb_bitcell
XC6 BL BLB VSS VDD VSS fb_bitcell
XC7 BL BLB VSS VDD VSS fb_bitcell
XC8 BL BLB VSS VDD VSS fb_bitcell
XC9 BL BLB VSS VDD VSS fb_bitcell
XC10 BL BLB VSS VDD VSS fb_bitcell
XC11 BL BLB VSS VDD VSS fb_bitcell
XC12 BL BLB VSS VDD VSS fb_bitcell
XC13 BL BLB VSS VDD VSS fb_bitcell
XC14 BL BLB VSS VDD VSS fb_bitcell
XC15 BL BLB VSS VDD VSS fb_bitcell
CWBL BL VSS {5f*wire}
CWBLB BLB VSS {5f*wire}
XDUT BL BLB PCHB VDD fb_precharge

* cell data alternates; the written cell (XC0) holds 0
.ic v(XC0.Q)=0 v(XC0.QB)={vdd}
.ic v(XC1.Q)={vdd} v(XC1.QB)=0
.ic v(XC2.Q)=0 v(XC2.QB)={vdd}
.ic v(XC3.Q)={vdd} v(XC3.QB)=0
.ic v(XC4.Q)=0 v(XC4.QB)={vdd}
.ic v(XC5.Q)={vdd} v(XC5.QB)=0
.ic v(XC6.Q)=0 v(XC6.QB)={vdd}
.ic v(XC7.Q)={vdd} v(XC7.QB)=0
.ic v(XC8.Q)=0 v(XC8.QB)={vdd}
.ic v(XC9.Q)={vdd} v(XC9.QB)=0
.ic v(XC10.Q)=0 v(XC10.QB)={vdd}
.ic v(XC11.Q)={vdd} v(XC11.QB)=0
.ic v(XC12.Q)=0 v(XC12.QB)={vdd}
.ic v(XC13.Q)={vdd} v(XC13.QB)=0
.ic v(XC14.Q)=0 v(XC14.QB)={vdd}
.ic v(XC15.Q)={vdd} v(XC15.QB)=0

* full write swing left on the bitlines
.ic v(BL)=0 v(BLB)={vdd}

* PCHB driver, also loaded by the other 15 columns and the replica bitline
VPC PCS 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
XBPC PCHB PCS VDD VSS sg13g2_buf_4
XPO0 BLO0 BLBO0 PCHB VDD fb_precharge
CBLO0 BLO0 VSS {10f*wire}
CBLBO0 BLBO0 VSS {10f*wire}
.ic v(BLO0)=0 v(BLBO0)={vdd}
XPO1 BLO1 BLBO1 PCHB VDD fb_precharge
CBLO1 BLO1 VSS {10f*wire}
CBLBO1 BLBO1 VSS {10f*wire}
.ic v(BLO1)=0 v(BLBO1)={vdd}
XPO2 BLO2 BLBO2 PCHB VDD fb_precharge
CBLO2 BLO2 VSS {10f*wire}
CBLBO2 BLBO2 VSS {10f*wire}
.ic v(BLO2)=0 v(BLBO2)={vdd}
XPO3 BLO3 BLBO3 PCHB VDD fb_precharge
CBLO3 BLO3 VSS {10f*wire}
CBLBO3 BLBO3 VSS {10f*wire}
.ic v(BLO3)=0 v(BLBO3)={vdd}
XPO4 BLO4 BLBO4 PCHB VDD fb_precharge
CBLO4 BLO4 VSS {10f*wire}
CBLBO4 BLBO4 VSS {10f*wire}
.ic v(BLO4)=0 v(BLBO4)={vdd}
XPO5 BLO5 BLBO5 PCHB VDD fb_precharge
CBLO5 BLO5 VSS {10f*wire}
CBLBO5 BLBO5 VSS {10f*wire}
.ic v(BLO5)=0 v(BLBO5)={vdd}
XPO6 BLO6 BLBO6 PCHB VDD fb_precharge
CBLO6 BLO6 VSS {10f*wire}
CBLBO6 BLBO6 VSS {10f*wire}
.ic v(BLO6)=0 v(BLBO6)={vdd}
XPO7 BLO7 BLBO7 PCHB VDD fb_precharge
CBLO7 BLO7 VSS {10f*wire}
CBLBO7 BLBO7 VSS {10f*wire}
.ic v(BLO7)=0 v(BLBO7)={vdd}
XPO8 BLO8 BLBO8 PCHB VDD fb_precharge
CBLO8 BLO8 VSS {10f*wire}
CBLBO8 BLBO8 VSS {10f*wire}
.ic v(BLO8)=0 v(BLBO8)={vdd}
XPO9 BLO9 BLBO9 PCHB VDD fb_precharge
CBLO9 BLO9 VSS {10f*wire}
CBLBO9 BLBO9 VSS {10f*wire}
.ic v(BLO9)=0 v(BLBO9)={vdd}
XPO10 BLO10 BLBO10 PCHB VDD fb_precharge
CBLO10 BLO10 VSS {10f*wire}
CBLBO10 BLBO10 VSS {10f*wire}
.ic v(BLO10)=0 v(BLBO10)={vdd}
XPO11 BLO11 BLBO11 PCHB VDD fb_precharge
CBLO11 BLO11 VSS {10f*wire}
CBLBO11 BLBO11 VSS {10f*wire}
.ic v(BLO11)=0 v(BLBO11)={vdd}
XPO12 BLO12 BLBO12 PCHB VDD fb_precharge
CBLO12 BLO12 VSS {10f*wire}
CBLBO12 BLBO12 VSS {10f*wire}
.ic v(BLO12)=0 v(BLBO12)={vdd}
XPO13 BLO13 BLBO13 PCHB VDD fb_precharge
CBLO13 BLO13 VSS {10f*wire}
CBLBO13 BLBO13 VSS {10f*wire}
.ic v(BLO13)=0 v(BLBO13)={vdd}
XPO14 BLO14 BLBO14 PCHB VDD fb_precharge
CBLO14 BLO14 VSS {10f*wire}
CBLBO14 BLBO14 VSS {10f*wire}
.ic v(BLO14)=0 v(BLBO14)={vdd}
XPO15 BLO15 BLBO15 PCHB VDD fb_precharge
CBLO15 BLO15 VSS {10f*wire}
CBLBO15 BLBO15 VSS {10f*wire}
.ic v(BLO15)=0 v(BLBO15)={vdd}

.save v(VDD) v(PCHB) v(BL) v(BLB)

.control
set num_threads=1
tran 2p 4n 0 2p
let half = 0.5*vecmax(v(vdd))
let top = vecmax(v(vdd)) - 0.01
meas tran t_bl trig v(pchb) val=$&half fall=1 targ v(bl) val=$&top rise=1
meas tran t_blb trig v(pchb) val=$&half fall=1 targ v(blb) val=$&top rise=1
let restore_bl_ps = t_bl*1e12
let restore_blb_ps = t_blb*1e12
let restore_ps = max(restore_bl_ps, restore_blb_ps)
print restore_bl_ps restore_blb_ps restore_ps
.endc

.end
