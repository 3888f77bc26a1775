wake: power-down released asynchronously to the clock, three channels at +0.5 V and full weight
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/seq.inc
.param x1=0.5 x2=0.5 x3=0.5 x4=0 w1=1 w2=1 w3=1 w4=1 ac1=0 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

* Transients start from a power-on with every node at 0 V: the operating point in power-down is
* ill-conditioned (high-impedance nodes held only by leakage) and failed for some mismatch samples.
.control
save v(out) v(xdut.vmid) v(pd) v(clamp) v(en) v(ready) v(xdut.x1) v(xdut.x2) v(vb)
tran 2n 6u 0 10n uic
wrdata wake.txt v(out) v(xdut.vmid) v(pd) v(clamp) v(en) v(ready) v(xdut.x1) v(xdut.x2) v(vb)
.endc
.end
