* An instance with one node fewer than its subckt's ports

.subckt stress_ports a b c
xcap a b stress_plate
.ends

.subckt stress_plate top bot sub
xc top bot cap_cmim w=10u l=10u
.ends
