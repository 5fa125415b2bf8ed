* cross-coupled transfer pmos pair, nwell on vout

.subckt cocap_pump_transfer a b vout
xa vout b a vout sg13_hv_pmos w=20u l=0.45u ng=2
xb vout a b vout sg13_hv_pmos w=20u l=0.45u ng=2
.ends
