# The pmos unit is the nmos unit drawn with the other device and rail
set name cocap_mirror_p
set device sg13_hv_pmos
set supply vdd
source [file join [file dirname [info script]] cocap_mirror.tcl]
