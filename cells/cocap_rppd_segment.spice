* rppd segment of Rf and Rb

.subckt cocap_rppd_segment a b vss
xr1 a b vss rppd w=1u l=20u b=0
.ends
