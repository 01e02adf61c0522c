* fb_replica: replica column, 16 hard-wired cells on RBL

* active replica cell
* The BLB-side node is tied to VDD, so the cell's own pull-down holds the RBL-side node low: a stored 0
* read through the same access and pull-down devices as an array cell, with no state to lose at power-up.
.subckt fb_replica_on RBL RWL VDD VSS
XPD0 Q  VDD VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPD1 VDD Q  VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPG0 RBL RWL Q  VSS sg13_lv_nmos w=0.30u l=0.13u
XPG1 VDD RWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u
XPU0 Q  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPU1 VDD Q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u
.ends fb_replica_on

* idle replica cell
* Gate at VSS and the RBL-side node at VDD, so it adds a cell's junction to RBL and leaks nothing onto it.
.subckt fb_replica_off RBL VDD VSS
XPD0 VDD VSS VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPD1 VSS VDD VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPG0 RBL VSS VDD VSS sg13_lv_nmos w=0.30u l=0.13u
XPG1 VDD VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU0 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPU1 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
.ends fb_replica_off

.subckt fb_replica RWL RBL VDD VSS
* 4 active cells set the replica current
Xon0 RBL RWL VDD VSS fb_replica_on
Xon1 RBL RWL VDD VSS fb_replica_on
Xon2 RBL RWL VDD VSS fb_replica_on
Xon3 RBL RWL VDD VSS fb_replica_on

* the rest load RBL as a column would
Xoff4 RBL VDD VSS fb_replica_off
Xoff5 RBL VDD VSS fb_replica_off
Xoff6 RBL VDD VSS fb_replica_off
Xoff7 RBL VDD VSS fb_replica_off
Xoff8 RBL VDD VSS fb_replica_off
Xoff9 RBL VDD VSS fb_replica_off
Xoff10 RBL VDD VSS fb_replica_off
Xoff11 RBL VDD VSS fb_replica_off
Xoff12 RBL VDD VSS fb_replica_off
Xoff13 RBL VDD VSS fb_replica_off
Xoff14 RBL VDD VSS fb_replica_off
Xoff15 RBL VDD VSS fb_replica_off

.ends fb_replica
