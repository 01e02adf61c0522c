* Delay line for the stand-ins, without ngspice's lossless line, which reads freed memory when a
* deck alters a source and runs the transient again. Two stages, each a threshold at VDD/2 that
* drives an RC into the next threshold, so an edge arrives td later (an RC reaches half its step
* RC ln 2 after a sharp edge). Edges must be at least five RC apart (0.55 ns at td = 150 ps) for
* the RC to settle, and the time steps a few ps at most.
.subckt delay_line in out vdd=1.2 td=100p
.param c_stage={td / 2 / 0.6931472 / 1k}
B1 s1 0 V={vdd} * (0.5 + 0.5 * tanh(1000 * (v(in) - {vdd/2})))
R1 s1 r1 1k
C1 r1 0 {c_stage}
B2 s2 0 V={vdd} * (0.5 + 0.5 * tanh(1000 * (v(r1) - {vdd/2})))
R2 s2 r2 1k
C2 r2 0 {c_stage}
Bout out 0 V={vdd} * (0.5 + 0.5 * tanh(1000 * (v(r2) - {vdd/2})))
.ends delay_line
