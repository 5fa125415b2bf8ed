* transmission gate switch

.subckt cocap_switch a b en enb vdd vss
xn1 a en b vss sg13_hv_nmos w=2u l=0.45u ng=1
xp1 a enb b vdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends
