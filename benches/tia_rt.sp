tia_rt: DC transresistance of the TIA alone against the R_F it is drawn to be

* TIA in its loop (fb on out), vmid at mid-rail, powered up
xdut vdd 0 sum vmid out out ib en_h 0 tia
vdd vdd 0 {vdd}
ven en_h 0 {vdd}
vmid vmid 0 {vdd/2}

* bias line: the bias block's 10 uA cascoded sink, its output resistance and the line's wire
iib ib 0 10u
rib ib 0 20meg
cib ib 0 40f

* sum driven as the conveyor's Z output drives it: a current with the cascoded mirror's output
* resistance to vdd, stepped over the full-scale range of +-4 uA (0.8 V over 200 kOhm)
isum 0 zin 0
vsense zin sum 0
rz sum vdd 10meg
csum sum 0 20f

* the output pin's load
cload out 0 2p
cwire out 0 40f

* R_F as drawn: sixteen kit segments in series from a copy of sum's voltage, carrying sum's current,
* so that its ends sit at the TIA's levels
eref rs 0 sum 0 1
xr15 rs r1 0 rppd w=2u l=96u m=1 b=0
xr14 r1 r2 0 rppd w=2u l=96u m=1 b=0
xr13 r2 r3 0 rppd w=2u l=96u m=1 b=0
xr12 r3 r4 0 rppd w=2u l=96u m=1 b=0
xr11 r4 r5 0 rppd w=2u l=96u m=1 b=0
xr10 r5 r6 0 rppd w=2u l=96u m=1 b=0
xr9 r6 r7 0 rppd w=2u l=96u m=1 b=0
xr8 r7 r8 0 rppd w=2u l=96u m=1 b=0
xr7 r8 r9 0 rppd w=2u l=96u m=1 b=0
xr6 r9 r10 0 rppd w=2u l=96u m=1 b=0
xr5 r10 r11 0 rppd w=2u l=96u m=1 b=0
xr4 r11 r12 0 rppd w=2u l=96u m=1 b=0
xr3 r12 r13 0 rppd w=2u l=96u m=1 b=0
xr2 r13 r14 0 rppd w=2u l=96u m=1 b=0
xr1 r14 r15 0 rppd w=2u l=96u m=1 b=0
xr0 r15 ro 0 rppd w=2u l=96u m=1 b=0
fref ro 0 vsense 1

.control
save v(out) v(sum) v(vmid) v(rs) v(ro) i(vdd) i(vsense)
dc isum -4u 4u 1u
if length(v(out)) <> 9
  echo "tia_rt: the sweep stopped early"
  quit 1
end
let idd = -i(vdd)
let least = vecmin(idd)
if least < 100u
  echo "tia_rt: the TIA is not biased (vdd current $&least A)"
  quit 1
end
let ground = vecmax(abs(v(sum) - v(vmid)))
if ground > 5m
  echo "tia_rt: sum leaves vmid by $&ground V, the loop is not closed"
  quit 1
end
let di = i(vsense)[8] - i(vsense)[0]
if di < 7.9u
  echo "tia_rt: the current into sum did not step"
  quit 1
end
let rt = -(v(out)[8] - v(out)[0]) / di
let rf = -((v(ro)[8] - v(rs)[8]) - (v(ro)[0] - v(rs)[0])) / di
let err = 100 * (rt - rf) / rf
let rt_k = rt / 1000
let rf_k = rf / 1000
let ground_mv = ground * 1000
echo "rt_kohm = $&rt_k"
echo "rf_kohm = $&rf_k"
echo "sum_mv = $&ground_mv"
echo "rt_err_pct = $&err"
.endc
.end
