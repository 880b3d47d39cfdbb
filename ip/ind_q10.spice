.subckt ind_q10 p n l=9n fa=1.7e9
.param twopi = 6.283185307179586
.param rdc = 'twopi*0.4e9*l/10'
.param tau = 5n
.param fset = 'max(fa, 0.4e9)'
.param rextra = 'max(twopi*fset*l/10 - rdc, 1u)'
.param wtau = 'twopi*fset*tau'
.param rshunt = 'rextra*(1 + wtau*wtau)/(wtau*wtau)'
.param lseries = 'l - rextra/(twopi*fset*wtau)'

* The series loss never falls below its 0.4 GHz value, which is also the DC
* resistance. Nothing here is a kit device.

.if (fa > 0)
* LOSS SET AT FA FOR TRANSIENT BENCHES
* The R2 and L2 pair adds loss only above a few tens of MHz, so DC steps
* settle in about 25 ns. L1 is trimmed so the reactance at fa stays wL.
L1 p a 'lseries'
R1 a b 'rdc'
R2 b n 'rshunt'
L2 b n 'rshunt*tau'
.else
* LOSS FOLLOWS FREQUENCY FOR AC AND SP
L1 p a 'l'
R1 a n r='max(twopi*hertz*l/10, rdc)'
.endif
.ends ind_q10
