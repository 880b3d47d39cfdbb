.subckt ind_q10 p n l=9n fa=1.7e9
.param twopi = 6.283185307179586
.param rdc = 'twopi*0.4e9*l/10'
.param tau = 5n
.param fset = 'max(fa, 0.4e9)'
.param rextra = 'max(twopi*fset*l/10 - rdc, 1u)'
.param wtau = 'twopi*fset*tau'
.param rshunt = 'rextra*(1 + wtau*wtau)/(wtau*wtau)'
.param lseries = 'l - rextra/(twopi*fset*wtau)'
* Ladder ratios from sutarc/inductor_fit.py (python3 -m sutarc.inductor_fit)
.param ind_l1 = 0.062983
.param ind_r1 = 3.7363
.param ind_l2 = 0.95886
.param ind_r2 = 909.83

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
* FIXED LADDER FOR AC AND SP
* The loss must not depend on frequency through hertz, because ngspice then
* solves the operating point again at every AC point with the choke's DC
* resistance at that point's value. The ladder keeps rdc at DC and holds the
* reactance within 2 % and Q between 8.5 and 11.5 from 0.4 to 2.8 GHz.
R1 p a 'rdc'
L1 a b 'ind_l1*l'
R2 a b 'ind_r1*rdc'
L2 b n 'ind_l2*l'
R3 b n 'ind_r2*rdc'
.endif
.ends ind_q10
