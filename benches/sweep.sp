Front-end deltaC sweep from 0 to 0.75 pF after a trim search at dC = 0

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
save outp outm sense xdut.reference_input

* TRIM SEARCH
* The search leaves the code in final and the trim sources at it.
set benches = $ROOT/benches
source $benches/trim_search.ngspice

* SWEEP
echo "dc vout vcm" > sweep.dat
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let capacitance = $step * 50e-15
  let sensor = 1p + capacitance
  alter csensor = $&sensor
  tran 40n 2u
  let vout = v(outp) - v(outm)
  meas tran out find vout at=1.998u
  meas tran sense find v(sense) at=1.998u
  meas tran balance find v(xdut.reference_input) at=1.998u
  let common = (sense + balance) / 2
  echo "$&capacitance $&out $&common" >> sweep.dat
  destroy all
end
.endc
.end
