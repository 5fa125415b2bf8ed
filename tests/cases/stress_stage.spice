* An nmos and a capacitor for the worst pair

.subckt stress_stage out clk
xn out clk n1 0 sg13_hv_nmos w=2u l=0.45u
xc clk n2 cap_cmim w=10u l=10u
.ends
