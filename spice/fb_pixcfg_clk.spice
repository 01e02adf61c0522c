* fb_pixcfg_clk: two-phase non-overlapping clock for one pixel column's configuration registers

* inverter
.subckt fb_pixcfg_clk_inv A Y VDD VSS wn=0.3u wp=0.6u lengthn=0.13u lengthp=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={lengthn}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lengthp}
.ends fb_pixcfg_clk_inv

* nor2, B is the late input
.subckt fb_pixcfg_clk_nor2 A B Y VDD VSS
XP0 mid A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XP1 Y   B mid VDD sg13_lv_pmos w=0.8u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends fb_pixcfg_clk_nor2

* phase hold
* HOLD rises a few short stages after G or PHI rises, and falls only through four slow edges once
* both are low, so any pulse on the phase, a runt included, holds the other phase off for the
* whole delay. Taking G as well as PHI blocks the other gate before this phase has left the
* generator, which keeps the outputs apart when SCLK pulses are shorter than the non-overlap.
* The first stage has strong NMOS and a weak PMOS stack, so it switches low (0.47 V at tt) and the
* delay starts only once the near end of the column is well down.
* The slow devices are 1.6 um long because long channels slow down when hot, as the Metal2 line
* does. ff at 105 C then gets a longer non-overlap than ff at -40 C, where the line is fastest.
.subckt fb_pixcfg_clk_hold G PHI HOLD VDD VSS
XN0 n1 G   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN1 n1 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0 mid G   VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP1 n1  PHI mid VDD sg13_lv_pmos w=0.15u l=1.6u
X1 n1 n2   VDD VSS fb_pixcfg_clk_inv wn=0.15u wp=0.6u lengthn=1.6u
X2 n2 n3   VDD VSS fb_pixcfg_clk_inv wn=0.3u wp=0.15u lengthp=1.6u
X3 n3 HOLD VDD VSS fb_pixcfg_clk_inv wn=0.15u wp=0.6u lengthn=1.6u
.ends fb_pixcfg_clk_hold

* the generator
* PHI1 follows SCLK high and PHI2 follows it low. Each phase rises only after the other has been
* low at the generator's output for about 3 ns (tt). The column line takes up to 2.4 ns of that
* at its far end, counted from the falling phase reaching 0.2 V to the rising one passing 0.2 V
* (ff, 1.32 V, 105 C, with the wire capacitance doubled).
.subckt fb_pixcfg_clk SCLK PHI1 PHI2 VDD VSS
Xin SCLK SCLKB VDD VSS fb_pixcfg_clk_inv

* cross-coupled gates
Xg1 SCLKB HOLD2 G1 VDD VSS fb_pixcfg_clk_nor2
Xg2 SCLK  HOLD1 G2 VDD VSS fb_pixcfg_clk_nor2

* column drivers
* A wider output stage hardly changes the far-end gap, which the line's own 1.4 kohm sets, and a
* narrower one costs far-end high time.
Xp1 G1  G1B  VDD VSS fb_pixcfg_clk_inv wn=0.6u wp=1.2u
Xd1 G1B PHI1 VDD VSS fb_pixcfg_clk_inv wn=4u wp=8u
Xp2 G2  G2B  VDD VSS fb_pixcfg_clk_inv wn=0.6u wp=1.2u
Xd2 G2B PHI2 VDD VSS fb_pixcfg_clk_inv wn=4u wp=8u

* non-overlap
Xh1 G1 PHI1 HOLD1 VDD VSS fb_pixcfg_clk_hold
Xh2 G2 PHI2 HOLD2 VDD VSS fb_pixcfg_clk_hold
.ends fb_pixcfg_clk
