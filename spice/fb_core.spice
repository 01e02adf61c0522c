* fb_core: array, row decoder and column slices, drawn and assembled by abutment
.include fb_array.spice
.include fb_rowdec.spice
.include fb_precharge.spice
.include fb_wdrv.spice
.include fb_sa.spice
.include fb_column.spice
.include fb_column_replica.spice

.subckt fb_core AL3 AL2 AL1 AL0 WLEN PCHB WEN ISO SAE
+ DL15 DL14 DL13 DL12 DL11 DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0
+ SQ15 SQ14 SQ13 SQ12 SQ11 SQ10 SQ9 SQ8 SQ7 SQ6 SQ5 SQ4 SQ3 SQ2 SQ1 SQ0
+ SQB15 SQB14 SQB13 SQB12 SQB11 SQB10 SQB9 SQB8 SQB7 SQB6 SQB5 SQB4 SQB3 SQB2 SQB1 SQB0
+ DET RWL VDD VSS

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

* column slices
Xcol0 BL0 BLB0 PCHB WEN DL0 ISO SAE SQ0 SQB0 VDD VSS fb_column
Xcol1 BL1 BLB1 PCHB WEN DL1 ISO SAE SQ1 SQB1 VDD VSS fb_column
Xcol2 BL2 BLB2 PCHB WEN DL2 ISO SAE SQ2 SQB2 VDD VSS fb_column
Xcol3 BL3 BLB3 PCHB WEN DL3 ISO SAE SQ3 SQB3 VDD VSS fb_column
Xcol4 BL4 BLB4 PCHB WEN DL4 ISO SAE SQ4 SQB4 VDD VSS fb_column
Xcol5 BL5 BLB5 PCHB WEN DL5 ISO SAE SQ5 SQB5 VDD VSS fb_column
Xcol6 BL6 BLB6 PCHB WEN DL6 ISO SAE SQ6 SQB6 VDD VSS fb_column
Xcol7 BL7 BLB7 PCHB WEN DL7 ISO SAE SQ7 SQB7 VDD VSS fb_column
Xcol8 BL8 BLB8 PCHB WEN DL8 ISO SAE SQ8 SQB8 VDD VSS fb_column
Xcol9 BL9 BLB9 PCHB WEN DL9 ISO SAE SQ9 SQB9 VDD VSS fb_column
Xcol10 BL10 BLB10 PCHB WEN DL10 ISO SAE SQ10 SQB10 VDD VSS fb_column
Xcol11 BL11 BLB11 PCHB WEN DL11 ISO SAE SQ11 SQB11 VDD VSS fb_column
Xcol12 BL12 BLB12 PCHB WEN DL12 ISO SAE SQ12 SQB12 VDD VSS fb_column
Xcol13 BL13 BLB13 PCHB WEN DL13 ISO SAE SQ13 SQB13 VDD VSS fb_column
Xcol14 BL14 BLB14 PCHB WEN DL14 ISO SAE SQ14 SQB14 VDD VSS fb_column
Xcol15 BL15 BLB15 PCHB WEN DL15 ISO SAE SQ15 SQB15 VDD VSS fb_column

* replica column's slice, with the RBL detector
Xrep RBL PCHB DET VDD VSS fb_column_replica
.ends fb_core
