* run at ff, 1.65 V, -40 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.65
.param pav_dbm=0.57
.param f0=1.7e9 pav_dbm=8 range_n=0
.param vemf={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.param vdd=1.65
.param pav_dbm=0.57
