source [file join [file dirname [info script]] leaf.tcl]

set name cocap_cmim_unit
leaf_start $name

# CAPACITOR
# 3.82 um square gives 22.5 fF: 1.5 fF/um2 of area and 0.04 fF/um of
# perimeter in the kit model.
leaf_device cap_cmim c1 0 0 w 3.82 l 3.82

leaf_finish $name

# PORTS
# Magic holds the top plate's TopMetal1 in the Vmim contact type (mimcc), so
# the plate is found as mimcc: a search for metal6 finds nothing. The bottom
# plate is labelled on the Metal5 margin at the left edge, outside the MIM.
select top cell
lassign [select bbox] x0 y0 x1 y1
set plate [leaf_find mimcc $x0 $y0 $x1 $y1]
lassign [leaf_find mimcap $x0 $y0 $x1 $y1] mim_x0
leaf_port top metal6 {*}$plate 1
leaf_port bot metal5 $x0 $y0 $mim_x0 $y1 2

save $name
quit -noprompt
