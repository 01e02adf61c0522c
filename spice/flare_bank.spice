* flare_bank: 16-word x 16-bit SRAM hit buffer with replica self-timing
.include fb_core.spice

.subckt flare_bank
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7
+ D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7
+ Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* control
Xctrl
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7
+ D6 D5 D4 D3 D2 D1 D0 AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12 DL11
+ DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0 WLEN WEN PCHB SAE ISO
+ DET RWL SQ15 SQB15 SQ14 SQB14 SQ13 SQB13 SQ12 SQB12 SQ11 SQB11 SQ10 SQB10 SQ9 SQB9 SQ8
+ SQB8 SQ7 SQB7 SQ6 SQB6 SQ5 SQB5 SQ4 SQB4 SQ3 SQB3 SQ2 SQB2 SQ1 SQB1 SQ0
+ SQB0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1
+ Q0 VDD VSS fb_ctrl

* core
Xcore AL3 AL2 AL1 AL0 WLEN PCHB WEN ISO SAE
+ DL15 DL14 DL13 DL12 DL11 DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0
+ SQ15 SQ14 SQ13 SQ12 SQ11 SQ10 SQ9 SQ8 SQ7 SQ6 SQ5 SQ4 SQ3 SQ2 SQ1 SQ0
+ SQB15 SQB14 SQB13 SQB12 SQB11 SQB10 SQB9 SQB8 SQB7 SQB6 SQB5 SQB4 SQB3 SQB2 SQB1 SQB0
+ DET RWL VDD VSS fb_core
.ends flare_bank
