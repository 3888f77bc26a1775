bw: small-signal bandwidth from in1 to out at full weight, into 2 pF
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/on.inc
.param x1=0 x2=0 x3=0 x4=0 w1=1 w2=0 w3=0 w4=0 ac1=1 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

.control
save v(out) i(vdd) i(vvb_src)
op
let idd = -i(vdd)
wrdata bw_op.txt idd
let ivb = i(vvb_src)
wrdata bw_vb.txt ivb
ac dec 40 1k 1g
let gain = mag(v(out))
wrdata bw.txt gain
.endc
.end
