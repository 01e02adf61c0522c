* fb_sa: latch sense amplifier with PMOS bitline isolation
.subckt fb_sa BL BLB SAE ISO Q QB VDD VSS

* isolation, off while ISO is high
* ISO rises ahead of SAE in a read and stays high through a write cycle, so the driven bitline
* never reaches the latch nodes and both outputs stay low in writes. It falls while CLK is low,
* so the latch nodes rest on the precharged bitlines between accesses.
XISO0 BL  ISO SBL  VDD sg13_lv_pmos w=0.5u l=0.13u
XISO1 BLB ISO SBLB VDD sg13_lv_pmos w=0.5u l=0.13u

* latch
* The NMOS pair sets the offset, so it gets the area (4u x 0.4u, 4.5 to 6.6 mV sigma).
* The PMOS pair stays small because it only restores the high side and loads the bitline.
XN0 SBL  SBLB TAIL VSS sg13_lv_nmos w=4u l=0.4u
XN1 SBLB SBL  TAIL VSS sg13_lv_nmos w=4u l=0.4u
XP0 SBL  SBLB VDD  VDD sg13_lv_pmos w=1u l=0.13u
XP1 SBLB SBL  VDD  VDD sg13_lv_pmos w=1u l=0.13u

* tail
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* outputs
* While the tail turns on, the high latch node dips by about 0.3 V before the pair separates
* (to 0.89 V at ff, 1.32 V, 105 C), so the inverters are skewed low to keep the losing output
* near VSS. The bitlines are cut off by then and see none of the dip.
XQN  Q  SBLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQP  Q  SBLB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XQBN QB SBL  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQBP QB SBL  VDD VDD sg13_lv_pmos w=0.4u l=0.13u
.ends fb_sa
