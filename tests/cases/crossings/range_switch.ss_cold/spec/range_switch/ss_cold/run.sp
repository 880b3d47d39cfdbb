* run at ss, 1.35 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.35
.param f0=1.7e9 pav_dbm=-10
.param vemf={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.param vdd=1.35
