xoff: X1-X2 offset with every input at B and every weight zero, from the operating point
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

.control
save v(xdut.x1) v(xdut.x2) i(vdd)
op
let idd = -i(vdd)
if idd < 300u
  echo "xoff: the macro is not biased"
  quit 1
end
let xoff = (v(xdut.x1) - v(xdut.x2)) * 1000
echo "xoff_mv = $&xoff"
.endc
.end
