zleak: common X current reaching z, mdcc alone with its level shifts
.include $ROOT/build/cells/lshift.spice

* mdcc as in the xtrack bench: 10 uA reference, B through 1 kOhm, z held at mid-rail as the TIA holds it
xdut vdd 0 x1 x2 b z ib en_h 0 nbias drain1 drain2 sink1 sink2 mdcc
xls1 vdd 0 drain1 sink1 nbias 0 lshift
xls2 vdd 0 drain2 sink2 nbias 0 lshift
vdd vdd 0 {vdd}
ven en_h 0 {vdd}
iib ib 0 10u
vb_src b_src 0 0.8
rb b_src b 1k
vz z 0 {vdd/2}

* the array's load on each X, and a small-signal current into each
cx1 x1 0 2.7p
cx2 x2 0 2.7p
ix1 0 x1 dc 0 ac 1
ix2 0 x2 dc 0 ac 1

* Equal currents into both X give z the difference of the two sides' paths; x2 alone gives side 2's path.
* The leak is their ratio in %.
.control
set num_threads=1
save i(vz)
ac dec 20 10k 100meg
alter @ix1[acmag] = 0
ac dec 20 10k 100meg
let leak = 100 * mag(ac1.vz#branch) / mag(ac2.vz#branch)
meas ac leak200k_pct find leak at=200k
meas ac leak_pct find leak at=2meg
.endc
.end
