fb_bitcell write margin: each bitline ramped down until the cell flips

.include ../spice/fb_bitcell.spice
.param vdd=1.2

* write condition: wordline on
* BL falls first against Q high, then BLB against QB high. Each ramp takes 5 us, slow enough
* that the flip lands within a millivolt of the DC trip point. The bitlines are driven stiff
* because the margin is defined as the voltage at the cell.
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 pwl(0 {vdd} 10n {vdd} 5010n 0 5050n 0 5100n {vdd})
Vblb blb 0 pwl(0 {vdd} 5200n {vdd} 10200n 0 10250n 0 10300n {vdd})
Xcell bl blb wl vdd 0 fb_bitcell

* preset Q high, the state that the BL ramp must flip
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.save v(vdd) v(bl) v(blb) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
tran 1n 10400n 0 2n
let vhalf = v(vdd)[0] / 2

* starting states
meas tran q_before_bl_write_v find v(xcell.q) at=9n
meas tran qb_before_blb_write_v find v(xcell.qb) at=5190n
meas tran q_after_blb_write_v find v(xcell.q) at=10390n

* A lost preset would count as a flip from the start of the BL ramp, so it stops the run.
if q_before_bl_write_v < vhalf
  echo "error: Q is not at its preset (high) before the BL ramp"
  quit 1
end

* highest bitline voltage seen with the cell flipped, inside each ramp
* A cell that never flips reads 0 mV rather than voiding the run. So does the BLB direction when
* the BL ramp left QB low, because there is then nothing for it to write.
let bl_ramp = (time gt 10n) * (time lt 5010n)
let blb_ramp = (time gt 5200n) * (time lt 10200n)
let bl_flipped = bl_ramp * (v(xcell.q) lt v(xcell.qb))
let blb_flipped = blb_ramp * (v(xcell.qb) lt v(xcell.q)) * (qb_before_blb_write_v gt vhalf)
let write_margin_bl_mv = 1000 * vecmax(v(bl) * bl_flipped)
let write_margin_blb_mv = 1000 * vecmax(v(blb) * blb_flipped)
let write_margin_mv = write_margin_bl_mv
if write_margin_blb_mv lt write_margin_bl_mv
  let write_margin_mv = write_margin_blb_mv
end

echo "write_margin_bl_mv = $&write_margin_bl_mv"
echo "write_margin_blb_mv = $&write_margin_blb_mv"
echo "write_margin_mv = $&write_margin_mv"
quit
.endc
.end
