* fb_rowdec: 4-to-16 row decoder with replica wordline

* address complement
.subckt fb_rowdec_inv Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends fb_rowdec_inv

* predecoder gates
* The late input C (WLEN) sits at the top of the stack, next to the output.
.subckt fb_rowdec_nand3 Y A B C VDD VSS
XMN2 Y C N2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMN1 N2 B N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMN0 N1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMP2 Y C VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends fb_rowdec_nand3

.subckt fb_rowdec_nand2 Y A B VDD VSS
XMN1 Y B N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMN0 N1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends fb_rowdec_nand2

* predecoded line driver, four NAND2 inputs and the wire across the rows
.subckt fb_rowdec_pdrv Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends fb_rowdec_pdrv

* wordline driver, 16 cells (32 access gates) and about 8 fF of wire
.subckt fb_rowdec_wldrv Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
.ends fb_rowdec_wldrv

* access gate, as a load on RWL
.subckt fb_rowdec_gate G VSS
XMN VSS G VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends fb_rowdec_gate

.subckt fb_rowdec A3 A2 A1 A0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* address complements
XIA0 A0B A0 VDD VSS fb_rowdec_inv
XIA1 A1B A1 VDD VSS fb_rowdec_inv
XIA2 A2B A2 VDD VSS fb_rowdec_inv
XIA3 A3B A3 VDD VSS fb_rowdec_inv

* low predecoder, gated by WLEN
XNL0 NL0 A1B A0B WLEN VDD VSS fb_rowdec_nand3
XPL0 PL0 NL0 VDD VSS fb_rowdec_pdrv
XNL1 NL1 A1B A0 WLEN VDD VSS fb_rowdec_nand3
XPL1 PL1 NL1 VDD VSS fb_rowdec_pdrv
XNL2 NL2 A1 A0B WLEN VDD VSS fb_rowdec_nand3
XPL2 PL2 NL2 VDD VSS fb_rowdec_pdrv
XNL3 NL3 A1 A0 WLEN VDD VSS fb_rowdec_nand3
XPL3 PL3 NL3 VDD VSS fb_rowdec_pdrv

* high predecoder
XNH0 NH0 A3B A2B VDD VSS fb_rowdec_nand2
XPH0 PH0 NH0 VDD VSS fb_rowdec_pdrv
XNH1 NH1 A3B A2 VDD VSS fb_rowdec_nand2
XPH1 PH1 NH1 VDD VSS fb_rowdec_pdrv
XNH2 NH2 A3 A2B VDD VSS fb_rowdec_nand2
XPH2 PH2 NH2 VDD VSS fb_rowdec_pdrv
XNH3 NH3 A3 A2 VDD VSS fb_rowdec_nand2
XPH3 PH3 NH3 VDD VSS fb_rowdec_pdrv

* rows
XNR0 NR0 PH0 PL0 VDD VSS fb_rowdec_nand2
XWL0 WL0 NR0 VDD VSS fb_rowdec_wldrv
XNR1 NR1 PH0 PL1 VDD VSS fb_rowdec_nand2
XWL1 WL1 NR1 VDD VSS fb_rowdec_wldrv
XNR2 NR2 PH0 PL2 VDD VSS fb_rowdec_nand2
XWL2 WL2 NR2 VDD VSS fb_rowdec_wldrv
XNR3 NR3 PH0 PL3 VDD VSS fb_rowdec_nand2
XWL3 WL3 NR3 VDD VSS fb_rowdec_wldrv
XNR4 NR4 PH1 PL0 VDD VSS fb_rowdec_nand2
XWL4 WL4 NR4 VDD VSS fb_rowdec_wldrv
XNR5 NR5 PH1 PL1 VDD VSS fb_rowdec_nand2
XWL5 WL5 NR5 VDD VSS fb_rowdec_wldrv
XNR6 NR6 PH1 PL2 VDD VSS fb_rowdec_nand2
XWL6 WL6 NR6 VDD VSS fb_rowdec_wldrv
XNR7 NR7 PH1 PL3 VDD VSS fb_rowdec_nand2
XWL7 WL7 NR7 VDD VSS fb_rowdec_wldrv
XNR8 NR8 PH2 PL0 VDD VSS fb_rowdec_nand2
XWL8 WL8 NR8 VDD VSS fb_rowdec_wldrv
XNR9 NR9 PH2 PL1 VDD VSS fb_rowdec_nand2
XWL9 WL9 NR9 VDD VSS fb_rowdec_wldrv
XNR10 NR10 PH2 PL2 VDD VSS fb_rowdec_nand2
XWL10 WL10 NR10 VDD VSS fb_rowdec_wldrv
XNR11 NR11 PH2 PL3 VDD VSS fb_rowdec_nand2
XWL11 WL11 NR11 VDD VSS fb_rowdec_wldrv
XNR12 NR12 PH3 PL0 VDD VSS fb_rowdec_nand2
XWL12 WL12 NR12 VDD VSS fb_rowdec_wldrv
XNR13 NR13 PH3 PL1 VDD VSS fb_rowdec_nand2
XWL13 WL13 NR13 VDD VSS fb_rowdec_wldrv
XNR14 NR14 PH3 PL2 VDD VSS fb_rowdec_nand2
XWL14 WL14 NR14 VDD VSS fb_rowdec_wldrv
XNR15 NR15 PH3 PL3 VDD VSS fb_rowdec_nand2
XWL15 WL15 NR15 VDD VSS fb_rowdec_wldrv

* replica wordline
* Same gates as a row with the address inputs tied high. PLR also drives three dummy NAND2
* gates with their other input low, as a selected low line sees three unselected rows.
XNLR NLR VDD VDD WLEN VDD VSS fb_rowdec_nand3
XPLR PLR NLR VDD VSS fb_rowdec_pdrv
XNRR NRR VDD PLR VDD VSS fb_rowdec_nand2
XWLR RWL NRR VDD VSS fb_rowdec_wldrv
XNRD0 NRD0 VSS PLR VDD VSS fb_rowdec_nand2
XNRD1 NRD1 VSS PLR VDD VSS fb_rowdec_nand2
XNRD2 NRD2 VSS PLR VDD VSS fb_rowdec_nand2

* The 12 idle replica cells hold their access gates at VSS, so their 24 gates hang on RWL here,
* beside its driver, and RWL carries a wordline's 32 gates.
XRL0 RWL VSS fb_rowdec_gate
XRL1 RWL VSS fb_rowdec_gate
XRL2 RWL VSS fb_rowdec_gate
XRL3 RWL VSS fb_rowdec_gate
XRL4 RWL VSS fb_rowdec_gate
XRL5 RWL VSS fb_rowdec_gate
XRL6 RWL VSS fb_rowdec_gate
XRL7 RWL VSS fb_rowdec_gate
XRL8 RWL VSS fb_rowdec_gate
XRL9 RWL VSS fb_rowdec_gate
XRL10 RWL VSS fb_rowdec_gate
XRL11 RWL VSS fb_rowdec_gate
XRL12 RWL VSS fb_rowdec_gate
XRL13 RWL VSS fb_rowdec_gate
XRL14 RWL VSS fb_rowdec_gate
XRL15 RWL VSS fb_rowdec_gate
XRL16 RWL VSS fb_rowdec_gate
XRL17 RWL VSS fb_rowdec_gate
XRL18 RWL VSS fb_rowdec_gate
XRL19 RWL VSS fb_rowdec_gate
XRL20 RWL VSS fb_rowdec_gate
XRL21 RWL VSS fb_rowdec_gate
XRL22 RWL VSS fb_rowdec_gate
XRL23 RWL VSS fb_rowdec_gate

.ends fb_rowdec
