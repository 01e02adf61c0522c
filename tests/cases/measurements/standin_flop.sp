* Stand-in flop for the setup and hold search tests, from behavioural sources.
* D reaches the master rise (or fall) after the pin, the master closes skew after CK passes
* VDD/2, and Q follows out later, so
*   setup = max(rise, fall) - skew    (the rising input's when rise > fall)
*   hold  = skew - min(rise, fall)    (the falling input's when rise > fall)
.subckt standin_flop d ck q vdd=1.2 rise=300p fall=100p skew=200p out=150p

* data delays: the smaller of two delayed copies rises after the longer delay, the larger after the shorter
X1 d d1 delay_line vdd={vdd} td={rise}
X2 d d2 delay_line vdd={vdd} td={fall}
.param pick={rise >= fall ? 1 : 0}
.param other={1 - pick}
Bdd dd 0 V={pick} * min(v(d1), v(d2)) + {other} * max(v(d1), v(d2))

* sampling clock
Xck ck ckd delay_line vdd={vdd} td={skew}

* Track and hold by a current into 1 fF (1 ps to follow while open). The slave opens only above
* 0.7 VDD, so it is shut before the master opens on the falling edge; ideal switches stopped the
* transient (timestep too small).
Bm 0 m I=1m * (v(dd) - v(m)) * (0.5 - 0.5 * tanh(50 * (v(ckd) - {vdd/2})))
Cm m 0 1f
Bs 0 s I=1m * (v(m) - v(s)) * (0.5 + 0.5 * tanh(50 * (v(ckd) - {vdd*0.7})))
Cs s 0 1f

Xq s q delay_line vdd={vdd} td={out}
.ends standin_flop
