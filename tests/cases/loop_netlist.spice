* two-stage loop for the loop-break tests
.subckt amp vdd vss inp out
XM1 n1 inp vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 out n1 vdd vdd sg13_hv_pmos
+ w=2u l=1u ng=1 m=1
XR1 out inp vss rppd w=1u l=10u m=1 b=0
.ends
.subckt other a b
XM2 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
