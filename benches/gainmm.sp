gainmm: DC gain of channels 1 and 2 at full weight, one at a time
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.param x1=0 x2=0 x3=0 x4=0 w1=1 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

* Each operating point makes a new plot, so results are kept as strings.
.control
op
let idd = -i(vdd)
if idd < 300u
  echo "gainmm: the macro is not biased at the operating point"
  quit 1
end
alterparam x1=0.25
reset
op
let value = v(out)
set up1 = "$&value"
alterparam x1=-0.25
reset
op
let value = v(out)
set down1 = "$&value"
alterparam x1=0
alterparam w1=0
alterparam w2=1
alterparam x2=0.25
reset
op
let value = v(out)
set up2 = "$&value"
alterparam x2=-0.25
reset
op
let value = v(out)
set down2 = "$&value"
let g1 = ($up1 - $down1) / 0.5
let g2 = ($up2 - $down2) / 0.5
let mm = 200 * (g1 - g2) / (g1 + g2)
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "gain_mm_pct = $&mm"
.endc
.end
