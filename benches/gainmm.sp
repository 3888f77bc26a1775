gainmm: DC gain of channels 1 and 2 at full weight, one at a time, from DC sweeps
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0
.include $ROOT/benches/lib/sweep.inc

* The direct Newton iteration fails on the whole macro and costs most of the time at ss_cold before gmin
* stepping finds the point, so it is skipped.
.option noopiter

* Each channel at full weight alone, x = -0.25 then +0.25 V, the second point solved from the first.
* Every plot is destroyed before a sweep, so a sweep that fails leaves no old value to be read.
.control
save v(out) i(vdd)

* channel 1
destroy all
alter vwd1 dc=0.25
dc vin1 0.55 1.05 0.5
alter vwd1 dc=0
let idd = -i(vdd)
if length(v(out)) <> 2
  echo "gainmm: the sweep of channel 1 did not finish"
  quit 1
end
if vecmin(idd) < 300u
  echo "gainmm: the macro is not biased"
  quit 1
end
let gain = (v(out)[1] - v(out)[0]) / 0.5
set gain1 = "$&gain"

* channel 2
destroy all
alter vwd2 dc=0.25
dc vin2 0.55 1.05 0.5
alter vwd2 dc=0
let idd = -i(vdd)
if length(v(out)) <> 2
  echo "gainmm: the sweep of channel 2 did not finish"
  quit 1
end
if vecmin(idd) < 300u
  echo "gainmm: the macro is not biased"
  quit 1
end
let gain = (v(out)[1] - v(out)[0]) / 0.5
set gain2 = "$&gain"

let g1 = $gain1
let g2 = $gain2
let mm = 200 * (g1 - g2) / (g1 + g2)
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "gain_mm_pct = $&mm"
.endc
.end
