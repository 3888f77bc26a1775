supply: vdd current in power-down, active at rest, and after returning to power-down
.include $ROOT/spice/camdcc.spice
.include $ROOT/benches/lib/supplies.inc
.param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k
.include $ROOT/benches/lib/drive.inc

* power-down to 2 us, active (clamp for the first 0.8 us) to 10 us, power-down again after
ven en_src 0 pwl(0 0 2u 0 2.002u {vddl} 10u {vddl} 10.002u 0)
vclamp clamp_src 0 pwl(0 {vddl} 2.8u {vddl} 2.802u 0 10u 0 10.002u {vddl})
ren en_src en 2k
rclamp clamp_src clamp 2k

* Transients start from a power-on with every node at 0 V: the operating point in power-down is
* ill-conditioned (high-impedance nodes held only by leakage) and failed for some mismatch samples.
.control
save i(vdd)
tran 5n 16u 0 20n uic
let idd = -i(vdd)
wrdata supply.txt idd
.endc
.end
