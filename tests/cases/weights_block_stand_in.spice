* Stand-in front end for the bit-weight bench. Its output falls by 5 mV
* per unit of the bank and is zero at (Cm + dC) / 25 fF - 27 units, so at
* 1 pF it is 65 mV at code 0. Bits 1 to 4 hold 2, 4, 8 and 16 units and
* bit 0 holds WEIGHT units. drive ramps at 1 V/us and sense is held at
* vss, so 25 fF carry 25 nA.
.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
bunits units vss v = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + WEIGHT * v(trim0)) / v(vdd)
runits units vss 1k
vramp drive vss pwl(0 0 2u 2)
vsense sense vss 0
boutp outp vss v = 0.005 * (i(vsense) / 25n - 27 - v(units))
voutm outm vss 0
.ends
