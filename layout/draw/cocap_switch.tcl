source [file join [file dirname [info script]] leaf.tcl]

set name cocap_switch
leaf_start $name

# DEVICES
# The pmos sits above the nmos, both centred on the nwell. Both keep their
# gate contacts at each end: without one the generator draws the guard ring
# too near the gate end for the kit's pSD rules (pSD.i1, pSD.j1).
# Both widths are those of the generated cells: the pmos cell is its nwell
# and the nmos cell's bounding box is its pwell marker, which is not in the GDS.
set nwell_width 3.34
set pwell_width 2.77
leaf_device sg13_hv_nmos n1 [expr {($nwell_width - $pwell_width) / 2.0}] 0 \
    w 2 l 0.45 nf 1 guard 1
lassign [leaf_find hvpsubdiff 0 0 $nwell_width 10] - ring_y0 - ring_y1

# The p+ ring keeps 0.62 um from the nwell (NW.f1)
leaf_device sg13_hv_pmos p1 0 [expr {$ring_y1 + 0.62}] \
    w 4 l 0.4 nf 1 guard 1
lassign [leaf_find nwell 0 0 $nwell_width 20] - well_y0 - well_y1
lassign [leaf_find hvnsubdiff 0 $well_y0 $nwell_width $well_y1] - - - tap_y1

# DEVICE TERMINALS
proc device_terminals {gate_layer y0 y1} {
    lassign [leaf_find $gate_layer 0 $y0 4 $y1] gx0 gy0 gx1 gy1
    set drain [leaf_find metal2 [expr {$gx0 - 0.6}] $gy0 [expr {$gx0 - 0.05}] $gy1]
    set source [leaf_find metal2 [expr {$gx1 + 0.05}] $gy0 [expr {$gx1 + 0.6}] $gy1]
    return [list $gx0 $gy0 $gx1 $gy1 $drain $source]
}
lassign [device_terminals hvnfet 0 $ring_y1] \
    ngx0 ngy0 ngx1 ngy1 ndrain nsource
lassign [device_terminals hvpfet $well_y0 $well_y1] \
    pgx0 pgy0 pgx1 pgy1 pdrain psource
set ngate [leaf_find metal2 $ngx0 [expr {$ngy0 - 0.6}] $ngx1 $ngy0]
set ngate_inner [leaf_find metal2 $ngx0 $ngy1 $ngx1 [expr {$ngy1 + 0.6}]]
set pgate [leaf_find metal2 $pgx0 $pgy1 $pgx1 [expr {$pgy1 + 0.6}]]
set pgate_inner [leaf_find metal2 $pgx0 [expr {$pgy0 - 0.6}] $pgx1 $pgy0]

# A AND B STRAPS
# Each strap runs on Metal2 from the middle of the nmos contact to the
# middle of the pmos contact. It passes the inner gate vias of both devices,
# so it is set 0.21 um (M2.b) outside the wider of their Metal2 pads.
set gate_x0 [expr {min([lindex $ngate_inner 0], [lindex $pgate_inner 0])}]
set gate_x1 [expr {max([lindex $ngate_inner 2], [lindex $pgate_inner 2])}]

proc strap {x0 x1 lower upper} {
    set y0 [expr {([lindex $lower 1] + [lindex $lower 3]) / 2.0}]
    set y1 [expr {([lindex $upper 1] + [lindex $upper 3]) / 2.0}]
    leaf_paint metal2 $x0 $y0 $x1 $y1
}
set a_x1 [expr {$gate_x0 - 0.21}]
set a_x0 [expr {$a_x1 - 0.21}]
strap $a_x0 $a_x1 $ndrain $pdrain
set b_x0 [expr {$gate_x1 + 0.21}]
set b_x1 [expr {$b_x0 + 0.21}]
strap $b_x0 $b_x1 $nsource $psource

# INNER GATE PADS
# The generator's Metal2 pads on the inner gate vias are below the minimum
# Metal2 area (M2.d), so each is lengthened into the gap between the devices.
proc pad_height {pad} {
    lassign $pad x0 y0 x1 y1
    return [expr {ceil(0.15 / ($x1 - $x0) / 0.005) * 0.005}]
}
lassign $ngate_inner x0 y0 x1 -
leaf_paint metal2 $x0 $y0 $x1 [expr {$y0 + [pad_height $ngate_inner]}]
lassign $pgate_inner x0 - x1 y1
leaf_paint metal2 $x0 [expr {$y1 - [pad_height $pgate_inner]}] $x1 $y1

# A AND B TO THE EDGES
set bar_y0 [expr {($ring_y1 + $well_y0) / 2.0 - 0.15}]
set bar_y1 [expr {$bar_y0 + 0.3}]
leaf_paint metal2 0 $bar_y0 $a_x1 $bar_y1
leaf_paint metal2 $b_x0 $bar_y0 $nwell_width $bar_y1

# GATES TO THE EDGES
lassign $ngate x0 - x1 y1
leaf_paint metal2 $x0 0 $x1 $y1
set en_box [list $x0 0 $x1 0.3]
lassign $pgate x0 y0 x1 -
leaf_paint metal2 $x0 $y0 $x1 $well_y1
set enb_box [list $x0 [expr {$well_y1 - 0.3}] $x1 $well_y1]

# RAILS
# Each rail covers the outer bar of its guard ring up to the inner edge of
# the bar's contact, which keeps it clear of the gate contact.
lassign [leaf_find hvpsubdiffcont 0 $ring_y0 $nwell_width [expr {$ring_y0 + 0.35}]] - - - vss_y1
leaf_paint metal1 0 0 $nwell_width $vss_y1
lassign [leaf_find hvnsubdiffcont 0 [expr {$tap_y1 - 0.35}] $nwell_width $tap_y1] - vdd_y0
leaf_paint metal1 0 $vdd_y0 $nwell_width $well_y1

leaf_finish $name

# PORTS
leaf_port a metal2 0 $bar_y0 0.3 $bar_y1 1
leaf_port b metal2 [expr {$nwell_width - 0.3}] $bar_y0 $nwell_width $bar_y1 2
leaf_port en metal2 {*}$en_box 3
leaf_port enb metal2 {*}$enb_box 4
leaf_port vdd metal1 0 $vdd_y0 $nwell_width $well_y1 5
leaf_port vss metal1 0 0 $nwell_width $vss_y1 6

save $name
quit -noprompt
