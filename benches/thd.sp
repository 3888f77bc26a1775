thd: one channel at full weight, 1 Vpp at 100 kHz through 1 kOhm, the others at zero weight
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/run.inc
.param x1=0 x2=0 x3=0 x4=0 w1=1 w2=0 w3=0 w4=0 ac1=0 amp1=0.5 f1=100k
.include $ROOT/benches/lib/drive.inc

* The record ends two periods after 5 us of wake-up and settling, 25 us at the default 100 kHz
.csparam tstop = {5u + 2/f1}

* Transients start from a power-on with every node at 0 V: the operating point in power-down is
* ill-conditioned (high-impedance nodes held only by leakage) and failed for some mismatch samples.
.control
save v(out)
tran 10n $&tstop 0 10n uic
wrdata thd.txt v(out)
.endc
.end
