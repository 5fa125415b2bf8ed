Walk on a stand-in block whose output is OUTPUT at each code

.param code4=0 code3=0 code2=0 code1=0 code0=0
.param code = {16 * code4 + 8 * code3 + 4 * code2 + 2 * code1 + code0}
voutp outp 0 {OUTPUT}
voutm outm 0 0
rp outp 0 1k
rm outm 0 1k

.control
set top = 31
set benches = BENCHES
set sensor = 1p
set first = FIRST
source $benches/trim_walk.ngspice
.endc
.end
