fb_pixcfg storage pair: write margin and hold static noise margin of a stage's master

.include ../spice/fb_pixcfg.spice
.param vdd=1.2

* Gear integration is used because the trapezoidal rule now and then stops at the flip with
* "timestep too small" at the driver's output.
.option method=gear

* bench settings, changed with alterparam between analyses
* data: the driver's D level (0 or 1). preset: the master's starting state (m high when 1).
* ramp_d, ramp_db: 1 ramps that series source from VDD down to 0, 0 holds it at 0 V.
* phim: the master's write phase (1 on, 0 off).
.param data=0 preset=1 ramp_d=1 ramp_db=0 phim=1

Vdd vdd 0 {vdd}

* driver: both phases on, so its Q and QB follow its D and DB
Vdin din 0 {data*vdd}
Vdinb dinb 0 {(1-data)*vdd}
Xdrv din dinb vdd vdd q qb vdd 0 fb_pixcfg_stage

* series sources between the driver and the pair under test
* A source at VDD lifts its data line as far as a high one, so the ramp sweeps the write from
* none to full strength. Each ramp takes 5 us, slow enough that the flip lands within a
* millivolt of the DC trip point.
Vsd d q pwl(0 {ramp_d*vdd} 10n {ramp_d*vdd} 5010n 0)
Vsdb db qb pwl(0 {ramp_db*vdd} 10n {ramp_db*vdd} 5010n 0)

* pair under test and the next stage
Vphim phim 0 {phim*vdd}
Xdut d db phim 0 qo qbo vdd 0 fb_pixcfg_stage
Xload qo qbo 0 0 ql qlb vdd 0 fb_pixcfg_stage

* loop break
* One storage node at a time is forced through a small resistor while the other's is opened
* with alter, so both halves come from the same instance and the same mismatch draw.
Vm mforce 0 0
Rm mforce xdut.m 1e12
Vmb mbforce 0 0
Rmb mbforce xdut.mb 1e12

* preset of the pair under test
.ic v(xdut.m)={preset*vdd} v(xdut.mb)={(1-preset)*vdd}

* The pairs that are never written (Xdut's slave, both of Xload's) are given a state too. Left
* alone, the operating point can park them at their metastable point, and the transient then
* stops with "timestep too small" when the pair under test flips.
.ic v(xdut.s)={vdd} v(xdut.sb)=0 v(xload.m)=0 v(xload.mb)={vdd} v(xload.s)=0 v(xload.sb)={vdd}

.csparam vsupply={vdd}
.save v(vdd) v(d) v(q) v(db) v(qb) v(xdut.m) v(xdut.mb)

.control
set num_threads=1
set wr_singlescale

* write through D against m high
tran 1n 5100n 0 2n
let vhalf = v(vdd)[0] / 2
meas tran m_before_d_write_v find v(xdut.m) at=9n

* A lost preset would count as a flip from the start of the ramp, so it stops the run.
if m_before_d_write_v < vhalf
  echo "error: m is not at its preset (high) before the D ramp"
  quit 1
end

* highest series voltage seen with the pair flipped, 0 mV if it never flips
let d_ramp = (time gt 10n) * (time lt 5010n)
let d_flipped = d_ramp * (v(xdut.m) lt v(xdut.mb))
let write_margin_d_mv = 1000 * vecmax((v(d) - v(q)) * d_flipped)

* reset starts a new plot, so the D figure is carried over in a variable
set write_margin_d_mv = "$&write_margin_d_mv"

* write through DB against m low
alterparam data=1
alterparam preset=0
alterparam ramp_d=0
alterparam ramp_db=1
reset
tran 1n 5100n 0 2n
let vhalf = v(vdd)[0] / 2
meas tran m_before_db_write_v find v(xdut.m) at=9n
if m_before_db_write_v > vhalf
  echo "error: m is not at its preset (low) before the DB ramp"
  quit 1
end

let db_ramp = (time gt 10n) * (time lt 5010n)
let db_flipped = db_ramp * (v(xdut.mb) lt v(xdut.m))
let write_margin_db_mv = 1000 * vecmax((v(db) - v(qb)) * db_flipped)

let write_margin_d_mv = $write_margin_d_mv
let write_margin_mv = write_margin_d_mv
if write_margin_db_mv lt write_margin_d_mv
  let write_margin_mv = write_margin_db_mv
end

echo "write_margin_d_mv = $&write_margin_d_mv"
echo "write_margin_db_mv = $&write_margin_db_mv"
echo "write_margin_mv = $&write_margin_mv"

* hold, condition A: master off, driver D low against m high
alterparam data=0
alterparam ramp_db=0
alterparam phim=0
reset
alter rm = 1e-3
dc vm 0 $&vsupply 1m
wrdata hold_a_mb_of_m.txt v(xdut.mb)
alter rm = 1e12
alter rmb = 1e-3
dc vmb 0 $&vsupply 1m
wrdata hold_a_m_of_mb.txt v(xdut.m)

* hold, condition B: driver D high against m low
alterparam data=1
reset
alter rm = 1e-3
dc vm 0 $&vsupply 1m
wrdata hold_b_mb_of_m.txt v(xdut.mb)
alter rm = 1e12
alter rmb = 1e-3
dc vmb 0 $&vsupply 1m
wrdata hold_b_m_of_mb.txt v(xdut.m)

quit
.endc
.end
