* run at ff_hot, 3.6 V, 100 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.option seed=1 method=gear reltol=1e-4
.temp 100
.param vdd=3.6
.param vddl=1.32
.include cells.spice
