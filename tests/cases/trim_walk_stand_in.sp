Walk on a stand-in block whose output is OUTPUT at each code

.param vdd=1
.csparam supply = {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bcode code 0 v = 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)
rcode code 0 1k
boutp outp 0 v = OUTPUT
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
