Front-end supply current over one reset and measurement period

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vrst rst 0 pulse({vdd} 0 0.5u 1n 1n 1.498u 2u)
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

.control
set num_threads=1
* Only the vectors that the measures read
save vsupply#branch
tran 40n 2u
meas tran idd avg i(vsupply) from=0 to=2u
echo "idd $&idd" > supply.dat
.endc
.end
