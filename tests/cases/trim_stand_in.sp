Trim search on a stand-in block whose output falls by 10 mV per code and is zero at code NULL

.param code4=0 code3=0 code2=0 code1=0 code0=0
voutp outp 0 {(NULL - (16 * code4 + 8 * code3 + 4 * code2 + 2 * code1 + code0)) * 0.01}
voutm outm 0 0
rp outp 0 1k
rm outm 0 1k

.control
set benches = BENCHES
source $benches/trim_search.ngspice
.endc
.end
