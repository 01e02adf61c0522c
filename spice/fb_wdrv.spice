* fb_wdrv: NMOS pull-down write driver
.subckt fb_wdrv BL BLB D WEN VDD VSS

* data inverter
XDN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDP DB D VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* WEN devices on the bitline side, so only their drains load the bitline. The data device
* below settles before WEN rises, so the selected stack's middle node is already low.
* The stack reaches 10% of VDD in about 100 ps at sf, -40 C; the width goes into the
* lower device, whose junction the bitline does not see.
XWBL  BL  WEN NBL  VSS sg13_lv_nmos w=1.0u l=0.13u
XDBL  NBL DB  VSS  VSS sg13_lv_nmos w=2.4u l=0.13u
XWBLB BLB WEN NBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XDBLB NBLB D  VSS  VSS sg13_lv_nmos w=2.4u l=0.13u
.ends fb_wdrv
