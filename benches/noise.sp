Front-end capacitance noise, V1 held at mid-ramp by an ideal testbench source, slope from a short transient

* SUPPLY AND CONTROLS
* hold is 0 for the transients and 1 for the noise analysis, where rst stays
* low and an ideal switch ties the drive node to v1mid, as .noise needs a
* DC operating point. The trim code is 16.
.param hold=0 v1mid=0.6
vsupply vdd 0 dc {vdd} ac 1
vrst rst 0 pulse({vdd * (1 - hold)} 0 0.5u 1n 1n 1.498u 2u)
vtrim4 trim4 0 {vdd}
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

* V1 HOLD
vmiddle middle 0 {v1mid}
vcontrol control 0 {hold}
shold drive middle control 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
* Only the vectors that the measures read
save outp outm drive

* SLOPE
* The same period as in the sweep, at dC = 0 and at the span. V1 at the
* middle of the ramp at dC = 0 is the level that the noise analysis holds.
tran 40n 2u
let vout = v(outp) - v(outm)
meas tran zero find vout at=1.998u
meas tran middle find v(drive) at=1.25u
set level = "$&middle"
echo "vout_zero $&zero" > noise.dat
destroy all
alter csensor = 1.75p
tran 40n 2u
let vout = v(outp) - v(outm)
meas tran span find vout at=1.998u
echo "vout_span $&span" >> noise.dat
echo "span 0.75e-12" >> noise.dat
destroy all

* NOISE
* The reset returns the sensor to 1 pF.
alterparam hold = 1
alterparam v1mid = $level
reset
* ngspice has no noise analysis with KLU, which the sign-off options
* choose, so the sparse solver takes over after the reset.
option sparse
noise v(outp,outm) vsupply dec 20 1k 1meg
setplot noise2
let onoise = onoise_total
echo "onoise $&onoise" >> noise.dat
.endc
.end
