source [file join [file dirname [info script]] leaf.tcl]

# 30 um square gives 1.355 pF in the kit model. Cl, Cr0 and the pump's
# Cfly and Cout are counted in this unit.
leaf_capacitor cocap_cmim_large 30
quit -noprompt
