xoff: X1-X2 offset with every input at B and every weight zero, after a power-on
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/run.inc
.param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

* A transient from a power-on with every node at 0 V, because the operating point failed for some
* mismatch samples.
.control
save v(xdut.x1) v(xdut.x2) i(vdd)
tran 5n 3u uic
meas tran idd avg i(vdd) from=2.8u to=3u
let xd = v(xdut.x1) - v(xdut.x2)
meas tran xdiff avg xd from=2.8u to=3u
if -idd < 300u
  echo "xoff: the macro is not biased"
  quit 1
end
let xoff = xdiff * 1000
echo "xoff_mv = $&xoff"
.endc
.end
