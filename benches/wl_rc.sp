FLARE-BANK wl_rc: far end of the poly wordline WL0 against RWL

.include ../spice/fb_bitcell.spice
.include ../spice/fb_replica.spice
.include ../spice/fb_rowdec.spice

VSUP VDD 0 {vdd}
VGND VSS 0 0

* word 0 from kit buffers, WLEN pulse from a kit buffer
VA3 AS3 0 0
XBA3 A3 AS3 VDD VSS sg13g2_buf_1
VA2 AS2 0 0
XBA2 A2 AS2 VDD VSS sg13g2_buf_1
VA1 AS1 0 0
XBA1 A1 AS1 VDD VSS sg13g2_buf_1
VA0 AS0 0 0
XBA0 A0 AS0 VDD VSS sg13g2_buf_1
VWE WES 0 PWL(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
XBWE WLEN WES VDD VSS sg13g2_buf_2

* The unselected wordlines stay low and their loads do not touch the selected path, so WL1 to
* WL15 are left unloaded.
XDEC A3 A2 A1 A0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS fb_rowdec

* poly wordline
* WL0 is one GatPoly line, 0.13 um wide across 16 cells of 4.40 um (70.4 um, 541.5 squares), fed
* through a 0.30 um pad from the contact at the decoder edge. Each cell's two access gates (at
* 0.42 um and 3.98 um into the cell) are lumped at the cell's centre, so the line is a half
* section, 15 whole sections and the pad, and W0C15 is the far column's gate node.
* The sections are the kit's salicided poly resistor, rsil (resistors_mod.lib, r3_cmc). Its sheet
* resistance rsh_rsil comes from cornerRES.lib, which signoff's header loads at the corner's res
* setting (res_typ 7.0, res_wcs 7.98, res_bcs 6.02 ohm a square), and its tc1 of 3100 ppm/K
* follows .temp. postsim=1 drops the contact heads and most of the body capacitance, because the
* sections are pieces of one line and the extraction counts the wire capacitance.
* The model widens a line by 0.02 um, which it is fitted for at 0.5 um and more. We hand it
* 0.02 um less than drawn, so that it sees the drawn 541.5 squares, as the kit's extraction data
* do (GatPoly 7.0 ohm a square at 0.13 um). The pad's single contact (about 15 ohm) is left out.
.param poly_width=0.11u
XRPAD WL0 W0P VSS rsil w={poly_width+0.17u} l=0.39u postsim=1
XR0 W0P W0C0 VSS rsil w={poly_width} l=2.2u postsim=1
XR1 W0C0 W0C1 VSS rsil w={poly_width} l=4.4u postsim=1
XR2 W0C1 W0C2 VSS rsil w={poly_width} l=4.4u postsim=1
XR3 W0C2 W0C3 VSS rsil w={poly_width} l=4.4u postsim=1
XR4 W0C3 W0C4 VSS rsil w={poly_width} l=4.4u postsim=1
XR5 W0C4 W0C5 VSS rsil w={poly_width} l=4.4u postsim=1
XR6 W0C5 W0C6 VSS rsil w={poly_width} l=4.4u postsim=1
XR7 W0C6 W0C7 VSS rsil w={poly_width} l=4.4u postsim=1
XR8 W0C7 W0C8 VSS rsil w={poly_width} l=4.4u postsim=1
XR9 W0C8 W0C9 VSS rsil w={poly_width} l=4.4u postsim=1
XR10 W0C9 W0C10 VSS rsil w={poly_width} l=4.4u postsim=1
XR11 W0C10 W0C11 VSS rsil w={poly_width} l=4.4u postsim=1
XR12 W0C11 W0C12 VSS rsil w={poly_width} l=4.4u postsim=1
XR13 W0C12 W0C13 VSS rsil w={poly_width} l=4.4u postsim=1
XR14 W0C13 W0C14 VSS rsil w={poly_width} l=4.4u postsim=1
XR15 W0C14 W0C15 VSS rsil w={poly_width} l=4.4u postsim=1

* wire capacitance of WL0
* 7.643 fF in the extracted fb_array (Magic, capacitance only, from build/gds/fb_array.gds): 1.894 fF
* to VDD, 1.596 fF to VSS, 2.077 fF to WL1, 1.891 fF to the row's own storage nodes, 0.184 fF to
* bitlines and RWL. Every other node is held or barely moves during the edge, so all of it goes
* to VSS, 0.478 fF a cell. rsil keeps a little body capacitance at each end of a section with
* postsim=1 (28.6 aF at each end of a 4.4 um section at the default width, 0.4 aF for the half
* section), so that much is taken off each node.
CW0 W0C0 VSS 0.4488f
CW1 W0C1 VSS 0.4206f
CW2 W0C2 VSS 0.4206f
CW3 W0C3 VSS 0.4206f
CW4 W0C4 VSS 0.4206f
CW5 W0C5 VSS 0.4206f
CW6 W0C6 VSS 0.4206f
CW7 W0C7 VSS 0.4206f
CW8 W0C8 VSS 0.4206f
CW9 W0C9 VSS 0.4206f
CW10 W0C10 VSS 0.4206f
CW11 W0C11 VSS 0.4206f
CW12 W0C12 VSS 0.4206f
CW13 W0C13 VSS 0.4206f
CW14 W0C14 VSS 0.4206f
CW15 W0C15 VSS 0.4491f

* row 0: 16 cells on precharged bitlines, alternating data
XC0 VDD VDD W0C0 VDD VSS fb_bitcell
XC1 VDD VDD W0C1 VDD VSS fb_bitcell
XC2 VDD VDD W0C2 VDD VSS fb_bitcell
XC3 VDD VDD W0C3 VDD VSS fb_bitcell
XC4 VDD VDD W0C4 VDD VSS fb_bitcell
XC5 VDD VDD W0C5 VDD VSS fb_bitcell
XC6 VDD VDD W0C6 VDD VSS fb_bitcell
XC7 VDD VDD W0C7 VDD VSS fb_bitcell
XC8 VDD VDD W0C8 VDD VSS fb_bitcell
XC9 VDD VDD W0C9 VDD VSS fb_bitcell
XC10 VDD VDD W0C10 VDD VSS fb_bitcell
XC11 VDD VDD W0C11 VDD VSS fb_bitcell
XC12 VDD VDD W0C12 VDD VSS fb_bitcell
XC13 VDD VDD W0C13 VDD VSS fb_bitcell
XC14 VDD VDD W0C14 VDD VSS fb_bitcell
XC15 VDD BLBFAR W0C15 VDD VSS fb_bitcell
.ic v(XC0.Q)=0 v(XC0.QB)={vdd} v(XC1.Q)={vdd} v(XC1.QB)=0
.ic v(XC2.Q)=0 v(XC2.QB)={vdd} v(XC3.Q)={vdd} v(XC3.QB)=0
.ic v(XC4.Q)=0 v(XC4.QB)={vdd} v(XC5.Q)={vdd} v(XC5.QB)=0
.ic v(XC6.Q)=0 v(XC6.QB)={vdd} v(XC7.Q)={vdd} v(XC7.QB)=0
.ic v(XC8.Q)=0 v(XC8.QB)={vdd} v(XC9.Q)={vdd} v(XC9.QB)=0
.ic v(XC10.Q)=0 v(XC10.QB)={vdd} v(XC11.Q)={vdd} v(XC11.QB)=0
.ic v(XC12.Q)=0 v(XC12.QB)={vdd} v(XC13.Q)={vdd} v(XC13.QB)=0
.ic v(XC14.Q)=0 v(XC14.QB)={vdd} v(XC15.Q)={vdd} v(XC15.QB)=0

* reference: WL0 as the macro benches see it
* A second decoder on its own WLEN buffer drives the extracted wire capacitance and the 32 gates
* on one node. Its RWLF is left unloaded.
XBWEF WLENF WES VDD VSS sg13g2_buf_2
XDECF A3 A2 A1 A0 WLENF WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 RWLF VDD VSS fb_rowdec
CWF WLF0 VSS 7.643f
XF0 VDD VDD WLF0 VDD VSS fb_bitcell
XF1 VDD VDD WLF0 VDD VSS fb_bitcell
XF2 VDD VDD WLF0 VDD VSS fb_bitcell
XF3 VDD VDD WLF0 VDD VSS fb_bitcell
XF4 VDD VDD WLF0 VDD VSS fb_bitcell
XF5 VDD VDD WLF0 VDD VSS fb_bitcell
XF6 VDD VDD WLF0 VDD VSS fb_bitcell
XF7 VDD VDD WLF0 VDD VSS fb_bitcell
XF8 VDD VDD WLF0 VDD VSS fb_bitcell
XF9 VDD VDD WLF0 VDD VSS fb_bitcell
XF10 VDD VDD WLF0 VDD VSS fb_bitcell
XF11 VDD VDD WLF0 VDD VSS fb_bitcell
XF12 VDD VDD WLF0 VDD VSS fb_bitcell
XF13 VDD VDD WLF0 VDD VSS fb_bitcell
XF14 VDD VDD WLF0 VDD VSS fb_bitcell
XF15 VDD BLBFREE WLF0 VDD VSS fb_bitcell
.ic v(XF0.Q)=0 v(XF0.QB)={vdd} v(XF1.Q)={vdd} v(XF1.QB)=0
.ic v(XF2.Q)=0 v(XF2.QB)={vdd} v(XF3.Q)={vdd} v(XF3.QB)=0
.ic v(XF4.Q)=0 v(XF4.QB)={vdd} v(XF5.Q)={vdd} v(XF5.QB)=0
.ic v(XF6.Q)=0 v(XF6.QB)={vdd} v(XF7.Q)={vdd} v(XF7.QB)=0
.ic v(XF8.Q)=0 v(XF8.QB)={vdd} v(XF9.Q)={vdd} v(XF9.QB)=0
.ic v(XF10.Q)=0 v(XF10.QB)={vdd} v(XF11.Q)={vdd} v(XF11.QB)=0
.ic v(XF12.Q)=0 v(XF12.QB)={vdd} v(XF13.Q)={vdd} v(XF13.QB)=0
.ic v(XF14.Q)=0 v(XF14.QB)={vdd} v(XF15.Q)={vdd} v(XF15.QB)=0

* bitlines of the two far cells
* The far column's cell on the line and its copy on WLF0 hold 0 on the BLB side, and each
* discharges a bitline of 24 fF (the budget bench's C_BL is 23.2 to 24.1 fF) from VDD.
CBLFAR BLBFAR VSS 24f
CBLFREE BLBFREE VSS 24f
.ic v(BLBFAR)={vdd} v(BLBFREE)={vdd}

* RWL load as in the macro
* fb_rowdec carries the 24 gates of the idle replica cells beside the driver. The replica column
* adds its four active cells (8 gates) on a precharged RBL, and the extracted fb_array 9.232 fF of
* RWL wire (3.787 fF to VDD, 4.754 fF to VSS, the rest to bitlines, wordlines and cell nodes).
* RWL runs in Metal3 and Metal2 (about 35 ohm), so it is one node here.
XREP RWL VDD VDD VSS fb_replica
CRWL RWL VSS 9.232f

* resistance check: the same pad and poly path, from VDD to VSS
VRCHK RCHK 0 {vdd}
XRCHKP RCHK RCHKM VSS rsil w={poly_width+0.17u} l=0.39u postsim=1
XRCHKL RCHKM 0 VSS rsil w={poly_width} l=68.2u postsim=1

.save v(VDD) v(WLEN) v(RWL) v(WL0) v(W0C15) v(WLF0) v(BLBFAR) v(BLBFREE) i(VRCHK)

.control
set num_threads=1
tran 1p 3.5n 0 1p
let vsupply = vecmax(v(vdd))
let half = 0.5*vsupply
let low = 0.1*vsupply
let high = 0.9*vsupply

* rise: 50% and 90% of the swing
meas tran t_rwl_rise_50 when v(rwl)=$&half rise=1
meas tran t_rwl_rise_90 when v(rwl)=$&high rise=1
meas tran t_near_rise_50 when v(wl0)=$&half rise=1
meas tran t_near_rise_90 when v(wl0)=$&high rise=1
meas tran t_far_rise_50 when v(w0c15)=$&half rise=1
meas tran t_far_rise_90 when v(w0c15)=$&high rise=1
meas tran t_free_rise_50 when v(wlf0)=$&half rise=1
meas tran t_free_rise_90 when v(wlf0)=$&high rise=1

* fall: 50% and 90% of the swing
meas tran t_rwl_fall_50 when v(rwl)=$&half fall=1
meas tran t_rwl_fall_90 when v(rwl)=$&low fall=1
meas tran t_near_fall_50 when v(wl0)=$&half fall=1
meas tran t_near_fall_90 when v(wl0)=$&low fall=1
meas tran t_far_fall_50 when v(w0c15)=$&half fall=1
meas tran t_far_fall_90 when v(w0c15)=$&low fall=1
meas tran t_free_fall_50 when v(wlf0)=$&half fall=1
meas tran t_free_fall_90 when v(wlf0)=$&low fall=1

* split lost by the far cell when its copy on the R-free line is 180 mV down
let split_level = vsupply - 0.18
meas tran t_free_split when v(blbfree)=$&split_level fall=1
meas tran v_far_at_split find v(blbfar) at=$&t_free_split

meas tran i_line find i(vrchk) at=0.2n

* lags of the far end, positive when it comes later
let wl_far_rise_lag_rwl_50_ps = (t_far_rise_50 - t_rwl_rise_50)*1e12
let wl_far_rise_lag_rwl_90_ps = (t_far_rise_90 - t_rwl_rise_90)*1e12
let wl_far_fall_lag_rwl_50_ps = (t_far_fall_50 - t_rwl_fall_50)*1e12
let wl_far_fall_lag_rwl_90_ps = (t_far_fall_90 - t_rwl_fall_90)*1e12
let wl_far_rise_lag_near_50_ps = (t_far_rise_50 - t_near_rise_50)*1e12
let wl_far_rise_lag_near_90_ps = (t_far_rise_90 - t_near_rise_90)*1e12
let wl_far_fall_lag_near_50_ps = (t_far_fall_50 - t_near_fall_50)*1e12
let wl_far_fall_lag_near_90_ps = (t_far_fall_90 - t_near_fall_90)*1e12
let wl_far_rise_lag_free_50_ps = (t_far_rise_50 - t_free_rise_50)*1e12
let wl_far_rise_lag_free_90_ps = (t_far_rise_90 - t_free_rise_90)*1e12
let wl_far_fall_lag_free_50_ps = (t_far_fall_50 - t_free_fall_50)*1e12
let wl_far_fall_lag_free_90_ps = (t_far_fall_90 - t_free_fall_90)*1e12
let wl_far_split_loss_mv = (v_far_at_split - split_level)*1000
let wl_line_ohm = vsupply/abs(i_line)

print wl_far_rise_lag_rwl_50_ps wl_far_rise_lag_rwl_90_ps wl_far_fall_lag_rwl_50_ps wl_far_fall_lag_rwl_90_ps
print wl_far_rise_lag_near_50_ps wl_far_rise_lag_near_90_ps wl_far_fall_lag_near_50_ps wl_far_fall_lag_near_90_ps
print wl_far_rise_lag_free_50_ps wl_far_rise_lag_free_90_ps wl_far_fall_lag_free_50_ps wl_far_fall_lag_free_90_ps
print wl_far_split_loss_mv wl_line_ohm
.endc

.end
