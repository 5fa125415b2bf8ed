Stand-in start-up deck: a divider whose middle at 2.2 V sets the target of 0.16 V

vsupply top 0 {vdd}
rtop top middle 1k
rbottom middle 0 2k

.control
op
let target = v(middle) / 13.75
echo "target $&target" > startup_reference.dat
echo "t90 1e-6" >> startup_reference.dat
echo "time vout" > startup_low.dat
echo "0 0.05" >> startup_low.dat
echo "2e-6 0.16" >> startup_low.dat
echo "4e-6 0.16" >> startup_low.dat
echo "time vout" > startup_high.dat
echo "0 0.05" >> startup_high.dat
echo "2e-6 0.05" >> startup_high.dat
echo "4e-6 0.16" >> startup_high.dat
echo "6e-6 0.16" >> startup_high.dat
.endc
.end
