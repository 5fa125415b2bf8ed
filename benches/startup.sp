Front-end start-up from a vdd ramp with rst held low and held high, at dC = 0.75 pF

* SUPPLY AND CONTROLS
* ramp is 0 for a steady supply, and 1 for a ramp of 1 us from 0 V with rst
* held at held times vdd until 2 us. The steady runs reset from 0 to 0.5 us
* and read at the end of the measurement phase at 2 us, as the sweep does.
* In every run the reset and measurement phases repeat from 2 us on.
.param ramp=0 held=0
.csparam supply = {vdd}
vsupply vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd} 40u {vdd})
* rst is one source whose pwl repeats from 2.5 us. The same waveform as the
* sum of a pulse and a pwl in series kept KLU from finishing one transient
* of the extracted block in 5 minutes, where this source takes 24 s.
vreset rst 0 pwl(0 {vdd * (1 - ramp)} 0.5u {vdd * (1 - ramp) + vdd * ramp * held * 0.5}
+ 0.501u {vdd * ramp * held * 0.501} 1u {vdd * ramp * held} 2u {vdd * ramp * held}
+ 2.001u {vdd} 2.499u {vdd} 2.5u 0 4u 0 4.001u {vdd} 4.499u {vdd} 4.5u 0) r=2.5u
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
save outp outm vdd

* TRIM SEARCH
set benches = $ROOT/benches
source $benches/trim_search.ngspice

* TARGET
* The sweep's last step: the same code, dC = 0.75 pF, one period from the
* reset state
alter csensor = 1.75p
tran 40n 2u
let vout = v(outp) - v(outm)
meas tran target find vout at=1.998u
echo "target $&target" > startup_reference.dat
destroy all

* RAMP RUNS
* The ramp's sources need a reset, which returns the trim sources and the
* sensor to the netlist's values and empties the save list, so all three
* are set again after it.
set trial = $final
alterparam ramp = 1
foreach level 0 1
  alterparam held = $level
  reset
  source $benches/trim_code.ngspice
  alter csensor = 1.75p
  save outp outm vdd
  tran 40n 40u uic
  let vout = v(outp) - v(outm)
  if $level = 0
    meas tran top find v(vdd) at=39u
    let edge = 0.9 * top
    meas tran t90 when v(vdd)=$&edge rise=1
    echo "t90 $&t90" >> startup_reference.dat
    set file = startup_low.dat
  else
    set file = startup_high.dat
  end
  echo "time vout" > $file
  foreach period 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let instant = 2e-6 * $period - 2e-9
    meas tran sample find vout at=$&instant
    echo "$&instant $&sample" >> $file
  end
  destroy all
end
.endc
.end
