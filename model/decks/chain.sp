FLARE-BANK model: detector, done latch and SAE driver on the predicted replica bitline

VDD VDD 0 {vdd}

* the cycle as the column run had it, a read (WEQ low)
VCY CYS 0 PULSE(0 {vdd} 50p 50p 50p 40n 80n)
XCY CYC CYS VDD 0 sg13g2_buf_4
Xtim CYC 0 DET RWL WLEN WEN SAE ISO PCHB VDD 0 fb_ctrl_timing

* RBL and RWL follow the model: the replica cells' discharge into C_RBL, and the decoder's RWL
VRBL RBL 0 PWL(@RBL_PWL@)
VRWL RWL 0 PWL(@RWL_PWL@)
Xrep RBL PCHB DET VDD 0 fb_column_replica

* SAE and ISO loads: sixteen column slices with their bitlines as at sense enable
Xcol0 0 VDD PCHB WEN 0 ISO SAE SQ0 SQB0 VDD 0 fb_column
Xcol1 0 VDD PCHB WEN 0 ISO SAE SQ1 SQB1 VDD 0 fb_column
Xcol2 0 VDD PCHB WEN 0 ISO SAE SQ2 SQB2 VDD 0 fb_column
Xcol3 0 VDD PCHB WEN 0 ISO SAE SQ3 SQB3 VDD 0 fb_column
Xcol4 0 VDD PCHB WEN 0 ISO SAE SQ4 SQB4 VDD 0 fb_column
Xcol5 0 VDD PCHB WEN 0 ISO SAE SQ5 SQB5 VDD 0 fb_column
Xcol6 0 VDD PCHB WEN 0 ISO SAE SQ6 SQB6 VDD 0 fb_column
Xcol7 0 VDD PCHB WEN 0 ISO SAE SQ7 SQB7 VDD 0 fb_column
Xcol8 0 VDD PCHB WEN 0 ISO SAE SQ8 SQB8 VDD 0 fb_column
Xcol9 0 VDD PCHB WEN 0 ISO SAE SQ9 SQB9 VDD 0 fb_column
Xcol10 0 VDD PCHB WEN 0 ISO SAE SQ10 SQB10 VDD 0 fb_column
Xcol11 0 VDD PCHB WEN 0 ISO SAE SQ11 SQB11 VDD 0 fb_column
Xcol12 0 VDD PCHB WEN 0 ISO SAE SQ12 SQB12 VDD 0 fb_column
Xcol13 0 VDD PCHB WEN 0 ISO SAE SQ13 SQB13 VDD 0 fb_column
Xcol14 0 VDD PCHB WEN 0 ISO SAE SQ14 SQB14 VDD 0 fb_column
Xcol15 0 VDD PCHB WEN 0 ISO SAE SQ15 SQB15 VDD 0 fb_column

* WLEN is off the path from RBL to SAE, so it carries only an estimate of its wire
Cwlen WLEN 0 8f

.option klu method=gear

.control
set num_threads=1
tran 2p @STOP@ 0 5p
let vhalf = v(vdd)[0] / 2
meas tran t_det when v(det)=vhalf rise=1
meas tran t_sae when v(sae)=vhalf rise=1
let viso = v(vdd)[0] / 10
meas tran t_iso when v(iso)=viso rise=1
quit
.endc
.end
