xtrack: X1 - B of mdcc alone over the X current range
.include $ROOT/build/cells/lshift.spice

* mdcc with its two level shifts, 10 uA reference, B through 1 kOhm, z held at mid-rail as the TIA holds it
xdut vdd 0 x1 x2 b z ib en_h 0 nbias drain1 drain2 sink1 sink2 mdcc
xls1 vdd 0 drain1 sink1 nbias 0 lshift
xls2 vdd 0 drain2 sink2 nbias 0 lshift
vdd vdd 0 {vdd}
ven en_h 0 {vdd}
iib ib 0 10u
vb_src b_src 0 0.8
rb b_src b 1k
vz z 0 {vdd/2}

* the array's load on each X: 2.7 pF, and the X currents as sources; into x1 from -5 to +1 uA,
* x2 the mirror image, the range of the four full-scale sums with margin
cx1 x1 0 2.7p
cx2 x2 0 2.7p
ix1 0 x1 0
ix2 0 x2 0

.control
set num_threads=1
let worst = 0
foreach current -5u -4u -3u -2u -1u 0 1u
  alter ix1 dc = $current
  alter ix2 dc = $current
  op
  let track = abs(v(x1) - v(b)) * 1000
  if track > worst
    let worst = track
  end
end
echo "track_mv = $&worst"
.endc
.end
