source [file join [file dirname [info script]] leaf.tcl]

set name cocap_rppd_segment
leaf_start $name

# RESISTOR BODY
# One segment is 1 um by 20 um, about 5.2 kOhm. The p+ guard ring is the
# segment's substrate tie.
leaf_device rppd r1 0 0 w 1 l 20 bar 0 guard 1

leaf_finish $name

# PORTS
select top cell
lassign [select bbox] x0 y0 x1 y1
set ym [expr {($y0 + $y1) / 2.0}]
leaf_port a metal2 {*}[leaf_find metal2 $x0 $ym $x1 $y1] 1
leaf_port b metal2 {*}[leaf_find metal2 $x0 $y0 $x1 $ym] 2
set ring [leaf_find metal1 $x0 $y0 [expr {$x0 + 0.8}] $y1]
leaf_port vss metal1 {*}$ring 3

save $name
quit -noprompt
