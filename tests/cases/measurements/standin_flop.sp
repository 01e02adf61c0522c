* Stand-in flop for the setup and hold search tests, from behavioural sources.
* D reaches the master rise (or fall) after the pin, the master closes skew after CK passes
* VDD/2, and Q follows out later, so
*   setup = max(rise, fall) - skew    (the rising input's when rise > fall)
*   hold  = skew - min(rise, fall)    (the falling input's when rise > fall)
.subckt standin_flop d ck q vdd=1.2 rise=300p fall=100p skew=200p out=150p

* data delays: the smaller of two delayed copies rises after the longer delay, the larger after the shorter
Bd1 d1s 0 V=v(d)
T1 d1s 0 d1 0 z0=50 td={rise} rel=100 abs=100
R1 d1 0 50
Bd2 d2s 0 V=v(d)
T2 d2s 0 d2 0 z0=50 td={fall} rel=100 abs=100
R2 d2 0 50
.param pick={rise >= fall ? 1 : 0}
.param other={1 - pick}
Bdd dd 0 V={pick} * min(v(d1), v(d2)) + {other} * max(v(d1), v(d2))

* sampling clock
Bck cks 0 V=v(ck)
Tck cks 0 ckd 0 z0=50 td={skew} rel=100 abs=100
Rck ckd 0 50

* Track and hold by a current into 1 fF (1 ps to follow while open). The slave opens only above
* 0.7 VDD, so it is shut before the master opens on the falling edge; ideal switches stopped the
* transient (timestep too small).
Bm 0 m I=1m * (v(dd) - v(m)) * (0.5 - 0.5 * tanh(50 * (v(ckd) - {vdd/2})))
Cm m 0 1f
Bs 0 s I=1m * (v(m) - v(s)) * (0.5 + 0.5 * tanh(50 * (v(ckd) - {vdd*0.7})))
Cs s 0 1f

Bq qs 0 V={vdd} * (0.5 + 0.5 * tanh(50 * (v(s) - {vdd/2})))
Tq qs 0 q 0 z0=50 td={out} rel=100 abs=100
Rq q 0 50
.ends standin_flop
