* flare_bank: 16-word x 16-bit SRAM hit buffer with replica self-timing
.include fb_array.spice

.subckt flare_bank
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7
+ D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7
+ Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* control
Xctrl
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7
+ D6 D5 D4 D3 D2 D1 D0 AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12 DL11
+ DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0 WLEN WEN PCHB SAE ISO
+ RBL RWL SQ15 SQB15 SQ14 SQB14 SQ13 SQB13 SQ12 SQB12 SQ11 SQB11 SQ10 SQB10 SQ9 SQB9 SQ8
+ SQB8 SQ7 SQB7 SQ6 SQB6 SQ5 SQB5 SQ4 SQB4 SQ3 SQB3 SQ2 SQB2 SQ1 SQB1 SQ0
+ SQB0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1
+ Q0 VDD VSS fb_ctrl

* row decoder
Xdec AL3 AL2 AL1 AL0 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS fb_rowdec

* array and replica column
Xarr
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL VDD VSS fb_array

* replica column periphery: a column's precharge, write-driver and sense-amplifier junctions on RBL
Xpre_r RBL VDD PCHB VDD fb_precharge
Xwd_r RBL VDD VSS VSS VDD VSS fb_wdrv
Xsa_r RBL VDD VSS VSS SAQR SAQBR VDD VSS fb_sa

* column periphery
Xpre0 BL0 BLB0 PCHB VDD fb_precharge
Xwd0 BL0 BLB0 DL0 WEN VDD VSS fb_wdrv
Xsa0 BL0 BLB0 SAE ISO SQ0 SQB0 VDD VSS fb_sa
Xpre1 BL1 BLB1 PCHB VDD fb_precharge
Xwd1 BL1 BLB1 DL1 WEN VDD VSS fb_wdrv
Xsa1 BL1 BLB1 SAE ISO SQ1 SQB1 VDD VSS fb_sa
Xpre2 BL2 BLB2 PCHB VDD fb_precharge
Xwd2 BL2 BLB2 DL2 WEN VDD VSS fb_wdrv
Xsa2 BL2 BLB2 SAE ISO SQ2 SQB2 VDD VSS fb_sa
Xpre3 BL3 BLB3 PCHB VDD fb_precharge
Xwd3 BL3 BLB3 DL3 WEN VDD VSS fb_wdrv
Xsa3 BL3 BLB3 SAE ISO SQ3 SQB3 VDD VSS fb_sa
Xpre4 BL4 BLB4 PCHB VDD fb_precharge
Xwd4 BL4 BLB4 DL4 WEN VDD VSS fb_wdrv
Xsa4 BL4 BLB4 SAE ISO SQ4 SQB4 VDD VSS fb_sa
Xpre5 BL5 BLB5 PCHB VDD fb_precharge
Xwd5 BL5 BLB5 DL5 WEN VDD VSS fb_wdrv
Xsa5 BL5 BLB5 SAE ISO SQ5 SQB5 VDD VSS fb_sa
Xpre6 BL6 BLB6 PCHB VDD fb_precharge
Xwd6 BL6 BLB6 DL6 WEN VDD VSS fb_wdrv
Xsa6 BL6 BLB6 SAE ISO SQ6 SQB6 VDD VSS fb_sa
Xpre7 BL7 BLB7 PCHB VDD fb_precharge
Xwd7 BL7 BLB7 DL7 WEN VDD VSS fb_wdrv
Xsa7 BL7 BLB7 SAE ISO SQ7 SQB7 VDD VSS fb_sa
Xpre8 BL8 BLB8 PCHB VDD fb_precharge
Xwd8 BL8 BLB8 DL8 WEN VDD VSS fb_wdrv
Xsa8 BL8 BLB8 SAE ISO SQ8 SQB8 VDD VSS fb_sa
Xpre9 BL9 BLB9 PCHB VDD fb_precharge
Xwd9 BL9 BLB9 DL9 WEN VDD VSS fb_wdrv
Xsa9 BL9 BLB9 SAE ISO SQ9 SQB9 VDD VSS fb_sa
Xpre10 BL10 BLB10 PCHB VDD fb_precharge
Xwd10 BL10 BLB10 DL10 WEN VDD VSS fb_wdrv
Xsa10 BL10 BLB10 SAE ISO SQ10 SQB10 VDD VSS fb_sa
Xpre11 BL11 BLB11 PCHB VDD fb_precharge
Xwd11 BL11 BLB11 DL11 WEN VDD VSS fb_wdrv
Xsa11 BL11 BLB11 SAE ISO SQ11 SQB11 VDD VSS fb_sa
Xpre12 BL12 BLB12 PCHB VDD fb_precharge
Xwd12 BL12 BLB12 DL12 WEN VDD VSS fb_wdrv
Xsa12 BL12 BLB12 SAE ISO SQ12 SQB12 VDD VSS fb_sa
Xpre13 BL13 BLB13 PCHB VDD fb_precharge
Xwd13 BL13 BLB13 DL13 WEN VDD VSS fb_wdrv
Xsa13 BL13 BLB13 SAE ISO SQ13 SQB13 VDD VSS fb_sa
Xpre14 BL14 BLB14 PCHB VDD fb_precharge
Xwd14 BL14 BLB14 DL14 WEN VDD VSS fb_wdrv
Xsa14 BL14 BLB14 SAE ISO SQ14 SQB14 VDD VSS fb_sa
Xpre15 BL15 BLB15 PCHB VDD fb_precharge
Xwd15 BL15 BLB15 DL15 WEN VDD VSS fb_wdrv
Xsa15 BL15 BLB15 SAE ISO SQ15 SQB15 VDD VSS fb_sa

* estimated wire loads across 17 columns; the periphery is not drawn
Cpchb PCHB VSS 8f
Csae SAE VSS 8f
Ciso ISO VSS 8f
Cwen WEN VSS 8f
.ends flare_bank
