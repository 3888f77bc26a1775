camdcc bias start-up: en rises with vdd up, ib_tia settling to 2 %

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* logic edges at 1.2 V
ven en_src 0 pwl(0 0 1u 0 1.0015u {vddl})
ren en_src en 200
vclamp clamp_src 0 {vddl}
rclamp clamp_src clamp 200

xls_en vdd 0 vddl en en_h en_hb ls
xls_clamp vdd 0 vddl clamp clamp_h clamp_hb ls

* switch gates of the other blocks on the enable and clamp lines
xcen en_h 0 cap_cmim w=26u l=26u m=1
xcenb en_hb 0 cap_cmim w=26u l=26u m=1
xccl clamp_h 0 cap_cmim w=26u l=26u m=1
xcclb clamp_hb 0 cap_cmim w=26u l=26u m=1

* reference current from its own supply
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 10u

xbias vdd 0 iref en_h en_hb ib_mdcc ib_tia ib_inv1 ib_inv2 ib_inv3 ib_inv4 ib_half1 ib_half2 ib_half3 ib_half4 bias

* consumers' PMOS diodes, ib_tia through a 0 V sense source
vload vload 0 {vdd}
vsense tia_load ib_tia 0
xload_tia tia_load tia_load vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_mdcc ib_mdcc ib_mdcc vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv1 ib_inv1 ib_inv1 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv2 ib_inv2 ib_inv2 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv3 ib_inv3 ib_inv3 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv4 ib_inv4 ib_inv4 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half1 ib_half1 ib_half1 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half2 ib_half2 ib_half2 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half3 ib_half3 ib_half3 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half4 ib_half4 ib_half4 vload vload sg13_hv_pmos w=4u l=2u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vddl) i(vsense) i(vdd)
tran 1n 5u 0 2n

let itia = i(vsense)
meas tran vlogic find v(vddl) at=0.5u
let half = vlogic / 2
meas tran ten when v(en)=$&half rise=1
meas tran ifinal avg itia from=4.5u to=5u
let band = abs(itia - ifinal) - 0.02 * abs(ifinal)
let tlast = -1
meas tran tlast when band=0 cross=last
if (tlast > ten) and (ifinal > 5e-6) and (ifinal < 20e-6)
  let t_us = (tlast - ten) * 1e6
  let itia_ua = ifinal * 1e6
  echo "t_us = $&t_us"
  echo "itia_ua = $&itia_ua"
else
  echo "startup: measure failed (no enable edge, no settled current, or no crossing)"
end
.endc
.end
