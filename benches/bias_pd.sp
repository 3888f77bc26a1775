bias_pd: the bias block alone in power-down, with its level shifters, loads and a mirrored reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* power-down: en low, clamp high, from 1.2 V cells
ven en_src 0 0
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

* reference: a PMOS mirror output from the bench's own rail, sensed into the pin
vrefsup refsup 0 {vdd}
iset refgate 0 10u
xrefdiode refgate refgate refsup refsup sg13_hv_pmos w=10u l=4u ng=1 m=1
xrefout refout refgate refsup refsup sg13_hv_pmos w=10u l=4u ng=1 m=1
vsense_iref refout iref 0

xbias vdd 0 iref en_h en_hb ib_mdcc ib_tia ib_inv1 ib_inv2 ib_inv3 ib_inv4 ib_half1 ib_half2 ib_half3 ib_half4 bias

* consumers' PMOS diodes, on vdd as in the macro
xload_tia ib_tia ib_tia vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_mdcc ib_mdcc ib_mdcc vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv1 ib_inv1 ib_inv1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv2 ib_inv2 ib_inv2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv3 ib_inv3 ib_inv3 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_inv4 ib_inv4 ib_inv4 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half1 ib_half1 ib_half1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half2 ib_half2 ib_half2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half3 ib_half3 ib_half3 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_half4 ib_half4 ib_half4 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1

.control
save i(vdd) i(vsense_iref)
tran 5n 5u uic
meas tran ivdd avg i(vdd) from=4u to=5u
meas tran ipin avg i(vsense_iref) from=4u to=5u
let total = (ipin - ivdd) * 1e6
let pin = ipin * 1e6
echo "ipd_ua = $&total"
echo "iref_pin_ua = $&pin"
.endc
.end
