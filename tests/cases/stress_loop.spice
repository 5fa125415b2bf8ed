* Two subckts that instantiate each other

.subckt stress_loop a b
xinner a b stress_inner
.ends

.subckt stress_inner p q
xc p q cap_cmim w=10u l=10u
xback p q stress_loop
.ends
