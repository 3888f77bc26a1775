offset: output offset at zero sum and each channel's input-referred offset, from DC sweeps
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0
.include $ROOT/benches/lib/sweep.inc

* The direct Newton iteration fails on the whole macro and costs most of the time at ss_cold before gmin
* stepping finds the point, so it is skipped.
.option noopiter

* One sweep a channel, the others at zero weight: x = 0 and +0.25 V at w = -1, 0 and +1, each point
* solved from the one before. Each row of offset.txt holds the input source, the channel, its weight
* difference d, out, vdd and the supply current. Every plot is destroyed first, so a sweep that fails leaves
* no old value behind to be written.
.control
set wr_singlescale
set appendwrite
save v(out) v(vdd) i(vdd) v(wd1) v(wd2) v(wd3) v(wd4)
shell rm -f offset.txt
foreach channel 1 2 3 4
  destroy all
  dc vin$channel 0.8 1.05 0.25 vwd$channel -0.25 0.25 0.25
  let sweep_channel = 0 * v(out) + $channel
  let idd = -i(vdd)
  wrdata offset.txt sweep_channel v(wd$channel) v(out) v(vdd) idd
end
.endc
.end
