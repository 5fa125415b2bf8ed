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

# A copy of the floorplan, or of another, with one part changed
proc floorplan_with {name old new {base ""}} {
    set path [file join $::folder $name.tcl]
    set text [cocap::read_text [expr {$base eq "" ? $::floorplan : $base}]]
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

test tile-plan-labels "every port of the block is labelled once, as its port" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set ports {}
    foreach label [dict get $plan labels] {
        lassign $label name - index
        if {$index ne ""} {
            lappend ports [list $index $name]
        }
    }
    lmap port [lsort -integer -index 0 $ports] {lindex $port 1}
} -result $cocap::frontend::ports

# The nets of the trim code and the probed reference input must keep their
# names in a layout that fails lvs, for the benches' nodesets and probes.
test tile-plan-net-labels "inner nets are labelled once each, on a Metal3 track, and not as ports" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set tracks [lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne "metal3"} continue
        lrange $shape 1 end
    }]
    set names {}
    set off {}
    foreach label [dict get $plan labels] {
        lassign $label name shape index
        if {$index ne ""} continue
        lappend names $name
        lassign $shape layer x0 y0 x1 y1
        set inside 0
        foreach track $tracks {
            lassign $track tx0 ty0 tx1 ty1
            if {$x0 >= $tx0 - 1e-6 && $x1 <= $tx1 + 1e-6 && $y0 >= $ty0 - 1e-6 && $y1 <= $ty1 + 1e-6} {
                set inside 1
                break
            }
        }
        if {$layer ne "metal3" || !$inside} {
            lappend off $name
        }
    }
    set wanted {reference_input cr_half bank0 bank4 trim0_b trim4_b rst_b first_p first_m}
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] \
        [lmap net $wanted {if {$net in $names} continue; set net}] $off \
        [lmap name $names {if {$name ni $cocap::frontend::ports} continue; set name}]
} -result {1 {} {} {}}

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

test tile-tracks-quiet "a quiet net lies between vss shield tracks two places away, with empty places between" -body {
    lassign [cocap::tile::tracks {a {0 10} sense {20 30} b {40 50}} sense] count assigned shields
    list $count [dict get $assigned sense] [dict get $assigned a] [dict get $assigned b] $shields
} -result {6 2 5 5 {0 4}}

test tile-tracks-two-quiet "two quiet nets share the shield track between them" -body {
    lassign [cocap::tile::tracks {reference_input {20 30} a {5 8} sense {0 10}} {sense reference_input}] count assigned shields
    list $count [dict get $assigned sense] [dict get $assigned reference_input] [dict get $assigned a] $shields
} -result {10 2 6 9 {0 4 8}}

test tile-plan-quiet "within 1.75 um of an OTA input's trunk run only the vss shield lines, two places away on either side" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set lines {}
    set tied {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "metal4" && $x1 < 0} {
            lappend lines [format %.3f [expr {($x0 + $x1) / 2.0}]]
        } elseif {$layer eq "via2" && $x1 < 0} {
            lappend tied [format %.3f [expr {($x0 + $x1) / 2.0}]]
        }
    }
    set lines [lsort -real -unique $lines]
    set result {}
    foreach {name shape} [concat {*}[lmap item [dict get $plan labels] {lrange $item 0 1}]] {
        if {$name ni {sense}} continue
        lassign $shape - x0 - x1
        set x [expr {($x0 + $x1) / 2.0}]
        foreach other $lines {
            set places [expr {round(abs($other - $x) / $cocap::tile::pitch)}]
            if {$places > 0 && abs($other - $x) < 1.75} {
                lappend result [list $places [expr {$other in $tied}]]
            }
        }
    }
    set result
} -result {{2 1} {2 1}}

test tile-plane-slits "a plane taller than 25 um is cut into equal strips 0.6 um apart" -body {
    lmap piece [cocap::tile::plane 0 0 100 60 y] {format "%.2f %.2f" [lindex $piece 2] [lindex $piece 4]}
} -result {{0.00 19.60} {20.20 39.80} {40.40 60.00}}

test tile-plane-whole "a plane of 25 um stays whole" -body {
    llength [cocap::tile::plane 0 0 25 100 x]
} -result 1

# Plane pieces are the Metal2 shapes of the plan above 50 um2, as the
# Metal2 of the pins' via stacks is 0.4 um square. The channels' pieces
# overlap the spine's, so a via counts for the first piece that holds it.
# The vias left of the rows are the ties of the four shield lines beside
# the three quiet trunks, one each, and are counted apart, as are the ties
# of the shield tracks in the channels, at each one's right end.
test tile-plane-ties "no piece of the ground plane holds more than one via2 to a vss track" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set pieces {}
    set vias {}
    set ties 0
    set ends [lmap line [dict get $plan shield_tracks] {
        lassign $line y low high
        format "%.3f %.3f" $high $y
    }]
    set shield_ties 0
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "metal2" && ($x1 - $x0) * ($y1 - $y0) > 50} {
            lappend pieces $shape
        } elseif {$layer eq "via2" && [format "%.3f %.3f" [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] in $ends} {
            incr shield_ties
        } elseif {$layer eq "via2" && $x1 < 0} {
            incr ties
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
    list [expr {[llength $pieces] > [llength [dict get $plan bands]]}] [expr {[tcl::mathop::+ {*}$counts] > 5}] \
        [tcl::mathfunc::max {*}$counts] $ties [expr {$shield_ties == [llength $ends]}]
} -result {1 1 1 4 1}

# The reference input's channel track is the Metal3 track under its label.
# A stray from it to a trim bank net adds to that bit's weight, and on
# the first block within the area limit the bank0 track ran 0.74 um from
# it over 52 um (plan, Trim, Bit weights).
test tile-plan-reference-shields "within 1.5 um of the reference input's channel track run only vss shield tracks, two places away and over its whole length" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set label [lindex [lsearch -inline -index 0 [dict get $plan labels] reference_input] 1]
    lassign $label - lx0 ly0 lx1 ly1
    set y [expr {($ly0 + $ly1) / 2.0}]
    set near {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer ne "metal3" || $x1 - $x0 < $y1 - $y0} continue
        set middle [expr {($y0 + $y1) / 2.0}]
        if {abs($middle - $y) < 0.01 && $x0 <= $lx0 && $x1 >= $lx1} {
            set track [list $x0 $x1]
        } elseif {abs($middle - $y) < 1.5 && $x1 - $x0 > 2} {
            lappend near [list [format %.2f [expr {$middle - $y}]] $x0 $x1]
        }
    }
    lassign $track tx0 tx1
    set result {}
    foreach entry [lsort -real -index 0 $near] {
        lassign $entry offset x0 x1
        set shield [llength [lmap line [dict get $plan shield_tracks] {
            expr {abs([lindex $line 0] - $y - $offset) < 0.01 ? 1 : [continue]}
        }]]
        lappend result $offset $shield [expr {$x0 <= $tx0 && $x1 >= $tx1}]
    }
    set result
} -result {-1.04 1 1 1.04 1 1}

# A quiet span from 0 to 10 um gives a shield track from -0.6 to 10.6 um,
# tied at its right end. A plane piece from 0 to 11 um holds that via, one
# that ends at 10.7 um does not, and one over a slit holds nothing.
test tile-shield-tracks-tie "a shield track is tied at its right end to the plane, and one that ends over no plane piece is refused" -body {
    set results {}
    foreach pieces {{{metal2 0 0 11 5}} {{metal2 0 0 10.7 5}} {{metal2 0 0 4 5} {metal2 4.6 0 8 5}}} {
        if {[catch {cocap::tile::shield_tracks {2.5} {sense {0 10} a {0 30}} $pieces -5 40} result]} {
            lappend results $result
        } else {
            lassign $result shapes lines
            lassign [lindex $shapes end] layer x0 y0 x1 y1
            lappend results [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.2f $value}]] $lines
        }
    }
    set results
} -result {{via2 10.45 2.35 10.75 2.65} {{2.5 -0.6 10.6}} {cocap::tile: the shield track at y = 2.50 ends over no piece of its channel's plane} {cocap::tile: the shield track at y = 2.50 ends over no piece of its channel's plane}}

test tile-tracks-skip "the quiet block starts after the places that it skips, and the others fill those first" -body {
    lassign [cocap::tile::tracks {a {0 10} sense {20 30} b {5 50} c {6 60} d {7 70}} sense 2] count assigned shields
    list $count [dict get $assigned sense] [dict get $assigned a] [dict get $assigned b] [dict get $assigned c] [dict get $assigned d] $shields
} -result {9 4 0 1 7 8 {2 6}}

test tile-chain-ends "each Rf chain's last segment turns its output end towards its channel, below it and above it" -body {
    set plan [cocap::tile::plan $sizes $floorplan $layout]
    set result {}
    foreach use [dict get $plan uses] {
        lassign $use leaf name x y orientation
        if {$name in {xrf_p53 xrf_p52 xrf_m53 xrf_m52}} {
            lappend result $name $orientation
        }
    }
    list [dict get [dict create {*}$result] xrf_p53] [dict get [dict create {*}$result] xrf_p52] \
        [dict get [dict create {*}$result] xrf_m53] [dict get [dict create {*}$result] xrf_m52]
} -result {flipped normal normal flipped}

# QUIET NETS
test tile-plan-unshielded "the committed floorplan leaves none of a quiet net's wiring over no vss Metal2" -body {
    dict map {net length} [dict get [cocap::tile::plan $sizes $floorplan $layout] unshielded] {format %.2f $length}
} -result {sense 0.00 reference_input 0.00 cr_half 0.00}

# With its via moved over the pair's own Metal2, the pair's sense escape
# runs over no shield for about 2.5 um in each of the three pairs.
test tile-unshielded-refused "a floorplan that leaves an input unshielded is refused and leaves no .mag" -body {
    set path [floorplan_with pair_escape {escape cocap_hv_pair s at} "escape cocap_hv_pair inp at {10 8.62}\nescape cocap_hv_pair s at"]
    set length [dict get [cocap::tile::plan $sizes $path $layout] unshielded sense]
    list [expr {$length > 5}] {*}[tile_result -size $sizes -floorplan $path]
} -match glob -result {1 1 {cocap::tile: the floorplan leaves * um of sense over no vss Metal2} 0}

set cl {over {caps {{xcl[123]} 3} {{xcl[456]} 3} {{xcl[789]} 3} {{xcl1[01]} 2} {{xcl1[23]} 2}}}
set cd {over {caps {xcd_p* 2} {xcd_m* 2}}}

test tile-island-noisy "an island whose bottom plate is an output over an input's wiring is refused" -body {
    set path [floorplan_with cd_over_rf $cl CD]
    set path [floorplan_with cd_over_rf_2 $cd $cl $path]
    set path [floorplan_with cd_over_rf_3 CD $cd $path]
    tile_result -size $sizes -floorplan $path
} -match glob -result {1 {cocap::tile: island xcd_m*, whose bottom plate is outp, lies over reference_input at (*)} 0}

test tile-island-apart "islands of two rows that overlap are refused" -body {
    set path [floorplan_with cl_higher $cl {}]
    set path [floorplan_with cl_higher_2 "xreference2 xreset_first\}" "xreference2 xreset_first\} $cl" $path]
    tile_result -size $sizes -floorplan $path
} -match glob -result {1 {cocap::tile: islands xc* and xc* stand less than 1 um apart} 0}

# A wire 10 um long and 0.3 um wide along x, whose centre line is 9.7 um
test tile-unshielded-covered "a shield reaching the margin past both sides of a wire leaves nothing" -body {
    cocap::tile::unshielded {metal3 0 -0.15 10 0.15} {{metal2 -1 -0.3 11 0.3}} {}
} -result 0.0

test tile-unshielded-narrow "a shield 0.01 um short of the margin on one side counts the whole wire" -body {
    format %.2f [cocap::tile::unshielded {metal3 0 -0.15 10 0.15} {{metal2 -1 -0.29 11 0.3}} {}]
} -result 9.70

test tile-unshielded-gap "a gap of 0.02 um between two shields counts 0.02 um" -body {
    format %.3f [cocap::tile::unshielded {metal3 0 -0.15 10 0.15} {{metal2 -1 -0.3 4.99 0.3} {metal2 5.01 -0.3 11 0.3}} {}]
} -result 0.020

test tile-unshielded-vertical "a vertical wire is measured along y" -body {
    format %.3f [cocap::tile::unshielded {metal4 -0.15 0 0.15 10} {{metal2 -0.3 -1 0.3 6} {metal2 -0.3 6.5 0.3 11}} {}]
} -result 0.500

test tile-unshielded-pin "the metal space around the wire's own pin counts as covered, and no further" -body {
    set pin {metal2 -0.5 -0.2 0.2 0.2}
    list [format %.3f [cocap::tile::unshielded {metal3 0 -0.15 10 0.15} {{metal2 0.5 -0.3 11 0.3}} $pin]] \
        [format %.3f [cocap::tile::unshielded {metal3 0 -0.15 10 0.15} {{metal2 0.51 -0.3 11 0.3}} $pin]]
} -result {0.000 0.010}

test tile-trim "a shield is cut at an obstacle on the side away from its anchor" -body {
    set obstacle {{0.5 6 2 7}}
    list [cocap::tile::trim {0 0 1 10} $obstacle bottom] [cocap::tile::trim {0 0 1 10} $obstacle top] \
        [cocap::tile::trim {0 6.5 10 6.8} {{4 6 5 7}} left] [cocap::tile::trim {0 6.5 10 6.8} {{4 6 5 7}} right] \
        [cocap::tile::trim {0 0 1 10} {{3 3 4 4}} bottom]
} -result {{0 0 1 6} {0 7 1 10} {0 6.5 4 6.8} {5 6.5 10 6.8} {0 0 1 10}}

# Two stubs from y = 0 up to a track at 5, whose strips reach 0.6 um
# either side of them
test tile-shields-fill "strips closer than the clearance are joined and others are not" -body {
    set near [cocap::tile::shields {{sense 0 0 5 {} {}} {sense 1.4 0 5 {} {}}} {} {}]
    set far [cocap::tile::shields {{sense 0 0 5 {} {}} {sense 1.55 0 5 {} {}}} {} {}]
    list [llength $near] [lmap value [lindex $near end] {if {[string is double $value]} {format %.2f $value} {set value}}] [llength $far]
} -result {3 {metal2 0.60 -0.60 0.80 5.60} 2}

# OUTLINE
# A stand-in block of two mirror units below a channel and an island of
# two unit caps above it, counted by hand from the floorplan's rules.
#   Row below: a gap of 0.52 * 5 + 0.6 = 3.2 um before each unit, whose
#   outline is 19.18 um by 4.48 um, and 0.6 um after the last: 45.36 um.
#   Row above: the landing's 3.7 um, then two units of 5.02 um and 0.5 um:
#   14.24 um wide and 5.02 um high.
#   Channel: tracks a, g and vss below, a and vss above, all crossing,
#   1.8 + (3 + 2 - 1) * 0.52 = 3.88 um.
#   Spine: no net runs in it, so it is the 1.28 um left of the rows.
#   Width 1.28 + 45.36 + 1.0 = 47.64 um, height 4.48 + 3.88 + 5.02 = 13.38 um,
#   area 637.4 um2.
set stand_in_block {instances {{xm1 cocap_mirror {a a g vss vss}} {xm2 cocap_mirror {g g g vss vss}}
    {xc1 cocap_cmim_unit {a vss}} {xc2 cocap_cmim_unit {a vss}}} ports {a vss}}
set stand_in_size [file join $cases outline_size.tcl]
set stand_in_floorplan [file join $cases outline_floorplan.tcl]

test tile-outline-hand "the predicted outline of a stand-in block equals the hand count" -body {
    set text [cocap::frontend::outline $stand_in_size $stand_in_floorplan $layout 0 $stand_in_block]
    regexp {width +(\S+) um} $text -> width
    regexp {height +(\S+) um} $text -> height
    regexp {\narea +(\S+) um2} $text -> area
    list $width $height $area [string match *warning* $text]
} -result {47.6 13.4 637 0}

test tile-outline-limit "the outline warns just past the area limit and not just inside it" -body {
    set saved [dict get $cocap::frontend::target area]
    set result {}
    foreach limit {637.3e-12 637.5e-12} {
        dict set cocap::frontend::target area $limit
        lappend result [string match *warning* [cocap::frontend::outline $stand_in_size $stand_in_floorplan $layout 0 $stand_in_block]]
    }
    set result
} -cleanup {
    dict set cocap::frontend::target area $saved
} -result {1 0}

test tile-outline-unplaced "a floorplan that does not place the design gives no outline and says why" -body {
    set path [file join $folder outline_short.tcl]
    write_lines $path {{band below {leaves xm1} above {caps {xc* 1}}}}
    set text [cocap::frontend::outline $stand_in_size $path $layout 0 $stand_in_block]
    string match "*no outline, as the floorplan does not place this design: cocap::tile: the floorplan places no xm2*" $text
} -result 1

# COUPLING
set coupling_case [file join $cases coupling_stand_in.spice]

test tile-coupling-sums "couplings are summed over the pieces of each net, largest first, and a net's own capacitors are left out" -body {
    dict map {net others} [cocap::tile::coupling $coupling_case {sense reference_input cr_half}] {
        lmap entry $others {list [lindex $entry 0] [format %.2f [expr {[lindex $entry 1] * 1e15}]]}
    }
} -result {sense {{vss 5.00} {outp 3.00} {reference_input 0.25}} reference_input {{outp 0.50} {sense 0.25}} cr_half {{vss 1.00}}}

test tile-coupling-order "the largest comes first whichever order the netlist gives" -body {
    set path [file join $folder coupling_reversed.spice]
    write_lines $path [lreverse [split [string trim [cocap::read_text $coupling_case]] \n]]
    string equal [cocap::tile::coupling $path {sense reference_input cr_half}] \
        [cocap::tile::coupling $coupling_case {sense reference_input cr_half}]
} -result 1

test tile-coupling-garbled "a capacitor line without its value fails with its line number" -body {
    set path [file join $folder coupling_garbled.spice]
    write_lines $path {{Cw0 sense outp 1f} {Cw1 sense outp}}
    list [catch {cocap::tile::coupling $path sense} message] $message
} -match glob -result {1 {cocap::tile: */coupling_garbled.spice:2 is not a capacitor of two nodes and a value: Cw1 sense outp}}

test tile-coupling-value "a capacitor whose value is not a number fails" -body {
    set path [file join $folder coupling_value.spice]
    write_lines $path {{Cw0 sense outp 1x}}
    list [catch {cocap::tile::coupling $path sense} message] $message
} -match glob -result {1 {cocap::tile: */coupling_value.spice:1 has no capacitance in '1x'}}

test tile-coupling-missing "a missing or empty netlist fails" -body {
    set path [file join $folder coupling_empty.spice]
    write_lines $path {{* nothing}}
    list [catch {cocap::tile::coupling [file join $folder none.spice] sense} first] \
        [catch {cocap::tile::coupling $path sense} second] $second
} -match glob -result {1 1 {cocap::tile: */coupling_empty.spice holds no capacitor}}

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
} -result {1 {cocap::tile: size.tcl asks for 14 of cocap_switch and the block uses 16} 0}

test tile-garbled-size "a size.tcl that does not read fails" -body {
    tile_result -size [sizes_with garbled {{set count(cocap_switch}}]
} -match glob -result {1 {cocap::tile: */garbled.tcl does not read: *} 0}

test tile-no-counts "a size.tcl without leaf counts fails" -body {
    set path [file join $folder no_counts.tcl]
    write_lines $path {{set size(cm) 1e-12}}
    tile_result -size $path
} -match glob -result {1 {cocap::tile: */no_counts.tcl gives no leaf counts} 0}

test tile-unplaced "an instance that no band places fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with unplaced {band below {leaves xdriver*} above} {band above}]
} -result {1 {cocap::tile: the floorplan places no xdriver_p1, xdriver_m1, xdriver_p2, xdriver_m2, xdriver_p3 and 3 more} 0}

test tile-twice "an instance placed twice fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with twice {{leaves xdriver*}} {{leaves xdriver* xsource1}}]
} -result {1 {cocap::tile: xsource1 is placed twice by the floorplan} 0}

test tile-no-match "a pattern that matches nothing fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with no_match {xloop_bleed} {xloop_bleed xnothing*}]
} -result {1 {cocap::tile: the floorplan's 'xnothing*' matches no instance} 0}

test tile-bad-row "a row of an unknown kind fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with bad_row {{leaves xdriver*}} {{stack xdriver*}}]
} -result {1 {cocap::tile: the floorplan has a row of 'stack', not leaves, chain or caps} 0}

test tile-garbled-floorplan "a floorplan that does not read fails" -body {
    tile_result -size $sizes -floorplan [floorplan_with garbled_floorplan {band below {leaves xsink_sense_*}} {band below {leaves xsink_sense_*}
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
