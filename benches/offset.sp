offset: output offset at zero sum and each channel's input-referred offset, from one DC sweep
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.include $ROOT/benches/lib/states.inc

* Only the first point, the zero state, is solved from scratch. A sweep that starts at w = -1 failed every
* stepping method on one tt sample. Each row of offset.txt holds x, the state, the four weight differences,
* out, vdd and the supply current.
.control
set wr_singlescale
save v(out) v(vdd) i(vdd) v(state) v(wd1) v(wd2) v(wd3) v(wd4)
dc vx 0 0.25 0.25 vstate 0 16 1
let idd = -i(vdd)
wrdata offset.txt v(state) v(wd1) v(wd2) v(wd3) v(wd4) v(out) v(vdd) idd
.endc
.end
