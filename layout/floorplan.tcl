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
# it. Rf, Rb and the reference chain lie at the bottom, then the
# capacitors, then the switches, the pairs and the mirror units.
band below {chain xrf_p} above {chain xrf_m}
band below {chain xrb xrref} above {caps {{xcl[1-7]} 1}}

# Cl stands in two islands of one row each. A block of large units would
# join their top plates into one TopMetal1 plate wider than 30 um, which
# needs slits, and rows kept apart would be 1.6 um apart, under the
# 1.64 um TopMetal1 space.
band below {caps {{xcl[89] xcl1[0-9]} 1}} above {caps {xcc_p* 3} {xcc_m* 3}}
# Cr and the trim bank
# Each bit is an island of its own under the common top plate net, MSB
# last, so that its bottom plate has the shortest way to its switches.
band below {caps {xcd_p* 2} {xcd_m* 2}} \
    above {caps {xcr[0-9]* 2} {xcr_half1 1} {xcr_half2 1} {xbank0_[0-9]* 1} {xbank1_[0-9]* 2} {xbank2_[0-9]* 2} {xbank3_[0-9]* 2} {xbank4_[0-9]* 2}}

band below {leaves xcr_half_reset xbank*_set xbank*_clear xreset_* xpreset_* xfollower*} \
    above {leaves xpair* xcmfb_p xcmfb_m xloop_sense xloop_reference}
band below {leaves xcore_* xnbias* xreference*} above {leaves xsource*}
band below {leaves xcascode* xload* xcmfb_diode* xloop_bleed} above {leaves xdriver*}
band below {leaves xloop_diode_*} above {leaves xsink_sense_*}
band below {leaves xsink_reference_*} above {leaves xinvert_*_n}
band below {leaves xinvert_*_p}
