* MIM unit capacitor of the trim bank

.subckt cocap_cmim_unit top bot
xc1 top bot cap_cmim w=3.82u l=3.82u
.ends
