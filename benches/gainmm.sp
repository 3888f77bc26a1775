gainmm: DC gain of channels 1 and 2 at full weight, one at a time, from one DC sweep
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.include $ROOT/benches/lib/states.inc

* States 0 to 7 take channels 1 and 2 through w = -1, 0, +1, with x = -0.25 and +0.25 V in each.
* Only the first point, the zero state, is solved from scratch. Points 6 and 7 are channel 1 at w = +1,
* points 14 and 15 channel 2.
.control
save v(out) i(vdd) v(state) v(x) v(wd1) v(wd2)
dc vx -0.25 0.25 0.5 vstate 0 7 1
let idd = -i(vdd)
if length(v(out)) <> 16
  echo "gainmm: the sweep stopped early"
  quit 1
end
if v(state)[7] <> 3 or v(wd1)[7] <> 0.25 or v(x)[6] <> -0.25 or v(state)[15] <> 7 or v(wd2)[15] <> 0.25
  echo "gainmm: the sweep is not in the expected order"
  quit 1
end
if vecmin(idd) < 300u
  echo "gainmm: the macro is not biased"
  quit 1
end
let g1 = (v(out)[7] - v(out)[6]) / 0.5
let g2 = (v(out)[15] - v(out)[14]) / 0.5
let mm = 200 * (g1 - g2) / (g1 + g2)
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "gain_mm_pct = $&mm"
.endc
.end
