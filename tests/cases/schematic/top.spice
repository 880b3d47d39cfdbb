.subckt top D G VSS
XL D G VSS leaf
XP D G VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
.ends top

* outside the drawn cells, never read
.subckt model p n
.param tau = 5n
L1 p n 'tau'
.ends model
