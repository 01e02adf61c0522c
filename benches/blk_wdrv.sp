blk_wdrv: write driver on one column

.include ../spice/fb_bitcell.spice
.include ../spice/fb_precharge.spice
.include ../spice/fb_wdrv.spice

* estimated wire loads are scaled by wire (0.5 and 2 in the crossing runs)
.param wire=1

VSUP VDD 0 {vdd}
VGND VSS 0 0

* column: target cell XC0 on WL, 15 cells with the wordline low, wire, precharge off
XC0 BL BLB WL VDD VSS fb_bitcell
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
XPC BL BLB VDD VDD fb_precharge
XDUT BL BLB D WEN VDD VSS fb_wdrv

* XC0 holds 0 and is written with 1; the other cells alternate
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
.ic v(BL)={vdd} v(BLB)={vdd}

* rest of the row on WL: 15 cells with bitlines high, and wire
XR1 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR1.Q)=0 v(XR1.QB)={vdd}
XR2 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR2.Q)=0 v(XR2.QB)={vdd}
XR3 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR3.Q)=0 v(XR3.QB)={vdd}
XR4 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR4.Q)=0 v(XR4.QB)={vdd}
XR5 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR5.Q)=0 v(XR5.QB)={vdd}
XR6 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR6.Q)=0 v(XR6.QB)={vdd}
XR7 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR7.Q)=0 v(XR7.QB)={vdd}
XR8 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR8.Q)=0 v(XR8.QB)={vdd}
XR9 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR9.Q)=0 v(XR9.QB)={vdd}
XR10 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR10.Q)=0 v(XR10.QB)={vdd}
XR11 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR11.Q)=0 v(XR11.QB)={vdd}
XR12 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR12.Q)=0 v(XR12.QB)={vdd}
XR13 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR13.Q)=0 v(XR13.QB)={vdd}
XR14 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR14.Q)=0 v(XR14.QB)={vdd}
XR15 VDD VDD WL VDD VSS fb_bitcell
.ic v(XR15.Q)=0 v(XR15.QB)={vdd}
CWWL WL VSS {8f*wire}

* D set up early, WEN and WL from the same edge
VD DS 0 {vdd}
XBD D DS VDD VSS sg13g2_buf_1
VEN ENS 0 PWL(0 0 0.5n 0 0.55n {vdd})
XBEN WEN ENS VDD VSS sg13g2_buf_8
XBWL WL ENS VDD VSS sg13g2_buf_4

* the other 15 write drivers on WEN, on lumped bitlines
XWO0 BLO0 BLBO0 D WEN VDD VSS fb_wdrv
CBLO0 BLO0 VSS {10f*wire}
CBLBO0 BLBO0 VSS {10f*wire}
.ic v(BLO0)={vdd} v(BLBO0)={vdd}
XWO1 BLO1 BLBO1 D WEN VDD VSS fb_wdrv
CBLO1 BLO1 VSS {10f*wire}
CBLBO1 BLBO1 VSS {10f*wire}
.ic v(BLO1)={vdd} v(BLBO1)={vdd}
XWO2 BLO2 BLBO2 D WEN VDD VSS fb_wdrv
CBLO2 BLO2 VSS {10f*wire}
CBLBO2 BLBO2 VSS {10f*wire}
.ic v(BLO2)={vdd} v(BLBO2)={vdd}
XWO3 BLO3 BLBO3 D WEN VDD VSS fb_wdrv
CBLO3 BLO3 VSS {10f*wire}
CBLBO3 BLBO3 VSS {10f*wire}
.ic v(BLO3)={vdd} v(BLBO3)={vdd}
XWO4 BLO4 BLBO4 D WEN VDD VSS fb_wdrv
CBLO4 BLO4 VSS {10f*wire}
CBLBO4 BLBO4 VSS {10f*wire}
.ic v(BLO4)={vdd} v(BLBO4)={vdd}
XWO5 BLO5 BLBO5 D WEN VDD VSS fb_wdrv
CBLO5 BLO5 VSS {10f*wire}
CBLBO5 BLBO5 VSS {10f*wire}
.ic v(BLO5)={vdd} v(BLBO5)={vdd}
XWO6 BLO6 BLBO6 D WEN VDD VSS fb_wdrv
CBLO6 BLO6 VSS {10f*wire}
CBLBO6 BLBO6 VSS {10f*wire}
.ic v(BLO6)={vdd} v(BLBO6)={vdd}
XWO7 BLO7 BLBO7 D WEN VDD VSS fb_wdrv
CBLO7 BLO7 VSS {10f*wire}
CBLBO7 BLBO7 VSS {10f*wire}
.ic v(BLO7)={vdd} v(BLBO7)={vdd}
XWO8 BLO8 BLBO8 D WEN VDD VSS fb_wdrv
CBLO8 BLO8 VSS {10f*wire}
CBLBO8 BLBO8 VSS {10f*wire}
.ic v(BLO8)={vdd} v(BLBO8)={vdd}
XWO9 BLO9 BLBO9 D WEN VDD VSS fb_wdrv
CBLO9 BLO9 VSS {10f*wire}
CBLBO9 BLBO9 VSS {10f*wire}
.ic v(BLO9)={vdd} v(BLBO9)={vdd}
XWO10 BLO10 BLBO10 D WEN VDD VSS fb_wdrv
CBLO10 BLO10 VSS {10f*wire}
CBLBO10 BLBO10 VSS {10f*wire}
.ic v(BLO10)={vdd} v(BLBO10)={vdd}
XWO11 BLO11 BLBO11 D WEN VDD VSS fb_wdrv
CBLO11 BLO11 VSS {10f*wire}
CBLBO11 BLBO11 VSS {10f*wire}
.ic v(BLO11)={vdd} v(BLBO11)={vdd}
XWO12 BLO12 BLBO12 D WEN VDD VSS fb_wdrv
CBLO12 BLO12 VSS {10f*wire}
CBLBO12 BLBO12 VSS {10f*wire}
.ic v(BLO12)={vdd} v(BLBO12)={vdd}
XWO13 BLO13 BLBO13 D WEN VDD VSS fb_wdrv
CBLO13 BLO13 VSS {10f*wire}
CBLBO13 BLBO13 VSS {10f*wire}
.ic v(BLO13)={vdd} v(BLBO13)={vdd}
XWO14 BLO14 BLBO14 D WEN VDD VSS fb_wdrv
CBLO14 BLO14 VSS {10f*wire}
CBLBO14 BLBO14 VSS {10f*wire}
.ic v(BLO14)={vdd} v(BLBO14)={vdd}

.save v(VDD) v(WEN) v(WL) v(BL) v(BLB) v(XC0.Q) v(XC0.QB)

.control
set num_threads=1
tran 1p 2n 0 1p
let half = 0.5*vecmax(v(vdd))
let tenth = 0.1*vecmax(v(vdd))
let ninety = 0.9*vecmax(v(vdd))
meas tran t_pull trig v(wen) val=$&half rise=1 targ v(blb) val=$&tenth fall=1
meas tran t_flip trig v(wen) val=$&half rise=1 targ v(xc0.qb) val=$&half fall=1
meas tran t_flip_wl trig v(wl) val=$&half rise=1 targ v(xc0.qb) val=$&half fall=1
meas tran t_wen_slew trig v(wen) val=$&tenth rise=1 targ v(wen) val=$&ninety rise=1
meas tran bl_min min v(bl) from=0.5n to=2n
let pull_10pct_ps = t_pull*1e12
let flip_ps = t_flip*1e12
let flip_from_wl_ps = t_flip_wl*1e12
let wen_rise_time_ps = t_wen_slew*1e12
let bl_droop_mv = (vecmax(v(vdd)) - bl_min)*1000
print pull_10pct_ps flip_ps flip_from_wl_ps wen_rise_time_ps bl_droop_mv
.endc

.end
