* large MIM unit of Cl

.subckt cocap_cmim_large top bot
xc1 top bot cap_cmim w=30u l=30u
.ends
