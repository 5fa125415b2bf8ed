* Two-level stand-in of a pump stage for the stress reader

.param length=0.45u
.include stress_none.lib

.subckt stress_block vin vout clk vss
xswitch vin clk mid vss stress_switch
xcap1 mid clk stress_cap w=10u
xcap2 vout gnd
+ stress_cap $ the output plate to ground
.ends stress_block

* Transfer switch, with its pmos in an isolated well
.subckt stress_switch d g s b
XN D G S B SG13_HV_NMOS W=2u L={length}
xp s g
* the well of the pmos
+ d well
+ sg13_hv_pmos w=4u l={length * 2} ng=2
xiso b well 0 isolbox a=100p p=40u
.ends

.subckt stress_cap top bot params: w=10u
xc top bot cap_cmim w={w} l=10u ; one MIM plate pair
.ends
