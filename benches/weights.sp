Front-end trim bank bit weights, with Cm at the middle of the bank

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

* CENTRE
* Cm moves from 1 pF to where the null lies halfway from code 15 to 16, the
* middle of the bank, from codes 15 and 16 at 1 pF and code 15 at 10 fF
* more. Each bit set loads the drive node, so a step taken away from the
* null also carries the drive's change times Cm - Cr, and about the middle
* that part cancels between a step and its mirror.
set trial = 15
source $benches/trim_point.ngspice
set fifteen = $value
set trial = 16
source $benches/trim_point.ngspice
set sixteen = $value
alter csensor = 1.01p
set trial = 15
source $benches/trim_point.ngspice
let gain = ($value - $fifteen) / 10f
let centre = 1p - ($fifteen + $sixteen) / 2 / gain
alter csensor = $&centre
echo "sensor $&centre"

* CODES
* The two ends of the bank, and each kind of step twice: from 2^K - 1 to
* 2^K, and from its mirror 31 - 2^K to 32 - 2^K. Each code is its own
* transient from the operating point through the trim bench's point script.
foreach trial 0 1 2 3 4 7 8 15 16 23 24 27 28 29 30 31
  source $benches/trim_point.ngspice
end
.endc
.end
