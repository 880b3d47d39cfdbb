* run at ff, 1.35 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.35
.param f0=1.7e9 pav_dbm=-15 r0=50 tend=40e-9
.param vemf={2*sqrt(2*r0*1e-3*10**(pav_dbm/10))}
.param vdd=1.35
