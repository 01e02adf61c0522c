* fb_precharge: bitline precharge and equaliser
.subckt fb_precharge BL BLB PCHB VDD

* Kept small because every drain here adds to the bitline capacitance; the restore
* still ends far inside the CLK-low half-cycle at ss.
XPBL  BL  PCHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPBLB BLB PCHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* equaliser
XPEQ  BL  PCHB BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends fb_precharge
