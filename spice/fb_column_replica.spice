* fb_column_replica: the replica column's slice, with the RBL detector
.subckt fb_column_replica RBL PCHB DET VDD VSS

* a column's precharge and sense-amplifier junctions on RBL, so C_RBL tracks C_BL
Xpre RBL VDD PCHB VDD fb_precharge
Xsa RBL VDD VSS VSS SAQ SAQB VDD VSS fb_sa

* write driver with D, WEN low, as a column's but with its RBL-side device on VSS
* The detector's gate on RBL takes the place of that device's junction.
XDN DB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDP DB VSS VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XWBL VSS VSS NBL VSS sg13_lv_nmos w=1.0u l=0.13u
XDBL NBL DB VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XWBLB VDD VSS NBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XDBLB NBLB VSS VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* detector
* Skewed high (wide PMOS), but RBL falls faster than the detector switches: its output passes
* mid-rail only once RBL is 0.8 to 0.9 V down, so the bitlines are near full swing at SAE.
XDN1 DET RBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDP1 DET RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends fb_column_replica
