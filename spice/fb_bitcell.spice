* fb_bitcell: 6T SRAM cell
.subckt fb_bitcell BL BLB WL VDD VSS

* pull-down, 1.53x the access width (read SNM at fs, 105 C)
XPD0 Q  QB VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPD1 QB Q  VSS VSS sg13_lv_nmos w=0.46u l=0.13u

* access, wider than minimum for read current and for write margin at sf, -40 C
XPG0 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u
XPG1 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u

* pull-up, minimum width and longer than minimum so the access device wins a write at sf, -40 C
XPU0 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPU1 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u
.ends fb_bitcell
