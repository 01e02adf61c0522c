* fb_column: one column's precharge, write driver and sense amplifier, drawn in the column pitch
.subckt fb_column BL BLB PCHB WEN D ISO SAE SQ SQB VDD VSS
Xpre BL BLB PCHB VDD fb_precharge
Xwd BL BLB D WEN VDD VSS fb_wdrv
Xsa BL BLB SAE ISO SQ SQB VDD VSS fb_sa
.ends fb_column
