* Ideal-switch stand-in for cocap_pump, for the load bench's own tests

* The switches are behavioural current sources that conduct through
* their on-resistance when the control plate is high, with a 10 mV wide
* logistic edge that keeps the time step from collapsing. Their
* expressions are written without spaces, as the stress reader refuses a
* parameter with a space beside its =. The clamp diode from vin to vout
* is the one device whose stress the bench measures, and it stands
* vout - vin.
.subckt cocap_pump vin vout clock vss
ebottom_a bottom_a vss vin clock 1
ebottom_b bottom_b vss clock vss 1
cfly_a top_a bottom_a 50.13p
cfly_b top_b bottom_b 50.13p
brefresh_a vin top_a i=(v(vin)-v(top_a))/509/(1+exp((0.9-v(bottom_b))/0.01))
brefresh_b vin top_b i=(v(vin)-v(top_b))/509/(1+exp((0.9-v(bottom_a))/0.01))
btransfer_a top_a vout i=(v(top_a)-v(vout))/485/(1+exp((0.9-v(bottom_a))/0.01))
btransfer_b top_b vout i=(v(top_b)-v(vout))/485/(1+exp((0.9-v(bottom_b))/0.01))
cout vout vin 132.77p
dclamp vin vout stand_in_diode
.model stand_in_diode d(is=1e-18)
.ends
