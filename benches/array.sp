array: every channel of the weight array balanced at half swing, drains held at B
* One copy of the array per channel, so that each channel's difference current is read alone. The drive is
* what the half-gain buffers give: vb + x/2 on the direct pair, vb - x/2 on the swapped one. The other
* channels sit at zero weight with their inputs at B.
vgp wp 0 3.0
vgn wn 0 2.5
vzero wz 0 2.75
vb b 0 0.8
vin src 0 0.8
ep inp b src b 0.5
en inn b src b -0.5

vx11 x11 0 0.8
vx12 x12 0 0.8
xch1 0 inp b b b inn b b b wp wz wz wz wn wz wz wz x11 x12 array

vx21 x21 0 0.8
vx22 x22 0 0.8
xch2 0 b inp b b b inn b b wz wp wz wz wz wn wz wz x21 x22 array

vx31 x31 0 0.8
vx32 x32 0 0.8
xch3 0 b b inp b b b inn b wz wz wp wz wz wz wn wz x31 x32 array

vx41 x41 0 0.8
vx42 x42 0 0.8
xch4 0 b b b inp b b b inn wz wz wz wp wz wz wz wn x41 x42 array

.control
dc vin 0.3 1.3 0.005
let i1 = i(vx11) - i(vx12)
let i2 = i(vx21) - i(vx22)
let i3 = i(vx31) - i(vx32)
let i4 = i(vx41) - i(vx42)
wrdata array.txt i1 i2 i3 i4
.endc
.end
