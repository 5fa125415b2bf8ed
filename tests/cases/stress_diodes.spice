* Diode stand-in of a pump stage for one real ngspice run
* The zero and 1.5 V sources fix every node, so that each diode's largest
* voltage is known from the bench's sources alone.

.subckt stress_diodes a b
vtie n1 a dc 0
d1 n1 b stress_diode
xleaf n1 b stress_diode_leaf
.ends

.subckt stress_diode_leaf p q
vlift n q dc 1.5
d2 p n stress_diode
d3 0 n stress_diode
.ends
