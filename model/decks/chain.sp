FLARE-BANK model: detector, done latch and SAE driver on the predicted replica bitline

VDD VDD 0 {vdd}

* the cycle as the column run had it, a read (WEQ low)
VCY CYS 0 PULSE(0 {vdd} 50p 50p 50p 40n 80n)
XCY CYC CYS VDD 0 sg13g2_buf_4
Xtim CYC 0 RBL RWL WLEN WEN SAE ISO PCHB VDD 0 fb_ctrl_timing

* RBL and RWL follow the model: the replica cells' discharge into C_RBL, and the decoder's RWL
VRBL RBL 0 PWL(@RBL_PWL@)
VRWL RWL 0 PWL(@RWL_PWL@)

* SAE and ISO loads: sixteen sense amplifiers with their bitlines as at sense enable, and wire
Xsa0 0 VDD SAE ISO SQ0 SQB0 VDD 0 fb_sa
Xsa1 0 VDD SAE ISO SQ1 SQB1 VDD 0 fb_sa
Xsa2 0 VDD SAE ISO SQ2 SQB2 VDD 0 fb_sa
Xsa3 0 VDD SAE ISO SQ3 SQB3 VDD 0 fb_sa
Xsa4 0 VDD SAE ISO SQ4 SQB4 VDD 0 fb_sa
Xsa5 0 VDD SAE ISO SQ5 SQB5 VDD 0 fb_sa
Xsa6 0 VDD SAE ISO SQ6 SQB6 VDD 0 fb_sa
Xsa7 0 VDD SAE ISO SQ7 SQB7 VDD 0 fb_sa
Xsa8 0 VDD SAE ISO SQ8 SQB8 VDD 0 fb_sa
Xsa9 0 VDD SAE ISO SQ9 SQB9 VDD 0 fb_sa
Xsa10 0 VDD SAE ISO SQ10 SQB10 VDD 0 fb_sa
Xsa11 0 VDD SAE ISO SQ11 SQB11 VDD 0 fb_sa
Xsa12 0 VDD SAE ISO SQ12 SQB12 VDD 0 fb_sa
Xsa13 0 VDD SAE ISO SQ13 SQB13 VDD 0 fb_sa
Xsa14 0 VDD SAE ISO SQ14 SQB14 VDD 0 fb_sa
Xsa15 0 VDD SAE ISO SQ15 SQB15 VDD 0 fb_sa
Csae SAE 0 8f
Ciso ISO 0 8f

* PCHB, WEN and WLEN are off the path from RBL to SAE, so they carry only their wire
Cpchb PCHB 0 8f
Cwen WEN 0 8f
Cwlen WLEN 0 8f

.option klu method=gear

.control
set num_threads=1
tran 2p @STOP@ 0 5p
let vhalf = v(vdd)[0] / 2
meas tran t_det when v(xtim.det)=vhalf rise=1
meas tran t_sae when v(sae)=vhalf rise=1
quit
.endc
.end
