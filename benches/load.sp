Pump load bench, vin ramp with the testbench clock running, then the load

* SUPPLY, CLOCK AND LOAD
* The clock is an ideal testbench source at vin's final level, as the
* pump has no oscillator of its own. The bench command gives fclk and load
* from the sizing run. vin ramps from 0 over 1 us, the load steps on at
* 4 us and the last ten periods before 8 us are the settled cycles.
.param period={1 / fclk} edge={0.002 / fclk} start=4u
vsupply vin 0 pwl(0 0 1u {vdd})
vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
iload vout 0 pwl(0 0 {start} 0 {start + 0.1u} {load})

* PUMP
xdut vin vout clock 0 cocap_pump

.control
set num_threads=1
set benches = $ROOT/benches

* FROM THE SIZING RUN
* The bench command writes the clock's frequency and the stress lines of
* each run into the run folder.
source load_start.ngspice

* LOADED
tran 0.2n 8u 0 0.5n
set run = load
source $benches/load_cycles.ngspice
source stress_load.ngspice
destroy all

* UNLOADED
alterparam load=0
reset
tran 0.2n 8u 0 0.5n
set run = idle
source $benches/load_cycles.ngspice
source stress_idle.ngspice
.endc

.end
