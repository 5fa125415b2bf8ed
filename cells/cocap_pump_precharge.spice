* pre-charge nmos from vin to vout in an isolated p-well on vin

* It conducts while vout is below vin less one threshold, as at power-up,
* and is off once the pump lifts vout above vin.
.subckt cocap_pump_precharge vin vout vss
xn vin vin vout vin sg13_hv_nmos w=5u l=0.45u ng=1
xisolation vin vin vss isolbox l=6u w=8u
.ends
