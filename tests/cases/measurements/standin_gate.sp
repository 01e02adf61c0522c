* Stand-in clock gate for the setup and hold search tests, from behavioural sources.
* EN reaches the latch delay after the pin, the latch closes as CK passes VDD/2, and GCK (CK
* above VDD/2 and the latched EN) comes out later, so setup = delay and hold = -delay.
.subckt standin_gate en ck gck vdd=1.2 delay=200p out=100p
Xe en end delay_line vdd={vdd} td={delay}
Bl 0 l I=1m * (v(end) - v(l)) * (0.5 - 0.5 * tanh(50 * (v(ck) - {vdd/2})))
Cl l 0 1f
Bg gcs 0 V={vdd} * (0.5 + 0.5 * tanh(50 * (v(ck) - {vdd/2}))) * (0.5 + 0.5 * tanh(50 * (v(l) - {vdd/2})))
Xg gcs gck delay_line vdd={vdd} td={out}
.ends standin_gate
