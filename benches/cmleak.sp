cmleak: common-mode leak into the weighted sum, zero sum with the inputs' sum at +2 V and -2 V
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/run.inc

* steps of 2 us from 2 us: w = (1, -1, 1, -1) with every input at B, at +0.5 V and at -0.5 V,
* then w = (1, 1, 1, 1) with every input at +0.5 V for full scale
vin1 in1_src 0 pwl(0 0.8 4u 0.8 4.02u 1.3 6u 1.3 6.02u 0.3 8u 0.3 8.02u 1.3)
vin2 in2_src 0 pwl(0 0.8 4u 0.8 4.02u 1.3 6u 1.3 6.02u 0.3 8u 0.3 8.02u 1.3)
vin3 in3_src 0 pwl(0 0.8 4u 0.8 4.02u 1.3 6u 1.3 6.02u 0.3 8u 0.3 8.02u 1.3)
vin4 in4_src 0 pwl(0 0.8 4u 0.8 4.02u 1.3 6u 1.3 6.02u 0.3 8u 0.3 8.02u 1.3)
vwp1 wp1_src 0 3.0
vwn1 wn1_src 0 2.5
vwp2 wp2_src 0 pwl(0 2.5 8u 2.5 8.02u 3.0)
vwn2 wn2_src 0 pwl(0 3.0 8u 3.0 8.02u 2.5)
vwp3 wp3_src 0 3.0
vwn3 wn3_src 0 2.5
vwp4 wp4_src 0 pwl(0 2.5 8u 2.5 8.02u 3.0)
vwn4 wn4_src 0 pwl(0 3.0 8u 3.0 8.02u 2.5)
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

.control
save v(out)
tran 5n 10u uic
wrdata cmleak.txt v(out)
.endc
.end
