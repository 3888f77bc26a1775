mac: DC weighted sum of camdcc over sixteen vectors after a wake-up by the sequencer
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/seq.inc

* vectors: weight w and input x of each channel, the first to 5 us (through the wake-up), then 1 us each;
* each is read 0.85 to 0.95 us after its edge, over ten time constants of a 2 MHz output pole
*  n     w1    w2    w3    w4     x1    x2    x3    x4   sum
*  1  0.00  0.00  0.00  0.00   0.00  0.00  0.00  0.00  0.000
*  2  1.00  1.00  1.00  1.00   0.50  0.50  0.50  0.50  2.000
*  3  1.00  1.00  1.00  1.00  -0.50 -0.50 -0.50 -0.50  -2.000
*  4 -1.00 -1.00 -1.00 -1.00   0.50  0.50  0.50  0.50  -2.000
*  5 -1.00 -1.00 -1.00 -1.00  -0.50 -0.50 -0.50 -0.50  2.000
*  6  1.00  0.00  0.00  0.00   0.50  0.00  0.00  0.00  0.500
*  7  0.00 -1.00  0.00  0.00   0.00  0.50  0.00  0.00  -0.500
*  8  0.00  0.00  1.00  0.00   0.00  0.00 -0.50  0.00  -0.500
*  9  0.00  0.00  0.00 -1.00   0.00  0.00  0.00 -0.50  0.500
* 10  1.00  1.00  0.00  0.00   0.50 -0.50  0.00  0.00  0.000
* 11  1.00 -1.00  1.00 -1.00   0.50  0.50  0.50  0.50  0.000
* 12  0.50  0.50  0.50  0.50   0.25  0.25  0.25  0.25  0.500
* 13  1.00  0.50 -0.50 -1.00   0.50  0.25 -0.25 -0.50  1.250
* 14 -0.50  1.00  0.50 -1.00   0.25 -0.50  0.50  0.25  -0.625
* 15  1.00  1.00  1.00  1.00   0.25  0.25  0.25  0.25  1.000
* 16 -1.00 -1.00 -1.00 -1.00  -0.25 -0.25 -0.25 -0.25  1.000

vin1 in1_src 0 pwl(
+ 0 0.8  4.98u 0.8  5u 1.3  5.98u 1.3  6u 0.3  6.98u 0.3
+ 7u 1.3  7.98u 1.3  8u 0.3  8.98u 0.3  9u 1.3  9.98u 1.3
+ 10u 0.8  10.98u 0.8  11u 0.8  11.98u 0.8  12u 0.8  12.98u 0.8
+ 13u 1.3  13.98u 1.3  14u 1.3  14.98u 1.3  15u 1.05  15.98u 1.05
+ 16u 1.3  16.98u 1.3  17u 1.05  17.98u 1.05  18u 1.05  18.98u 1.05
+ 19u 0.55
+ )
vin2 in2_src 0 pwl(
+ 0 0.8  4.98u 0.8  5u 1.3  5.98u 1.3  6u 0.3  6.98u 0.3
+ 7u 1.3  7.98u 1.3  8u 0.3  8.98u 0.3  9u 0.8  9.98u 0.8
+ 10u 1.3  10.98u 1.3  11u 0.8  11.98u 0.8  12u 0.8  12.98u 0.8
+ 13u 0.3  13.98u 0.3  14u 1.3  14.98u 1.3  15u 1.05  15.98u 1.05
+ 16u 1.05  16.98u 1.05  17u 0.3  17.98u 0.3  18u 1.05  18.98u 1.05
+ 19u 0.55
+ )
vin3 in3_src 0 pwl(
+ 0 0.8  4.98u 0.8  5u 1.3  5.98u 1.3  6u 0.3  6.98u 0.3
+ 7u 1.3  7.98u 1.3  8u 0.3  8.98u 0.3  9u 0.8  9.98u 0.8
+ 10u 0.8  10.98u 0.8  11u 0.3  11.98u 0.3  12u 0.8  12.98u 0.8
+ 13u 0.8  13.98u 0.8  14u 1.3  14.98u 1.3  15u 1.05  15.98u 1.05
+ 16u 0.55  16.98u 0.55  17u 1.3  17.98u 1.3  18u 1.05  18.98u 1.05
+ 19u 0.55
+ )
vin4 in4_src 0 pwl(
+ 0 0.8  4.98u 0.8  5u 1.3  5.98u 1.3  6u 0.3  6.98u 0.3
+ 7u 1.3  7.98u 1.3  8u 0.3  8.98u 0.3  9u 0.8  9.98u 0.8
+ 10u 0.8  10.98u 0.8  11u 0.8  11.98u 0.8  12u 0.3  12.98u 0.3
+ 13u 0.8  13.98u 0.8  14u 1.3  14.98u 1.3  15u 1.05  15.98u 1.05
+ 16u 0.3  16.98u 0.3  17u 1.05  17.98u 1.05  18u 1.05  18.98u 1.05
+ 19u 0.55
+ )
vwp1 wp1_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 3  5.98u 3  6u 3  6.98u 3
+ 7u 2.5  7.98u 2.5  8u 2.5  8.98u 2.5  9u 3  9.98u 3
+ 10u 2.75  10.98u 2.75  11u 2.75  11.98u 2.75  12u 2.75  12.98u 2.75
+ 13u 3  13.98u 3  14u 3  14.98u 3  15u 2.875  15.98u 2.875
+ 16u 3  16.98u 3  17u 2.625  17.98u 2.625  18u 3  18.98u 3
+ 19u 2.5
+ )
vwp2 wp2_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 3  5.98u 3  6u 3  6.98u 3
+ 7u 2.5  7.98u 2.5  8u 2.5  8.98u 2.5  9u 2.75  9.98u 2.75
+ 10u 2.5  10.98u 2.5  11u 2.75  11.98u 2.75  12u 2.75  12.98u 2.75
+ 13u 3  13.98u 3  14u 2.5  14.98u 2.5  15u 2.875  15.98u 2.875
+ 16u 2.875  16.98u 2.875  17u 3  17.98u 3  18u 3  18.98u 3
+ 19u 2.5
+ )
vwp3 wp3_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 3  5.98u 3  6u 3  6.98u 3
+ 7u 2.5  7.98u 2.5  8u 2.5  8.98u 2.5  9u 2.75  9.98u 2.75
+ 10u 2.75  10.98u 2.75  11u 3  11.98u 3  12u 2.75  12.98u 2.75
+ 13u 2.75  13.98u 2.75  14u 3  14.98u 3  15u 2.875  15.98u 2.875
+ 16u 2.625  16.98u 2.625  17u 2.875  17.98u 2.875  18u 3  18.98u 3
+ 19u 2.5
+ )
vwp4 wp4_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 3  5.98u 3  6u 3  6.98u 3
+ 7u 2.5  7.98u 2.5  8u 2.5  8.98u 2.5  9u 2.75  9.98u 2.75
+ 10u 2.75  10.98u 2.75  11u 2.75  11.98u 2.75  12u 2.5  12.98u 2.5
+ 13u 2.75  13.98u 2.75  14u 2.5  14.98u 2.5  15u 2.875  15.98u 2.875
+ 16u 2.5  16.98u 2.5  17u 2.5  17.98u 2.5  18u 3  18.98u 3
+ 19u 2.5
+ )
vwn1 wn1_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 2.5  5.98u 2.5  6u 2.5  6.98u 2.5
+ 7u 3  7.98u 3  8u 3  8.98u 3  9u 2.5  9.98u 2.5
+ 10u 2.75  10.98u 2.75  11u 2.75  11.98u 2.75  12u 2.75  12.98u 2.75
+ 13u 2.5  13.98u 2.5  14u 2.5  14.98u 2.5  15u 2.625  15.98u 2.625
+ 16u 2.5  16.98u 2.5  17u 2.875  17.98u 2.875  18u 2.5  18.98u 2.5
+ 19u 3
+ )
vwn2 wn2_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 2.5  5.98u 2.5  6u 2.5  6.98u 2.5
+ 7u 3  7.98u 3  8u 3  8.98u 3  9u 2.75  9.98u 2.75
+ 10u 3  10.98u 3  11u 2.75  11.98u 2.75  12u 2.75  12.98u 2.75
+ 13u 2.5  13.98u 2.5  14u 3  14.98u 3  15u 2.625  15.98u 2.625
+ 16u 2.625  16.98u 2.625  17u 2.5  17.98u 2.5  18u 2.5  18.98u 2.5
+ 19u 3
+ )
vwn3 wn3_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 2.5  5.98u 2.5  6u 2.5  6.98u 2.5
+ 7u 3  7.98u 3  8u 3  8.98u 3  9u 2.75  9.98u 2.75
+ 10u 2.75  10.98u 2.75  11u 2.5  11.98u 2.5  12u 2.75  12.98u 2.75
+ 13u 2.75  13.98u 2.75  14u 2.5  14.98u 2.5  15u 2.625  15.98u 2.625
+ 16u 2.875  16.98u 2.875  17u 2.625  17.98u 2.625  18u 2.5  18.98u 2.5
+ 19u 3
+ )
vwn4 wn4_src 0 pwl(
+ 0 2.75  4.98u 2.75  5u 2.5  5.98u 2.5  6u 2.5  6.98u 2.5
+ 7u 3  7.98u 3  8u 3  8.98u 3  9u 2.75  9.98u 2.75
+ 10u 2.75  10.98u 2.75  11u 2.75  11.98u 2.75  12u 3  12.98u 3
+ 13u 2.75  13.98u 2.75  14u 3  14.98u 3  15u 2.625  15.98u 2.625
+ 16u 3  16.98u 3  17u 3  17.98u 3  18u 2.5  18.98u 2.5
+ 19u 3
+ )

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
save v(out) v(xdut.x1) v(xdut.x2) v(in1_src) v(in2_src) v(in3_src) v(in4_src) v(wp1_src) v(wp2_src)
+ v(wp3_src) v(wp4_src) v(wn1_src) v(wn2_src) v(wn3_src) v(wn4_src) i(vvb_src)
tran 5n 20u 0 20n uic
wrdata mac.txt v(out) v(xdut.x1) v(xdut.x2) v(in1_src) v(in2_src) v(in3_src) v(in4_src) v(wp1_src) v(wp2_src)
+ v(wp3_src) v(wp4_src) v(wn1_src) v(wn2_src) v(wn3_src) v(wn4_src) i(vvb_src)
.endc
.end
