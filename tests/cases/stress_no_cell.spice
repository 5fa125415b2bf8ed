* An X line that names no cell

.subckt stress_no_cell a b
xc a b cap_cmim w=10u l=10u
xbroken w=10u l=10u
.ends
