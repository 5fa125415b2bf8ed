# ESCAPES
# Where a pin is not brought out straight from its centre. The pair's
# rings are reached on their plain Metal1 corners, away from the diffusion
# contacts, and its source on the Metal3 bar that the leaf already draws.
escape cocap_hv_pair vdd at {2.12 9.37}
escape cocap_hv_pair vss at {0.25 11.15}
escape cocap_hv_pair s at {23.45 5.72} metal metal3

# The switch's rails leave from opposite ends, clear of its gate pins
escape cocap_switch en side left
escape cocap_switch enb side right
escape cocap_switch vdd at {0.3 10.6} side left
escape cocap_switch vss at {3.0 0.35} side right

# BANDS
# From the bottom up. Each band is a row below its channel and a row above
# it, and four bands carry capacitor islands laid over the row above. Every
# island stands over transistor and resistor rows, none beside them.
#
# The rppd chains face each other and the switches, and the mirror stacks
# face mirror rows. With the chains facing the mirror stacks the extracted
# vss network held 13,676 resistors in place of 9,834, and a transient of
# the extracted block took 1.8 times as long (tiled front-end note, Area).

# Rf, Rb and the reference chain
# Cl, whose bottom plate is vss, lies over the Rf ends, the input switches
# and the pairs, where a plate on another net would couple into the
# inputs. Its 13 units stand as columns, as a block of large units would
# join their top plates into one TopMetal1 plate wider than 30 um, which
# needs slits.
band below {chain xrf_p} above {chain xrf_m} \
    over {caps {{xcl[123]} 3} {{xcl[456]} 3} {{xcl[789]} 3} {{xcl1[01]} 2} {{xcl1[23]} 2}}
# The first stage's reset switch stands at the right end of its row. Next
# to the output's switch the block extracted with 10,710 vss resistors
# against 9,590 here, and its extracted benches ran 15 % longer.
band below {chain xrb xrref} \
    above {leaves xcr_half_reset xreset_drive xreset_output xpreset_* xfollower xfollower_diode xfollower_bias* xreference1 xreference2 xreset_first}

# OTA and bias
band below {leaves xpair* xcmfb_p xcmfb_m xloop_sense xloop_reference} \
    above {leaves xcore_* xnbias* xloop_bleed} over {caps {xcc_p* 4} {xcc_m* 4}}
band below {leaves {xsource[1-8]}} above {leaves xsource9 xcascode* xload* xcmfb_diode* xreference3}
band below {leaves xdriver*} above {leaves xloop_diode_*} over {caps {xcd_p* 2} {xcd_m* 2}}

# Input sinks
band below {leaves xsink_sense_*} above {leaves xsink_reference_*}

# Trim bank
# The bank's switches and the inverters that drive them share a band with
# the bank, Cr and the half unit, so that the bank's bottom plates and the
# inverted trim bits stay inside it. Each bit is an island of its own.
band below {leaves xinvert_*_n xbank0_set xbank0_clear xbank1_set xbank1_clear xbank2_set} \
    above {leaves xinvert_*_p xbank2_clear xbank3_set xbank3_clear xbank4_set xbank4_clear} \
    over {caps {xcr[0-9]* 3} {xcr_half1 1} {xcr_half2 1} {xbank0_[0-9]* 1} {xbank1_[0-9]* 2} {xbank2_[0-9]* 2} {xbank3_[0-9]* 3} {xbank4_[0-9]* 3}}
