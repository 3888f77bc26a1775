offset: output offset at zero sum and each channel's input-referred offset, after a power-on
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/run.inc

* steps of 1.5 us from 2 us: all weights zero, then for each channel in turn
* w = +1 at x = 0, w = +1 at x = +0.25 V, w = -1 at x = 0
vin1 in1_src 0 pwl(0 0.8 5u 0.8 5.02u 1.05 6.5u 1.05 6.52u 0.8)
vin2 in2_src 0 pwl(0 0.8 9.5u 0.8 9.52u 1.05 11u 1.05 11.02u 0.8)
vin3 in3_src 0 pwl(0 0.8 14u 0.8 14.02u 1.05 15.5u 1.05 15.52u 0.8)
vin4 in4_src 0 pwl(0 0.8 18.5u 0.8 18.52u 1.05 20u 1.05 20.02u 0.8)
vwp1 wp1_src 0 pwl(0 2.75 3.5u 2.75 3.52u 3.0 6.5u 3.0 6.52u 2.5 8u 2.5 8.02u 2.75)
vwn1 wn1_src 0 pwl(0 2.75 3.5u 2.75 3.52u 2.5 6.5u 2.5 6.52u 3.0 8u 3.0 8.02u 2.75)
vwp2 wp2_src 0 pwl(0 2.75 8u 2.75 8.02u 3.0 11u 3.0 11.02u 2.5 12.5u 2.5 12.52u 2.75)
vwn2 wn2_src 0 pwl(0 2.75 8u 2.75 8.02u 2.5 11u 2.5 11.02u 3.0 12.5u 3.0 12.52u 2.75)
vwp3 wp3_src 0 pwl(0 2.75 12.5u 2.75 12.52u 3.0 15.5u 3.0 15.52u 2.5 17u 2.5 17.02u 2.75)
vwn3 wn3_src 0 pwl(0 2.75 12.5u 2.75 12.52u 2.5 15.5u 2.5 15.52u 3.0 17u 3.0 17.02u 2.75)
vwp4 wp4_src 0 pwl(0 2.75 17u 2.75 17.02u 3.0 20u 3.0 20.02u 2.5)
vwn4 wn4_src 0 pwl(0 2.75 17u 2.75 17.02u 2.5 20u 2.5 20.02u 3.0)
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

* Transients start from a power-on with every node at 0 V, as in the other mismatch benches.
* In power-down the array floats between the buffers' outputs and X, and its inner nodes have only gmin to
* ground: one tt sample stopped at 51 ns with "timestep too small". 1 TOhm on every node holds them.
.option rshunt=1e12
* The level shifters start latched in power-down (en low, clamp high), as they would sit before the
* enable: from 0 V, the en latch of one tt sample stopped at 51 ns with "timestep too small".
.ic v(xdut.xls_en.x)={vdd} v(xdut.xls_en.y)=0 v(xdut.en_h)=0 v(xdut.en_hb)={vdd} v(xdut.xls_en.inb)={vddl}
.ic v(xdut.xls_clamp.x)=0 v(xdut.xls_clamp.y)={vdd} v(xdut.clamp_h)={vdd} v(xdut.clamp_hb)=0
.control
save v(out) v(vdd)
tran 5n 21.5u uic
wrdata offset.txt v(out) v(vdd)
.endc
.end
