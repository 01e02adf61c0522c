fb_bitcell read static noise margin: half-cell transfer curves

.include ../spice/fb_bitcell.spice
.param vdd=1.2

* read condition: wordline on, both bitlines held stiff at VDD (the usual pessimistic read SNM)
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell bl blb wl vdd 0 fb_bitcell

* loop break
* One storage node at a time is forced through a small resistor while the other's is opened
* with alter, so both halves come from the same instance and the same mismatch draw.
Vq qforce 0 0
Rq qforce xcell.q 1e12
Vqb qbforce 0 0
Rqb qbforce xcell.qb 1e12

.csparam vsupply={vdd}
.save v(xcell.q) v(xcell.qb)

.control
set num_threads=1
set wr_singlescale

* QB from Q
alter rq = 1e-3
dc vq 0 $&vsupply 1m
wrdata qb_of_q.txt v(xcell.qb)

* Q from QB
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $&vsupply 1m
wrdata q_of_qb.txt v(xcell.q)

quit
.endc
.end
