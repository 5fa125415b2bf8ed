Trim search on a stand-in block that has no outm

.param code4=0 code3=0 code2=0 code1=0 code0=0
voutp outp 0 {(NULL - (16 * code4 + 8 * code3 + 4 * code2 + 2 * code1 + code0)) * 0.01}
rp outp 0 1k

.control
set benches = BENCHES
source $benches/trim_search.ngspice
.endc
.end
