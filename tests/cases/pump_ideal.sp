Ideal-switch doubler for the pump model

* The values come from values.spice, which the test writes beside this
* deck: vin, fclk, cfly, cout, refresh, transfer and load.
.include values.spice

* CLOCK
* The bottom plates step in antiphase with edges of a hundred-thousandth
* of the period. Slower edges add the edge time to the droop, which the
* closed form leaves out.
.param period={1 / fclk} edge={1e-5 / fclk}
vsupply vin 0 {vin}
vbottom_a bottom_a 0 pulse(0 {vin} 0 {edge} {edge} {period / 2 - edge} {period})
vbottom_b bottom_b 0 pulse({vin} 0 0 {edge} {edge} {period / 2 - edge} {period})

* FLYING CAPACITORS AND SWITCHES
* A side refreshes while its bottom plate is low, so its refresh switch
* takes the other side's bottom plate as control.
cfly_a top_a bottom_a {cfly}
cfly_b top_b bottom_b {cfly}
srefresh_a vin top_a bottom_b 0 refresh_switch
srefresh_b vin top_b bottom_a 0 refresh_switch
stransfer_a top_a vout bottom_a 0 transfer_switch
stransfer_b top_b vout bottom_b 0 transfer_switch
.model refresh_switch sw(vt={vin / 2} vh=0 ron={refresh} roff=1e12)
.model transfer_switch sw(vt={vin / 2} vh=0 ron={transfer} roff=1e12)

* OUTPUT
cout vout vin {cout}
iload vout 0 {load}

.ic v(top_a)={vin} v(top_b)={vin} v(vout)={2 * vin}

.control
set num_threads=1
tran 0.05n 4u 0 0.05n uic
let first = 3u
meas tran before avg v(vout) from=2u to=3u
meas tran mean avg v(vout) from=$&first to=4u
meas tran high max v(vout) from=$&first to=4u
meas tran low min v(vout) from=$&first to=4u
echo "ideal $&before $&mean $&high $&low" > ideal.txt
.endc

.end
