half_gain: DC gain of half against -1/2 over the input swing, half alone
.include $ROOT/build/cells/array.spice

* half as the macro wires it: fb joined to out, vb and in each through 1 kOhm, the buffer line's 10 uA
xdut vdd 0 in vb out out ib en_h 0 half
vdd vdd 0 {vdd}
ven en_h 0 {vdd}
iib ib 0 10u
vb_src vb_src 0 0.8
rvb vb_src vb 1k
vin in_src 0 0.8
rin in_src in 1k

* next stage: channel 1's swapped pair on out, X held at vb by sources as the conveyor holds it. Both
* gates at 3.0 V, the top of the weight range, load out hardest. The other inputs sit at vb.
vb_pairs b 0 0.8
vgate wg 0 3.0
vmid wz 0 2.75
vx1 x1 0 0.8
vx2 x2 0 0.8
xload 0 b b b b out b b b wg wz wz wz wg wz wz wz x1 x2 array
.nodeset v(out)=0.8 v(vb)=0.8

.control
set num_threads=1
save v(in) v(out) v(vb) i(vdd)
dc vin 0.3 1.3 0.1
if length(v(out)) <> 11
  echo "half_gain: the sweep stopped early"
  quit 1
end
let idd = -i(vdd)
let idd_mid = idd[5]
if idd_mid < 27u or idd_mid > 108u
  echo "half_gain: the buffer is not biased (vdd draws $&idd_mid A, 54 uA by design)"
  quit 1
end
let rest = abs(v(out)[5] - v(vb)[5])
if rest > 50m
  echo "half_gain: out is not at vb with in at vb ($&rest V off)"
  quit 1
end

* least-squares slope of out against the in pin
let x = v(in) - mean(v(in))
let y = v(out) - mean(v(out))
let gain = mean(x * y) / mean(x * x)
let err = 100 * (gain / -0.5 - 1)
echo "gain = $&gain"
echo "gain_err_pct = $&err"
.endc
.end
