FLARE-BANK budget: cell, replica and leakage currents and the bitline capacitances of the split equation

.include ../spice/fb_replica.spice

VDD VDD 0 {vdd}

* read current of one cell holding 0 on BL, bitlines held at VDD
Xcell BLC VDD VDD VDD 0 fb_bitcell
VBLC BLC 0 {vdd}
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* one active replica cell on a held RBL
Xrcell RBLC VDD VDD 0 fb_replica_on
VRBLC RBLC 0 {vdd}

* leakage of 15 unselected cells into the high bitline: each holds 0 on the BLB side
VBLBL BLBL 0 {vdd}
Xl0 VDD BLBL 0 VDD 0 fb_bitcell
Xl1 VDD BLBL 0 VDD 0 fb_bitcell
Xl2 VDD BLBL 0 VDD 0 fb_bitcell
Xl3 VDD BLBL 0 VDD 0 fb_bitcell
Xl4 VDD BLBL 0 VDD 0 fb_bitcell
Xl5 VDD BLBL 0 VDD 0 fb_bitcell
Xl6 VDD BLBL 0 VDD 0 fb_bitcell
Xl7 VDD BLBL 0 VDD 0 fb_bitcell
Xl8 VDD BLBL 0 VDD 0 fb_bitcell
Xl9 VDD BLBL 0 VDD 0 fb_bitcell
Xl10 VDD BLBL 0 VDD 0 fb_bitcell
Xl11 VDD BLBL 0 VDD 0 fb_bitcell
Xl12 VDD BLBL 0 VDD 0 fb_bitcell
Xl13 VDD BLBL 0 VDD 0 fb_bitcell
Xl14 VDD BLBL 0 VDD 0 fb_bitcell
.ic v(xl0.qb)=0 v(xl1.qb)=0 v(xl2.qb)=0 v(xl3.qb)=0 v(xl4.qb)=0 v(xl5.qb)=0 v(xl6.qb)=0 v(xl7.qb)=0
.ic v(xl8.qb)=0 v(xl9.qb)=0 v(xl10.qb)=0 v(xl11.qb)=0 v(xl12.qb)=0 v(xl13.qb)=0 v(xl14.qb)=0
.ic v(xl0.q)={vdd} v(xl1.q)={vdd} v(xl2.q)={vdd} v(xl3.q)={vdd} v(xl4.q)={vdd} v(xl5.q)={vdd} v(xl6.q)={vdd}
.ic v(xl7.q)={vdd} v(xl8.q)={vdd} v(xl9.q)={vdd} v(xl10.q)={vdd} v(xl11.q)={vdd} v(xl12.q)={vdd}
.ic v(xl13.q)={vdd} v(xl14.q)={vdd}

* a bitline with everything on it in a read: 16 cells (wordlines low), precharge off, write driver off,
* sense amplifier open, wire; the BL side is swept by VSW and the charge taken from it
VSW BLS 0 PWL(0 {vdd} 1n {vdd} 2n {vdd-0.2})
Xcol0 BLS BLSB 0 VDD 0 fb_bitcell
Xcol1 BLS BLSB 0 VDD 0 fb_bitcell
Xcol2 BLS BLSB 0 VDD 0 fb_bitcell
Xcol3 BLS BLSB 0 VDD 0 fb_bitcell
Xcol4 BLS BLSB 0 VDD 0 fb_bitcell
Xcol5 BLS BLSB 0 VDD 0 fb_bitcell
Xcol6 BLS BLSB 0 VDD 0 fb_bitcell
Xcol7 BLS BLSB 0 VDD 0 fb_bitcell
Xcol8 BLS BLSB 0 VDD 0 fb_bitcell
Xcol9 BLS BLSB 0 VDD 0 fb_bitcell
Xcol10 BLS BLSB 0 VDD 0 fb_bitcell
Xcol11 BLS BLSB 0 VDD 0 fb_bitcell
Xcol12 BLS BLSB 0 VDD 0 fb_bitcell
Xcol13 BLS BLSB 0 VDD 0 fb_bitcell
Xcol14 BLS BLSB 0 VDD 0 fb_bitcell
Xcol15 BLS BLSB 0 VDD 0 fb_bitcell
VBLSB BLSB 0 {vdd}
Xcpre BLS BLSB VDD VDD fb_precharge
Xcwd BLS BLSB 0 0 VDD 0 fb_wdrv
Xcsa BLS BLSB 0 SQ SQB VDD 0 fb_sa
Cbls BLS 0 6f

* the replica bitline swept the same way, RWL low, precharge off, with its dummy periphery
VRSW RBLS 0 PWL(0 {vdd} 1n {vdd} 2n {vdd-0.2})
Xrep 0 RBLS VDD 0 fb_replica
Xrpre RBLS VDD VDD VDD fb_precharge
Xrwd RBLS VDD 0 0 VDD 0 fb_wdrv
Xrsa RBLS VDD 0 RSQ RSQB VDD 0 fb_sa
Crbls RBLS 0 6f

.save i(VBLC) i(VRBLC) i(VBLBL) i(VSW) i(VRSW)
.option method=gear

.control
set num_threads=1
tran 2p 2.5n 0 10p
meas tran icell avg i(vblc) from=0.5n to=1n
meas tran irep avg i(vrblc) from=0.5n to=1n
meas tran ileak avg i(vblbl) from=0.5n to=1n
meas tran ibl0 avg i(vsw) from=0.5n to=1n
meas tran ibl1 avg i(vsw) from=2.2n to=2.5n
meas tran qbl integ i(vsw) from=1n to=2n
meas tran irbl0 avg i(vrsw) from=0.5n to=1n
meas tran irbl1 avg i(vrsw) from=2.2n to=2.5n
meas tran qrbl integ i(vrsw) from=1n to=2n
let i_cell_ua = -icell * 1e6
let i_rep_ua = -irep * 1e6
let i_leak15_na = -ileak * 1e9
* charge moved by the 200 mV step, less the static current over the ramp
let c_bl_ff = (qbl - 0.5 * (ibl0 + ibl1) * 1e-9) / 0.2 * 1e15
let c_rbl_ff = (qrbl - 0.5 * (irbl0 + irbl1) * 1e-9) / 0.2 * 1e15
let c_rbl_over_c_bl_pct = (c_rbl_ff / c_bl_ff - 1) * 100
print i_cell_ua
print i_rep_ua
print i_leak15_na
print c_bl_ff
print c_rbl_ff
print c_rbl_over_c_bl_pct
.endc
.end
