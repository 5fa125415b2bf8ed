* cross-coupled refresh nmos pair in an isolated p-well on vin

* The p-well is the isolbox's isosub and the ring's nwell is on vin as well,
* so that a top plate at 2 vin stands vin from every terminal.
.subckt cocap_pump_refresh a b vin vss
xa a b vin vin sg13_hv_nmos w=5u l=0.45u ng=1
xb b a vin vin sg13_hv_nmos w=5u l=0.45u ng=1
xisolation vin vin vss isolbox l=10u w=8u
.ends
