Front-end zero-signal output with one matched pair forced out of balance

* SUPPLY AND CONTROLS
* One reset phase of 0.5 us from the DC operating point, then one
* measurement phase that ends at 2 us, as in the trim bench.
.param code4=0 code3=0 code2=0 code1=0 code0=0 sensor=1p delta=0 force=0
vsupply vdd 0 {vdd}
vrst rst 0 pulse({vdd} 0 0.5u 1n 1n 1.498u 2u)
vtrim4 trim4 0 {vdd * code4}
vtrim3 trim3 0 {vdd * code3}
vtrim2 trim2 0 {vdd * code2}
vtrim1 trim1 0 {vdd * code1}
vtrim0 trim0 0 {vdd * code0}

* BLOCK AND LOADS
* The block's subcircuit may carry one forcing element whose value is the
* parameter force.
xdut vdd 0 drive sense outp outm rst trim4 trim3 trim2 trim1 trim0 cocap_frontend
csensor drive sense {sensor + delta}
cdrive drive 0 0.25p
coutp outp 0 1p
coutm outm 0 1p

.control
set num_threads=1

* The study writes the run's points into the run folder, each one reset
* and measurement period at a sensor, code and forcing, with the output
* and the operating-point currents at their instants.
source points.ngspice
.endc
.end
