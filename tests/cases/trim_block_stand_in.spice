* Stand-in front end for the trim bench. Its output falls by 5 mV per
* code and is zero at code (Cm + dC) / 25 fF - 27 + SHIFT, so the nulls
* of 0.8 to 1.2 pF lie at codes 5, 9, 13, 17 and 21 with SHIFT at 0.
* The bench sets the sensor by alter, so the stand-in reads Cm + dC from
* the sensor's current. drive ramps at 1 V/us and sense is held at vss,
* so 25 fF carry 25 nA. At the operating point no current flows and the
* output is that of a sensor of 0 F. The first stage's outputs stand
* 0.25 mV apart, the reset split that the bench reads.
.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
bcode code vss v = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)
rcode code vss 1k
vramp drive vss pwl(0 0 2u 2)
vsense sense vss 0
boutp outp vss v = 0.005 * (i(vsense) / 25n - 27 + SHIFT - v(code))
voutm outm vss 0
vfirst_p first_p vss 0.70025
vfirst_m first_m vss 0.7
.ends
