* The capacitor and the nmos of the worst pair, in the other order

.subckt stress_stage out clk
xc clk n2 cap_cmim w=10u l=10u
xn out clk n1 0 sg13_hv_nmos w=2u l=0.45u
.ends
