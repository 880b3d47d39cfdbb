* run at sf, 1.5 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.5
.param f0=1.7e9 pav_dbm=-15 r0=50 tend=40e-9
.param vemf={2*sqrt(2*r0*1e-3*10**(pav_dbm/10))}
.param vdd=1.5
