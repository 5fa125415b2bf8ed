* clock inverter unit on vin

.subckt cocap_pump_inverter in out vin vss
xn out in vss vss sg13_hv_nmos w=5u l=0.45u ng=1
xp out in vin vin sg13_hv_pmos w=20u l=0.45u ng=2
.ends
