package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set folder [scratch tile]
set cases [file join $root tests cases]
set sizes [file join $cases tile_size.tcl]
set floorplan [file join $root layout floorplan.tcl]
set layout [file join $root layout]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# A copy of the size.tcl case with LINES added at its end
proc sizes_with {name lines} {
    set path [file join $::folder $name.tcl]
    write_lines $path [list {*}[split [string trim [cocap::read_text $::sizes]] \n] {*}$lines]
    return $path
}

# A copy of the floorplan with one line changed
proc floorplan_with {name old new} {
    set path [file join $::folder $name.tcl]
    set text [cocap::read_text $::floorplan]
    if {[string first $old $text] < 0} {
        error "the floorplan has no '$old'"
    }
    cocap::write_text $path [string map [list $old $new] $text]
    return $path
}

# Run the tiler in tclsh over a stale .mag, and give its message and
# whether the .mag is still there
proc tile_result {args} {
    set out [file join $::folder cocap_frontend.mag]
    cocap::write_text $out "magic\n"
    set code [catch {cocap::tile frontend -out $out -layout $::layout {*}$args} message]
    list $code $message [file exists $out]
}

proc leaf_uses {path} {
    set counts [dict create]
    foreach line [split [cocap::read_text $path] \n] {
        if {[regexp {^use (\S+) } $line -> leaf]} {
            dict incr counts $leaf
        }
    }
    return $counts
}

# PLAN
test tile-plan-counts "the plan places each leaf as often as size.tcl asks" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set wanted [dict get $plan counts]
    set placed [dict create]
    foreach use [dict get $plan uses] {
        dict incr placed [lindex $use 0]
    }
    expr {[lsort -stride 2 $wanted] eq [lsort -stride 2 $placed]}
} -result 1

test tile-plan-labels "every port of the block is labelled once" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    lsort [lmap label [dict get $plan labels] {lindex $label 0}]
} -result [lsort $cocap::frontend::ports]

test tile-plan-names "every instance keeps its name from the netlist" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set netlist [lmap line [split [cocap::read_text [file join $root cells cocap_frontend.spice]] \n] {
        if {![string match x* $line]} continue
        lindex $line 0
    }]
    expr {[lsort [lmap use [dict get $plan uses] {lindex $use 1}]] eq [lsort $netlist]}
} -result 1

test tile-tracks-share "nets 1.2 um apart share a track and nearer ones do not" -body {
    lassign [cocap::tile::tracks {a {0 10} b {11.2 20} c {10.9 30}}] count assigned
    list $count [dict get $assigned a] [dict get $assigned b] [dict get $assigned c]
} -result {2 0 0 1}

test tile-tracks-order "the packing does not depend on the order of the spans" -body {
    lassign [cocap::tile::tracks {c {10.9 30} b {11.2 20} a {0 10}}] count assigned
    list $count [dict get $assigned a] [dict get $assigned b] [dict get $assigned c]
} -result {2 0 0 1}

test tile-tracks-quiet "a quiet net has its own track between two empty ones" -body {
    lassign [cocap::tile::tracks {a {0 10} sense {20 30} b {40 50}} sense] count assigned
    list $count [dict get $assigned sense] [dict get $assigned a] [dict get $assigned b]
} -result {4 1 3 3}

test tile-plan-quiet "no trunk runs within two places of an OTA input's trunk" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set trunks {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "metal4" && $x1 < 0} {
            lappend trunks [expr {($x0 + $x1) / 2.0}]
        }
    }
    set trunks [lsort -real -unique $trunks]
    set near {}
    foreach label {sense} {
        foreach {name shape} [concat {*}[lmap item [dict get $plan labels] {lrange $item 0 1}]] {
            if {$name ne $label} continue
            lassign $shape - x0 - x1
            set x [expr {($x0 + $x1) / 2.0}]
            foreach other $trunks {
                if {$other != $x && abs($other - $x) < 1.75} {
                    lappend near $other
                }
            }
        }
    }
    set near
} -result {}

test tile-plane-slits "a plane taller than 25 um is cut into equal strips 0.6 um apart" -body {
    lmap piece [cocap::tile::plane 0 0 100 60 y] {format "%.2f %.2f" [lindex $piece 2] [lindex $piece 4]}
} -result {{0.00 19.60} {20.20 39.80} {40.40 60.00}}

test tile-plane-whole "a plane of 25 um stays whole" -body {
    llength [cocap::tile::plane 0 0 25 100 x]
} -result 1

# Plane pieces are the Metal2 shapes of the plan above 50 um2, as the
# Metal2 of the pins' via stacks is 0.4 um square. The channels' pieces
# overlap the spine's, so a via counts for the first piece that holds it.
test tile-plane-ties "no piece of the ground plane holds more than one via2 to vss" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set pieces {}
    set vias {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "metal2" && ($x1 - $x0) * ($y1 - $y0) > 50} {
            lappend pieces $shape
        } elseif {$layer eq "via2"} {
            lappend vias $shape
        }
    }
    set counts [lrepeat [llength $pieces] 0]
    foreach via $vias {
        lassign $via - vx0 vy0 vx1 vy1
        set index 0
        foreach piece $pieces {
            lassign $piece - px0 py0 px1 py1
            if {$vx0 >= $px0 && $vx1 <= $px1 && $vy0 >= $py0 && $vy1 <= $py1} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
                break
            }
            incr index
        }
    }
    list [expr {[llength $pieces] > 10}] [expr {[tcl::mathop::+ {*}$counts] > 5}] [tcl::mathfunc::max {*}$counts]
} -result {1 1 1}

# BAD INPUT
test tile-missing-size "a missing size.tcl fails and leaves no .mag" -body {
    tile_result -size [file join $folder nothing.tcl]
} -match glob -result {1 {cocap::tile: no */nothing.tcl, run cocap::size frontend first} 0}

test tile-unknown-leaf "a leaf that does not exist fails and leaves no .mag" -body {
    tile_result -size [sizes_with unknown_leaf {{set count(cocap_nothing) 3}}]
} -match glob -result {1 {cocap::tile: no leaf cocap_nothing (*/layout/cocap_nothing.mag)} 0}

test tile-zero-count "a count of zero fails and leaves no .mag" -body {
    tile_result -size [sizes_with zero_count {{set count(cocap_switch) 0}}]
} -result {1 {cocap::tile: size.tcl asks for 0 of cocap_switch, not a count above zero} 0}

test tile-count-differs "a count that the connectivity does not use fails" -body {
    tile_result -size [sizes_with fewer_switches {{set count(cocap_switch) 14}}]
} -result {1 {cocap::tile: size.tcl asks for 14 of cocap_switch and the block uses 15} 0}

test tile-garbled-size "a size.tcl that does not read fails" -body {
    tile_result -size [sizes_with garbled {{set count(cocap_switch}}]
} -match glob -result {1 {cocap::tile: */garbled.tcl does not read: *} 0}

test tile-no-counts "a size.tcl without leaf counts fails" -body {
    set path [file join $folder no_counts.tcl]
    write_lines $path {{set size(cm) 1e-12}}
    tile_result -size $path
} -match glob -result {1 {cocap::tile: */no_counts.tcl gives no leaf counts} 0}

test tile-unplaced "an instance that no band places fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with unplaced {above {leaves xsource*}} {}]
} -result {1 {cocap::tile: the floorplan places no xsource1, xsource2, xsource3, xsource4, xsource5 and 4 more} 0}

test tile-twice "an instance placed twice fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with twice {above {leaves xsource*}} {above {leaves xsource* xsource1}}]
} -result {1 {cocap::tile: xsource1 is placed twice by the floorplan} 0}

test tile-no-match "a pattern that matches nothing fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with no_match {xloop_bleed} {xloop_bleed xnothing*}]
} -result {1 {cocap::tile: the floorplan's 'xnothing*' matches no instance} 0}

test tile-bad-row "a row of an unknown kind fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with bad_row {above {leaves xsource*}} {above {stack xsource*}}]
} -result {1 {cocap::tile: the floorplan has a row of 'stack', not leaves, chain or caps} 0}

test tile-garbled-floorplan "a floorplan that does not read fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with garbled_floorplan {band below {leaves xinvert_*_p}} {band below {leaves xinvert_*_p}
ring}]
} -match glob -result {1 {cocap::tile: floorplan */garbled_floorplan.tcl does not read: invalid command name "ring"} 0}

test tile-outside-magic "tclsh plans the block but does not draw it" -body {
    tile_result -size $sizes
} -result {1 {cocap::tile: run inside Magic, as the layout is drawn there} 0}

test tile-wrong-block "only the front end is tiled" -body {
    list [catch {cocap::tile pump} message] $message
} -result {1 {cocap::tile: no block 'pump', only frontend}}

test tile-relative "the leaves' path is taken from the block's folder" -body {
    list [cocap::tile::relative /cocap/build/tile /cocap/layout] \
        [cocap::tile::relative /cocap /cocap/layout]
} -result {../../layout layout}

# MAGIC
# The tiler draws the block in Magic, which holds exactly the leaves that
# size.tcl counts. A failed run exits non-zero and leaves no .mag.
set magic [list magic -dnull -noconsole -rcfile $magicrc [file join $root scripts tile.tcl]]

test tile-magic-counts "the tiled .mag holds each leaf as often as size.tcl asks" -body {
    set out [file join $folder magic cocap_frontend.mag]
    set env(TILE_OPTIONS) [list -size $sizes -out $out]
    exec {*}$magic > [file join $folder magic.log] 2>@1
    lassign [cocap::tile::read_sizes $sizes] - wanted
    expr {[lsort -stride 2 $wanted] eq [lsort -stride 2 [leaf_uses $out]]}
} -cleanup {
    unset env(TILE_OPTIONS)
} -result 1

test tile-magic-fails "a failed run in Magic exits non-zero and leaves no .mag" -body {
    set out [file join $folder magic_failed cocap_frontend.mag]
    file mkdir [file dirname $out]
    cocap::write_text $out "magic\n"
    set env(TILE_OPTIONS) [list -size [sizes_with magic_zero {{set count(cocap_mirror) 0}}] -out $out]
    lassign [run {*}$magic] code line
    list $code $line [file exists $out]
} -cleanup {
    unset env(TILE_OPTIONS)
} -result {1 {tile: cocap::tile: size.tcl asks for 0 of cocap_mirror, not a count above zero} 0}

cleanupTests
