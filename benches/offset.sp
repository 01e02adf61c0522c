fb_sa input offset, bisection on the bitline split

.include ../spice/fb_sa.spice
.include ../spice/fb_ctrl.spice

* split = v(BL) - v(BLB) after the read ramp, around a common drop of half
* the smallest budgeted split (72 mV)
* This is the operating point where the offset matters: both bitlines near VDD. In today's macro the
* low bitline is close to VSS when SAE rises, so there the split is far larger than any offset.
.param split=0
.param vcm=36m

Vdd vdd 0 {vdd}

* bitlines
* Each level is reached through 10k, so the ramp looks like a cell discharge and
* has settled to under 0.1 mV by the time SAE rises (6.5 time constants).
Vbl  bl_src  0 pwl(0 {vdd} 0.2n {vdd} 0.7n {vdd-vcm+split/2})
Vblb blb_src 0 pwl(0 {vdd} 0.2n {vdd} 0.7n {vdd-vcm-split/2})
Rbl  bl_src  bl  10k
Rblb blb_src blb 10k
Cbl  bl  0 20f
Cblb blb 0 20f

* SAE and ISO from the macro's own last driver stages (fb_ctrl_timing, a read), fed by a kit buffer and
* loaded by the other 15 sense amplifiers and wire
Vsen sae_in 0 pwl(0 0 2n 0 2.05n {vdd})
XSAEB saer sae_in vdd 0 sg13g2_buf_2
XSAE1 saer saeb vdd 0 fb_ctrl_inv wn=0.8u wp=1.6u
XSAE2 saeb sae vdd 0 fb_ctrl_inv wn=2u wp=4u
XISO saeb vdd iso vdd 0 fb_ctrl_nand2 wn=1u wp=3u
Csae sae 0 50f
Ciso iso 0 34f

Xdut bl blb sae iso q qb vdd 0 fb_sa

* Q latch
.subckt nor2 Y A B VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB Y B mid VDD sg13_lv_pmos w=0.6u l=0.13u
.ends nor2
Xlatch0 out  qb outb vdd 0 nor2
Xlatch1 outb q  out  vdd 0 nor2
Cq   q   0 2f
Cqb  qb  0 2f
Cout  out  0 2f
Coutb outb 0 2f

* previous read left a 0 in the Q latch (the other state gives the same offset)
.ic v(out)=0 v(outb)={vdd}

.save v(q) v(qb) v(vdd)

.control
set num_threads=1
set lo = -0.06
set hi = 0.06

* both ends of the range must resolve their own way
alterparam split = $hi
reset
tran 1p 3.5n 0 5p
let vsup = v(vdd)[0]
set vsup = "$&vsup"
let swing = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
if swing < 0.5 * $vsup
  echo "error: Q does not win at split = $hi"
  quit 1
end
alterparam split = $lo
reset
tran 1p 3.5n 0 5p
let swing = v(qb)[length(v(qb))-1] - v(q)[length(v(q))-1]
if swing < 0.5 * $vsup
  echo "error: QB does not win at split = $lo"
  quit 1
end

* bisection, 120 mV / 2^10 = 0.12 mV
repeat 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam split = $mid
  reset
  tran 1p 3.5n 0 5p
  let swing = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  if swing > 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
end

let offset = 500 * ($lo + $hi)
let offset_abs = abs(offset)
echo "sa_offset_mv = $&offset"
echo "sa_offset_abs_mv = $&offset_abs"
.endc

.end
