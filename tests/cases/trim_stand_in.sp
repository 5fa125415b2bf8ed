Trim search on a stand-in block whose output falls by 10 mV per code and is zero at code NULL

.param vdd=1
.csparam supply = {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
boutp outp 0 v = (NULL - (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0))) * 0.01
voutm outm 0 0
rp outp 0 1k
rm outm 0 1k

.control
set benches = BENCHES
source $benches/trim_search.ngspice
.endc
.end
