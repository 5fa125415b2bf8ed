Front-end trim walk for Cm from 0.8 to 1.2 pF, with the bank's carries

* SUPPLY AND CONTROLS
* One reset phase of 0.5 us from the DC operating point, then one
* measurement phase that ends at 2 us.
.csparam supply = {vdd}
vsupply vdd 0 {vdd}
vrst rst 0 pulse({vdd} 0 0.5u 1n 1n 1.498u 2u)
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdd 0 drive sense outp outm rst trim4 trim3 trim2 trim1 trim0 cocap_frontend
csensor drive sense 1p
cdrive drive 0 0.25p
coutp outp 0 1p
coutm outm 0 1p

.control
set num_threads=1
* Only the vectors that the measures read
save outp outm
set benches = $ROOT/benches

* PREDICTED CODES
* The bench command writes the sensor values, the tool's predicted code for
* each at this corner, the top code and the index of the nominal 1 pF into
* the run folder.
source trim_start.ngspice

* WALKS
* The first sensor's walk starts at its predicted code. Each later one
* starts at the code found there plus the tool's step from the first
* sensor to it, within the bank, so that a sample's offset is walked once.
* Sensor and code are set by alter, which needs no reset.
set codes = ( )
set index = 1
foreach sensor $sensors
  alter csensor = $sensor
  if $index = 1
    set first = $predicted[1]
  else
    let start = max(0, min($top, $codes[1] + $predicted[$index] - $predicted[1]))
    set first = "$&start"
  end
  source $benches/trim_walk.ngspice
  set codes = ( $codes $found )
  let next = $index + 1
  set index = "$&next"
end

* FULL SCALE
* At the nominal sensor and its own code, as in the sweep
set sensor = $sensors[$nominal]
let span = $sensor + 0.75p
alter csensor = $&span
set trial = $codes[$nominal]
source $benches/trim_point.ngspice
echo "full_scale $value"
alter csensor = $sensor

* CARRIES
* Each code of the three carries is its own transient from the operating
* point through the same point script as the walk, so the trim sources
* stay static.
foreach trial 7 8 15 16 23 24
  source $benches/trim_point.ngspice
  echo "carry $trial $value"
end
.endc
.end
