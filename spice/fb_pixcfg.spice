* fb_pixcfg: one pixel's 8-bit configuration shift register

* storage pair written through its access devices while PHI is high
* The pair is never read, so its pull-down needs no ratio against the access device and stays at
* minimum width. The pull-up is long so that a driver through one access device wins a write at
* sf, -40 C, and a long PMOS leaks a third of a minimum one at ff, 105 C. Minimum-length NMOS
* leak least in this kit (halo implants), so every NMOS here is at 0.13 um.
.subckt fb_pixcfg_pair D DB PHI S SB VDD VSS
XA0 D  PHI S  VSS sg13_lv_nmos w=0.15u l=0.13u
XA1 DB PHI SB VSS sg13_lv_nmos w=0.15u l=0.13u
XN0 S  SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN1 SB S  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP0 S  SB VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XP1 SB S  VDD VDD sg13_lv_pmos w=0.15u l=0.3u
.ends fb_pixcfg_pair

* buffer inverter, minimum NMOS and a long PMOS for leakage
.subckt fb_pixcfg_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.26u
.ends fb_pixcfg_inv

* one bit: master on PHIM, slave on PHIS
* Each pair drives the next pair's access devices through its own inverters, so no pair is ever
* loaded by the one it writes: two bare pairs joined through access devices would fight to a
* draw. Q follows the stored bit, QB its complement.
.subckt fb_pixcfg_stage D DB PHIM PHIS Q QB VDD VSS
Xm  D  DB PHIM M  MB VDD VSS fb_pixcfg_pair
Xmb0 M  MN VDD VSS fb_pixcfg_inv
Xmb1 MB MP VDD VSS fb_pixcfg_inv
Xs  MP MN PHIS S  SB VDD VSS fb_pixcfg_pair
Xsb0 S  QB  VDD VSS fb_pixcfg_inv
Xsb1 SB Q   VDD VSS fb_pixcfg_inv
.ends fb_pixcfg_stage

* output gates
.subckt fb_pixcfg_nor2 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP0 mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP1 Y   B mid VDD sg13_lv_pmos w=0.3u l=0.13u
.ends fb_pixcfg_nor2

.subckt fb_pixcfg_nand2 A B Y VDD VSS
XN0 Y   A mid VSS sg13_lv_nmos w=0.3u l=0.13u
XN1 mid B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XP1 Y B VDD VDD sg13_lv_pmos w=0.15u l=0.26u
.ends fb_pixcfg_nand2

* the pixel
* SIN enters stage 0, and SOUT leaves stage 7 for the next pixel's SIN. The word is shifted in
* TRIM3 first, so TRIM3 ends in stage 7 and CMON in stage 0.
.subckt fb_pixcfg SIN SOUT PHI1 PHI2 CFGEN TRIM3 TRIM2 TRIM1 TRIM0 MASK CAL AMON CMON VDD VSS

* input and enable
Xin0 SIN  SINB VDD VSS fb_pixcfg_inv
Xin1 SINB SIND VDD VSS fb_pixcfg_inv
Xen  CFGEN CFGENB VDD VSS fb_pixcfg_inv

* shift register
Xb0 SIND SINB PHI1 PHI2 Q0 QB0 VDD VSS fb_pixcfg_stage
Xb1 Q0 QB0 PHI1 PHI2 Q1 QB1 VDD VSS fb_pixcfg_stage
Xb2 Q1 QB1 PHI1 PHI2 Q2 QB2 VDD VSS fb_pixcfg_stage
Xb3 Q2 QB2 PHI1 PHI2 Q3 QB3 VDD VSS fb_pixcfg_stage
Xb4 Q3 QB3 PHI1 PHI2 Q4 QB4 VDD VSS fb_pixcfg_stage
Xb5 Q4 QB4 PHI1 PHI2 Q5 QB5 VDD VSS fb_pixcfg_stage
Xb6 Q5 QB5 PHI1 PHI2 Q6 QB6 VDD VSS fb_pixcfg_stage
Xb7 Q6 QB6 PHI1 PHI2 SOUT QB7 VDD VSS fb_pixcfg_stage

* gated outputs
* CFGEN low holds MASK high and every other output low, whatever the register holds.
Xo0 CFGENB QB0 CMON  VDD VSS fb_pixcfg_nor2
Xo1 CFGENB QB1 AMON  VDD VSS fb_pixcfg_nor2
Xo2 CFGENB QB2 CAL   VDD VSS fb_pixcfg_nor2
Xo3 CFGEN  QB3 MASK  VDD VSS fb_pixcfg_nand2
Xo4 CFGENB QB4 TRIM0 VDD VSS fb_pixcfg_nor2
Xo5 CFGENB QB5 TRIM1 VDD VSS fb_pixcfg_nor2
Xo6 CFGENB QB6 TRIM2 VDD VSS fb_pixcfg_nor2
Xo7 CFGENB QB7 TRIM3 VDD VSS fb_pixcfg_nor2
.ends fb_pixcfg
