blk_rowdec: row decoder with loaded wordlines

.include ../spice/fb_bitcell.spice
.include ../spice/fb_rowdec.spice

* estimated wire loads are scaled by wire (0.5 and 2 in the crossing runs)
.param wire=1

* wordline load: 16 cells with bitlines high, plus wire
* Storage nodes are preset so that each cell has one low and one high side, as in use.
.subckt wlload WL VDD VSS
XC0 VDD VDD WL VDD VSS fb_bitcell
XC1 VDD VDD WL VDD VSS fb_bitcell
XC2 VDD VDD WL VDD VSS fb_bitcell
XC3 VDD VDD WL VDD VSS fb_bitcell
XC4 VDD VDD WL VDD VSS fb_bitcell
XC5 VDD VDD WL VDD VSS fb_bitcell
XC6 VDD VDD WL VDD VSS fb_bitcell
XC7 VDD VDD WL VDD VSS fb_bitcell
XC8 VDD VDD WL VDD VSS fb_bitcell
XC9 VDD VDD WL VDD VSS fb_bitcell
XC10 VDD VDD WL VDD VSS fb_bitcell
XC11 VDD VDD WL VDD VSS fb_bitcell
XC12 VDD VDD WL VDD VSS fb_bitcell
XC13 VDD VDD WL VDD VSS fb_bitcell
XC14 VDD VDD WL VDD VSS fb_bitcell
XC15 VDD VDD WL VDD VSS fb_bitcell
CWIRE WL VSS {8f*wire}
.ic v(XC0.Q)=0 v(XC0.QB)={vdd}
.ic v(XC1.Q)=0 v(XC1.QB)={vdd}
.ic v(XC2.Q)=0 v(XC2.QB)={vdd}
.ic v(XC3.Q)=0 v(XC3.QB)={vdd}
.ic v(XC4.Q)=0 v(XC4.QB)={vdd}
.ic v(XC5.Q)=0 v(XC5.QB)={vdd}
.ic v(XC6.Q)=0 v(XC6.QB)={vdd}
.ic v(XC7.Q)=0 v(XC7.QB)={vdd}
.ic v(XC8.Q)=0 v(XC8.QB)={vdd}
.ic v(XC9.Q)=0 v(XC9.QB)={vdd}
.ic v(XC10.Q)=0 v(XC10.QB)={vdd}
.ic v(XC11.Q)=0 v(XC11.QB)={vdd}
.ic v(XC12.Q)=0 v(XC12.QB)={vdd}
.ic v(XC13.Q)=0 v(XC13.QB)={vdd}
.ic v(XC14.Q)=0 v(XC14.QB)={vdd}
.ic v(XC15.Q)=0 v(XC15.QB)={vdd}
.ends wlload

VSUP VDD 0 {vdd}
VGND VSS 0 0

* address 1010 (row 10) from kit buffers
VA3 AS3 0 PWL(0 0 0.2n 0 0.25n {vdd})
XBA3 A3 AS3 VDD VSS sg13g2_buf_1
VA2 AS2 0 0
XBA2 A2 AS2 VDD VSS sg13g2_buf_1
VA1 AS1 0 PWL(0 0 0.2n 0 0.25n {vdd})
XBA1 A1 AS1 VDD VSS sg13g2_buf_1
VA0 AS0 0 0
XBA0 A0 AS0 VDD VSS sg13g2_buf_1

* wordline enable pulse
VWE WES 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
XBWE WLEN WES VDD VSS sg13g2_buf_2

XDUT A3 A2 A1 A0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS fb_rowdec

XL0 WL0 VDD VSS wlload
XL1 WL1 VDD VSS wlload
XL2 WL2 VDD VSS wlload
XL3 WL3 VDD VSS wlload
XL4 WL4 VDD VSS wlload
XL5 WL5 VDD VSS wlload
XL6 WL6 VDD VSS wlload
XL7 WL7 VDD VSS wlload
XL8 WL8 VDD VSS wlload
XL9 WL9 VDD VSS wlload
XL10 WL10 VDD VSS wlload
XL11 WL11 VDD VSS wlload
XL12 WL12 VDD VSS wlload
XL13 WL13 VDD VSS wlload
XL14 WL14 VDD VSS wlload
XL15 WL15 VDD VSS wlload
XLR RWL VDD VSS wlload

.save v(VDD) v(WLEN) v(RWL) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)

.control
set num_threads=1
tran 2p 3.5n 0 2p
let half = 0.5*vecmax(v(vdd))
let lo = 0.1*vecmax(v(vdd))
let hi = 0.9*vecmax(v(vdd))

* delays from WLEN, selected row 10 and the replica
meas tran d_wl_rise trig v(wlen) val=$&half rise=1 targ v(wl10) val=$&half rise=1
meas tran d_wl_fall trig v(wlen) val=$&half fall=1 targ v(wl10) val=$&half fall=1
meas tran d_rwl_rise trig v(wlen) val=$&half rise=1 targ v(rwl) val=$&half rise=1
meas tran d_rwl_fall trig v(wlen) val=$&half fall=1 targ v(rwl) val=$&half fall=1
meas tran t_wl_slew trig v(wl10) val=$&lo rise=1 targ v(wl10) val=$&hi rise=1
let wl_rise_delay_ps = d_wl_rise*1e12
let wl_fall_delay_ps = d_wl_fall*1e12
let rwl_rise_delay_ps = d_rwl_rise*1e12
let rwl_fall_delay_ps = d_rwl_fall*1e12
let wl_rise_time_ps = t_wl_slew*1e12
let rwl_wl_skew_rise_ps = abs(d_rwl_rise - d_wl_rise)*1e12
let rwl_wl_skew_fall_ps = abs(d_rwl_fall - d_wl_fall)*1e12

* wordlines whose peak passes VDD/2
let wl_high_count = 0
let wl_unselected_peak_mv = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = vecmax(v(wl$row))
  if peak > half
    let wl_high_count = wl_high_count + 1
  end
  if $row <> 10
    if peak*1000 > wl_unselected_peak_mv
      let wl_unselected_peak_mv = peak*1000
    end
  end
end

print wl_rise_delay_ps wl_fall_delay_ps rwl_rise_delay_ps rwl_fall_delay_ps
print wl_rise_time_ps rwl_wl_skew_rise_ps rwl_wl_skew_fall_ps
print wl_high_count wl_unselected_peak_mv
.endc

.end
