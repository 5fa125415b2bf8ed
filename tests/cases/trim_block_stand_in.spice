* Stand-in front end for the trim bench. Its output falls by 5 mV per
* code and is zero at code (Cm + dC) / 25 fF - 27 + SHIFT, so the nulls
* of 0.8 to 1.2 pF lie at codes 5, 9, 13, 17 and 21 with SHIFT at 0.
.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
bcode code vss v = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)
rcode code vss 1k
boutp outp vss v = 0.005 * ((sensor + delta) / 25f - 27 + SHIFT - v(code))
voutm outm vss 0
rdrive drive vss 1k
rsense sense vss 1k
.ends
