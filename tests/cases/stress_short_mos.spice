* An M line with three nodes

.subckt stress_short_mos d g s
m1 d g s sg13_hv_nmos w=2u l=0.45u
.ends
