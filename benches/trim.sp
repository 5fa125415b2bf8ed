Front-end trim walk for Cm from 0.8 to 1.2 pF, with the bank's carries

* SUPPLY AND CONTROLS
* One reset phase of 0.5 us from the DC operating point, then one
* measurement phase that ends at 2 us.
.param code4=0 code3=0 code2=0 code1=0 code0=0 sensor=1p delta=0
vsupply vdd 0 {vdd}
vrst rst 0 pulse({vdd} 0 0.5u 1n 1n 1.498u 2u)
vtrim4 trim4 0 {vdd * code4}
vtrim3 trim3 0 {vdd * code3}
vtrim2 trim2 0 {vdd * code2}
vtrim1 trim1 0 {vdd * code1}
vtrim0 trim0 0 {vdd * code0}

* BLOCK AND LOADS
xdut vdd 0 drive sense outp outm rst trim4 trim3 trim2 trim1 trim0 cocap_frontend
csensor drive sense {sensor + delta}
cdrive drive 0 0.25p
coutp outp 0 1p
coutm outm 0 1p

.control
set num_threads=1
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
set codes = ( )
set index = 1
foreach sensor $sensors
  alterparam sensor = $sensor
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
alterparam sensor = $sensor
alterparam delta = 0.75p
set trial = $codes[$nominal]
source $benches/trim_point.ngspice
echo "full_scale $value"
alterparam delta = 0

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
