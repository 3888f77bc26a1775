pair: one weight pair at full weight through 1 kOhm, and one balanced channel at half swing, drains held at B
* The direct pair of channel 1 sees the input through the bench's 1 kOhm, with the swapped pair idle at B. The
* balanced channel is driven as the half-gain buffers drive it: vb + x/2 on the direct pair, vb - x/2 on the
* swapped one.
vgp wp1 0 3.0
vgn wn1 0 2.5
vzero wz 0 2.75
vquiet quiet 0 0.8
vin in1_src 0 0.8
rin in1_src in1 1k

vx1 x1 0 0.8
vx2 x2 0 0.8
xsingle 0 in1 quiet quiet quiet quiet quiet quiet quiet wp1 wz wz wz wn1 wz wz wz x1 x2 array

bp inp1 0 v=0.8+0.5*(v(in1_src)-0.8)
bn inn1 0 v=0.8-0.5*(v(in1_src)-0.8)
vbx1 bx1 0 0.8
vbx2 bx2 0 0.8
xbalanced 0 inp1 quiet quiet quiet inn1 quiet quiet quiet wp1 wz wz wz wn1 wz wz wz bx1 bx2 array

.control
dc vin 0.3 1.3 0.005
let idiff = i(vx1) - i(vx2)
let ibal = i(vbx1) - i(vbx2)
wrdata pair.txt idiff
wrdata pair_bal.txt ibal
.endc
.end
