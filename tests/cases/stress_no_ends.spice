* A subckt without its end

.subckt stress_open a b
xc a b cap_cmim w=10u l=10u
