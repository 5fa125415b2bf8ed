* Flat stand-in of an extracted pump stage, with parasitics

.subckt stress_flat vin vout clk vss
M1 vout clk n1 vss sg13_hv_nmos w=2u l=0.45u
Xc1 n1 clk cap_cmim w=10u l=10u
R1 n1 n1_1 12.5
C1 n1_1 vss 1.2f
C2 vout vss 0.8f
D1 vss vout dantenna a=1p
Xr1 vin n1_1 vss rppd w=1u l=5u
.ends
