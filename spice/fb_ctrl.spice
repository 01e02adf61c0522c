* fb_ctrl: input flops, self-timed cycle control and Q latches

* inverter
.subckt fb_ctrl_inv A Y VDD VSS wn=0.3u wp=0.6u lengthn=0.13u lengthp=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={lengthn}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lengthp}
.ends fb_ctrl_inv

* nand2
.subckt fb_ctrl_nand2 A B Y VDD VSS wn=0.4u wp=0.6u
XN1 Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
XN2 mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends fb_ctrl_nand2

* nand3
.subckt fb_ctrl_nand3 A B C Y VDD VSS wn=0.6u wp=0.6u
XN1 Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u
XN2 mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
XN3 mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XP3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends fb_ctrl_nand3

* nor2
.subckt fb_ctrl_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XP1 mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XP2 Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XN2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends fb_ctrl_nor2

* transmission gate, on while EN is high
.subckt fb_ctrl_tg A Y EN ENB VDD VSS
XN A EN Y VSS sg13_lv_nmos w=0.3u l=0.13u
XP A ENB Y VDD sg13_lv_pmos w=0.3u l=0.13u
.ends fb_ctrl_tg

* rising-edge flop, master and slave transmission-gate latches
.subckt fb_ctrl_dff D CK Q VDD VSS
Xck0 CK CKB VDD VSS fb_ctrl_inv wn=0.2u wp=0.3u
Xck1 CKB CKI VDD VSS fb_ctrl_inv wn=0.2u wp=0.3u

Xmt D M CKB CKI VDD VSS fb_ctrl_tg
Xm0 M MB VDD VSS fb_ctrl_inv
* keepers minimum and long so the input gate always overrides them
Xm1 MB MK VDD VSS fb_ctrl_inv wn=0.15u wp=0.15u lengthn=0.26u lengthp=0.26u
Xmk MK M CKI CKB VDD VSS fb_ctrl_tg

Xst MB S CKI CKB VDD VSS fb_ctrl_tg
Xs0 S Q VDD VSS fb_ctrl_inv wn=0.5u wp=1u
Xs1 Q SK VDD VSS fb_ctrl_inv wn=0.15u wp=0.15u lengthn=0.26u lengthp=0.26u
Xsk SK S CKB CKI VDD VSS fb_ctrl_tg
.ends fb_ctrl_dff

* clock gate: latch transparent while CK is low, so EN must settle before CK rises
* ENL is the latched enable, held from CK rising until CK falls; L is the latch node itself.
.subckt fb_ctrl_icg EN CK CKB GCK ENL L VDD VSS wn=1u wp=2u
Xt EN L CKB CK VDD VSS fb_ctrl_tg
Xl0 L LB VDD VSS fb_ctrl_inv
Xl1 LB LK VDD VSS fb_ctrl_inv wn=0.15u wp=0.15u lengthn=0.26u lengthp=0.26u
Xk LK L CK CKB VDD VSS fb_ctrl_tg
Xl2 LB ENL VDD VSS fb_ctrl_inv
Xg CK ENL GCKB VDD VSS fb_ctrl_nand2 wn=0.6u wp=0.6u
Xd GCKB GCK VDD VSS fb_ctrl_inv wn={wn} wp={wp}
.ends fb_ctrl_icg

* address and data input buffer
* The flops close about six stages after CLK (CLK buffer, clock gate, the flop's own clock
* inverters), so the data path gets two slow stages to arrive later than that at every corner.
* With L = 0.7 um the buffer takes 0.31 to 0.74 ns against a clock insertion of 0.15 to 0.37 ns.
* Long channels are slower hot while the clock path is nearly flat in temperature, so the
* setup cost is largest at ss, 105 C. Minimum widths keep the energy of 20 inputs small.
.subckt fb_ctrl_ibuf A Y VDD VSS
X0 A AB VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u
X1 AB AD VDD VSS fb_ctrl_inv wn=0.15u wp=0.3u lengthn=0.7u lengthp=0.7u
X2 AD ADB VDD VSS fb_ctrl_inv wn=0.15u wp=0.3u lengthn=0.7u lengthp=0.7u
X3 ADB Y VDD VSS fb_ctrl_inv wn=0.3u wp=0.6u
.ends fb_ctrl_ibuf

* CE and WE input buffer
* The cycle latch and the data-clock gate close one to two stages after CLK, so CE and WE
* need less delay than the address and data (L = 0.4 um, 0.17 to 0.42 ns).
.subckt fb_ctrl_cbuf A Y VDD VSS
X0 A AB VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u
X1 AB AD VDD VSS fb_ctrl_inv wn=0.15u wp=0.3u lengthn=0.4u lengthp=0.4u
X2 AD ADB VDD VSS fb_ctrl_inv wn=0.15u wp=0.3u lengthn=0.4u lengthp=0.4u
X3 ADB Y VDD VSS fb_ctrl_inv wn=0.3u wp=0.6u
.ends fb_ctrl_cbuf

* Q latch and pin driver
* A NOR latch on the dual-rail SA outputs, which are both low outside a read, so Q moves only when one rises.
.subckt fb_ctrl_qlatch SQ SQB Q VDD VSS
Xs SQB OUTB OUT VDD VSS fb_ctrl_nor2 wn=0.3u wp=0.6u
Xr SQ OUT OUTB VDD VSS fb_ctrl_nor2 wn=0.3u wp=0.6u
Xd OUTB Q VDD VSS fb_ctrl_inv wn=0.6u wp=1.2u
.ends fb_ctrl_qlatch

* self-timed core: done latch, wordline, write and sense enables, isolation, precharge
.subckt fb_ctrl_timing CYC WEQ DET RWL WLEN WEN SAE ISO PCHB VDD VSS
Xcycb CYC CYCB VDD VSS fb_ctrl_inv
Xweb WEQ WEQB VDD VSS fb_ctrl_inv

* address settling delay
* Long channels so WLEN rises only after the address flops and the high predecoder have settled at every corner.
Xdl0 CYC DL_1 VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u
Xdl1 DL_1 DL_2 VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u
Xdl2 DL_2 DL_3 VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u
Xdl3 DL_3 DL_4 VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u
Xdl4 DL_4 DL_5 VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u
Xdl5 DL_5 WLGO VDD VSS fb_ctrl_inv wn=0.2u wp=0.4u lengthn=0.3u lengthp=0.3u

* done latch, set by the replica detector in the replica column's slice
* cleared by CYC low, never by CLK directly, so WLEN cannot glitch at the falling edge
Xdn0 CYCB DONEB DONE VDD VSS fb_ctrl_nor2
Xdn1 DET DONE DONEB VDD VSS fb_ctrl_nor2

* wordline enable and write enable
Xwl0 CYC WLGO DONEB WLENB VDD VSS fb_ctrl_nand3
Xwl1 WLENB WLEN VDD VSS fb_ctrl_inv wn=0.6u wp=1.2u
Xwe0 WLEN WEQ WENB VDD VSS fb_ctrl_nand2 wn=0.8u wp=0.8u
Xwe1 WENB WEN VDD VSS fb_ctrl_inv wn=2u wp=4u

* sense enable, reads only, held to the end of the CLK-high phase
Xsa0 DONEB WEQ SAER VDD VSS fb_ctrl_nor2 wn=0.4u wp=0.8u
Xsa1 SAER SAEB VDD VSS fb_ctrl_inv wn=0.8u wp=1.6u
Xsa2 SAEB SAE VDD VSS fb_ctrl_inv wn=2u wp=4u

* sense-amplifier isolation: ISO = DONE + WEQ.CYC
* Taken from DONEB, two stages ahead of SAE, so ISO is high before the tail turns on at every
* corner. It falls with CYC, so the latch nodes sit on the precharged bitlines while CLK is low
* and never float through a long idle after a write.
Xiw WEQ CYC WCB VDD VSS fb_ctrl_nand2
Xiso DONEB WCB ISO VDD VSS fb_ctrl_nand2 wn=1u wp=3u

* precharge restart: after done, after the far end of RWL is low, and in a read after SAE is up
Xrw RWL RWLL VDD VSS fb_ctrl_inv
Xsf SAE SAEF VDD VSS fb_ctrl_inv
Xsw SAEF WEQB SW VDD VSS fb_ctrl_nand2
Xrs DONE RWLL SW RESTB VDD VSS fb_ctrl_nand3
Xpc0 CYC RESTB PCB VDD VSS fb_ctrl_nand2 wn=0.8u wp=0.8u
Xpc1 PCB PCHB VDD VSS fb_ctrl_inv wn=2u wp=4u
.ends fb_ctrl_timing

.subckt fb_ctrl
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7
+ D6 D5 D4 D3 D2 D1 D0 AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12 DL11
+ DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0 WLEN WEN PCHB SAE ISO
+ DET RWL SQ15 SQB15 SQ14 SQB14 SQ13 SQB13 SQ12 SQB12 SQ11 SQB11 SQ10 SQB10 SQ9 SQB9 SQ8
+ SQB8 SQ7 SQB7 SQ6 SQB6 SQ5 SQB5 SQ4 SQB4 SQ3 SQB3 SQ2 SQB2 SQ1 SQB1 SQ0
+ SQB0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1
+ Q0 VDD VSS

* clock and control inputs
Xclk0 CLK CLKB VDD VSS fb_ctrl_inv wn=0.6u wp=1.2u
Xclk1 CLKB CLKI VDD VSS fb_ctrl_inv wn=1u wp=2u
Xice CE CEI VDD VSS fb_ctrl_cbuf
Xiwe WE WEI VDD VSS fb_ctrl_cbuf

* cycle latch: CYC is CLK gated by CE, and clocks the address and WE flops
Xcyc CEI CLKI CLKB CYC CEL CELAT VDD VSS fb_ctrl_icg wn=1u wp=2u

* write enable, sampled once
* CE is sampled only by the cycle latch: the data-clock gate takes that latch's node with WE.
* WE is sampled only by the data-clock gate's latch, and the WE flop takes that latch's node,
* not the pin, so the data flops and the timing core always see the same write, and a late
* edge can at worst turn a write into a read, never mix two cycles.
Xwen0 CELAT WEI CEWEB VDD VSS fb_ctrl_nand2
Xwen1 CEWEB CEWE VDD VSS fb_ctrl_inv
Xgckd CEWE CLKI CLKB GCKD WEL WELAT VDD VSS fb_ctrl_icg wn=1.5u wp=3u
Xwe WELAT CYC WEQ VDD VSS fb_ctrl_dff

* self-timed cycle
Xtim CYC WEQ DET RWL WLEN WEN SAE ISO PCHB VDD VSS fb_ctrl_timing

* address flops, clocked only in active cycles
Xia0 A0 AI0 VDD VSS fb_ctrl_ibuf
Xfa0 AI0 CYC AL0 VDD VSS fb_ctrl_dff
Xia1 A1 AI1 VDD VSS fb_ctrl_ibuf
Xfa1 AI1 CYC AL1 VDD VSS fb_ctrl_dff
Xia2 A2 AI2 VDD VSS fb_ctrl_ibuf
Xfa2 AI2 CYC AL2 VDD VSS fb_ctrl_dff
Xia3 A3 AI3 VDD VSS fb_ctrl_ibuf
Xfa3 AI3 CYC AL3 VDD VSS fb_ctrl_dff

* data flops, clocked only in write cycles
Xid0 D0 DI0 VDD VSS fb_ctrl_ibuf
Xfd0 DI0 GCKD DL0 VDD VSS fb_ctrl_dff
Xid1 D1 DI1 VDD VSS fb_ctrl_ibuf
Xfd1 DI1 GCKD DL1 VDD VSS fb_ctrl_dff
Xid2 D2 DI2 VDD VSS fb_ctrl_ibuf
Xfd2 DI2 GCKD DL2 VDD VSS fb_ctrl_dff
Xid3 D3 DI3 VDD VSS fb_ctrl_ibuf
Xfd3 DI3 GCKD DL3 VDD VSS fb_ctrl_dff
Xid4 D4 DI4 VDD VSS fb_ctrl_ibuf
Xfd4 DI4 GCKD DL4 VDD VSS fb_ctrl_dff
Xid5 D5 DI5 VDD VSS fb_ctrl_ibuf
Xfd5 DI5 GCKD DL5 VDD VSS fb_ctrl_dff
Xid6 D6 DI6 VDD VSS fb_ctrl_ibuf
Xfd6 DI6 GCKD DL6 VDD VSS fb_ctrl_dff
Xid7 D7 DI7 VDD VSS fb_ctrl_ibuf
Xfd7 DI7 GCKD DL7 VDD VSS fb_ctrl_dff
Xid8 D8 DI8 VDD VSS fb_ctrl_ibuf
Xfd8 DI8 GCKD DL8 VDD VSS fb_ctrl_dff
Xid9 D9 DI9 VDD VSS fb_ctrl_ibuf
Xfd9 DI9 GCKD DL9 VDD VSS fb_ctrl_dff
Xid10 D10 DI10 VDD VSS fb_ctrl_ibuf
Xfd10 DI10 GCKD DL10 VDD VSS fb_ctrl_dff
Xid11 D11 DI11 VDD VSS fb_ctrl_ibuf
Xfd11 DI11 GCKD DL11 VDD VSS fb_ctrl_dff
Xid12 D12 DI12 VDD VSS fb_ctrl_ibuf
Xfd12 DI12 GCKD DL12 VDD VSS fb_ctrl_dff
Xid13 D13 DI13 VDD VSS fb_ctrl_ibuf
Xfd13 DI13 GCKD DL13 VDD VSS fb_ctrl_dff
Xid14 D14 DI14 VDD VSS fb_ctrl_ibuf
Xfd14 DI14 GCKD DL14 VDD VSS fb_ctrl_dff
Xid15 D15 DI15 VDD VSS fb_ctrl_ibuf
Xfd15 DI15 GCKD DL15 VDD VSS fb_ctrl_dff

* Q latches
Xq0 SQ0 SQB0 Q0 VDD VSS fb_ctrl_qlatch
Xq1 SQ1 SQB1 Q1 VDD VSS fb_ctrl_qlatch
Xq2 SQ2 SQB2 Q2 VDD VSS fb_ctrl_qlatch
Xq3 SQ3 SQB3 Q3 VDD VSS fb_ctrl_qlatch
Xq4 SQ4 SQB4 Q4 VDD VSS fb_ctrl_qlatch
Xq5 SQ5 SQB5 Q5 VDD VSS fb_ctrl_qlatch
Xq6 SQ6 SQB6 Q6 VDD VSS fb_ctrl_qlatch
Xq7 SQ7 SQB7 Q7 VDD VSS fb_ctrl_qlatch
Xq8 SQ8 SQB8 Q8 VDD VSS fb_ctrl_qlatch
Xq9 SQ9 SQB9 Q9 VDD VSS fb_ctrl_qlatch
Xq10 SQ10 SQB10 Q10 VDD VSS fb_ctrl_qlatch
Xq11 SQ11 SQB11 Q11 VDD VSS fb_ctrl_qlatch
Xq12 SQ12 SQB12 Q12 VDD VSS fb_ctrl_qlatch
Xq13 SQ13 SQB13 Q13 VDD VSS fb_ctrl_qlatch
Xq14 SQ14 SQB14 Q14 VDD VSS fb_ctrl_qlatch
Xq15 SQ15 SQB15 Q15 VDD VSS fb_ctrl_qlatch
.ends fb_ctrl
