* Stand-in clock gate for the setup and hold search tests, from behavioural sources.
* EN reaches the latch delay after the pin, the latch closes as CK passes VDD/2, and GCK (CK
* above VDD/2 and the latched EN) comes out later, so setup = delay and hold = -delay.
.subckt standin_gate en ck gck vdd=1.2 delay=200p out=100p
Be ens 0 V=v(en)
Te ens 0 end 0 z0=50 td={delay} rel=100 abs=100
Re end 0 50
Bl 0 l I=1m * (v(end) - v(l)) * (0.5 - 0.5 * tanh(50 * (v(ck) - {vdd/2})))
Cl l 0 1f
Bg gcs 0 V={vdd} * (0.5 + 0.5 * tanh(50 * (v(ck) - {vdd/2}))) * (0.5 + 0.5 * tanh(50 * (v(l) - {vdd/2})))
Tg gcs 0 gck 0 z0=50 td={out} rel=100 abs=100
Rg gck 0 50
.ends standin_gate
