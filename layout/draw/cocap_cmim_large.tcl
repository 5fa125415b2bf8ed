source [file join [file dirname [info script]] leaf.tcl]

set name cocap_cmim_large
leaf_start $name

# CAPACITOR
# 30 um square gives 1.355 pF in the kit model, 1.5 fF/um2 of area and
# 0.04 fF/um of perimeter. Cl, Cr0 and the pump's Cfly and Cout are counted
# in this unit.
leaf_device cap_cmim c1 0 0 w 30 l 30

leaf_finish $name

# PORTS
# The top plate is found as mimcc, as in the unit capacitor, and the bottom
# plate is labelled on the Metal5 margin at the left edge.
select top cell
lassign [select bbox] x0 y0 x1 y1
set plate [leaf_find mimcc $x0 $y0 $x1 $y1]
lassign [leaf_find mimcap $x0 $y0 $x1 $y1] mim_x0
leaf_port top metal6 {*}$plate 1
leaf_port bot metal5 $x0 $y0 $mim_x0 $y1 2

save $name
quit -noprompt
