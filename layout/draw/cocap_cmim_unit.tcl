source [file join [file dirname [info script]] leaf.tcl]

# 3.82 um square gives 22.5 fF: 1.5 fF/um2 of area and 0.04 fF/um of
# perimeter in the kit model.
leaf_capacitor cocap_cmim_unit 3.82
quit -noprompt
