* A stand-in of an extracted netlist, whose nodes are NET or NET__PIECE
.subckt block sense outp vss
X1 sense outp cap_cmim w=1u l=1u
Cw0 sense__a outp__b 1e-15
Cw1 outp sense__c 2f
Cw2 sense vss 5e-15
Cw3 sense__a sense__c 9e-15
Cw4 reference_input outp 0.5e-15
Cw5 cr_half vss 1e-15
Cw6 reference_input__t0 sense 0.25f
Rw0 sense__a sense 10
.ends
