gainmm: DC gain of channels 1 and 2 at full weight, one at a time, from a transient
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/run.inc

* channel 1 at full weight with x1 = +0.25 then -0.25 V, then channel 2 alone the same way
vin1 in1_src 0 pwl(0 0.8 2u 0.8 2.02u 1.05 4u 1.05 4.02u 0.55 6u 0.55 6.02u 0.8)
vin2 in2_src 0 pwl(0 0.8 6u 0.8 6.02u 1.05 8u 1.05 8.02u 0.55)
vin3 in3_src 0 0.8
vin4 in4_src 0 0.8
vwp1 wp1_src 0 pwl(0 3.0 6u 3.0 6.02u 2.75)
vwn1 wn1_src 0 pwl(0 2.5 6u 2.5 6.02u 2.75)
vwp2 wp2_src 0 pwl(0 2.75 6u 2.75 6.02u 3.0)
vwn2 wn2_src 0 pwl(0 2.75 6u 2.75 6.02u 2.5)
vwp3 wp3_src 0 2.75
vwn3 wn3_src 0 2.75
vwp4 wp4_src 0 2.75
vwn4 wn4_src 0 2.75
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
rin4 in4_src in4 1k
rwp1 wp1_src wp1 1k
rwp2 wp2_src wp2 1k
rwp3 wp3_src wp3 1k
rwp4 wp4_src wp4 1k
rwn1 wn1_src wn1 1k
rwn2 wn2_src wn2 1k
rwn3 wn3_src wn3 1k
rwn4 wn4_src wn4 1k

* Transients start from a power-on with every node at 0 V: the operating point in power-down is
* ill-conditioned (high-impedance nodes held only by leakage) and failed for some mismatch samples.
.control
save v(out)
tran 5n 10u uic
meas tran up1 avg v(out) from=3.7u to=3.95u
meas tran down1 avg v(out) from=5.7u to=5.95u
meas tran up2 avg v(out) from=7.7u to=7.95u
meas tran down2 avg v(out) from=9.7u to=9.95u
let g1 = (up1 - down1) / 0.5
let g2 = (up2 - down2) / 0.5
let mm = 200 * (g1 - g2) / (g1 + g2)
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "gain_mm_pct = $&mm"
.endc
.end
