* run at ff, 1.65 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.65
.param f0=1.7e9 pav_dbm=-15 r0=50 tend=40e-9
.param vemf={2*sqrt(2*r0*1e-3*10**(pav_dbm/10))}
.param vdd=1.65
