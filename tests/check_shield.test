package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch check_shield]
exec $python [file join $root tests cases checks shield_cases.py] $folder
set checks [file join $root checks run.py]

# The shield line of one case, as its status and text
proc shield {name} {
    catch {exec $::python $::checks --shield sense [file join $::folder shield_$name.gds] 2>@1} output
    foreach line [split $output \n] {
        if {[lindex $line 1] eq "shield"} {
            return [list [lindex $line 2] [join [lrange $line 3 end]]]
        }
    }
    return [list none $output]
}

test shield-drawn "a wire over a vss plate 0.15 um past both sides passes" -body {
    shield drawn
} -result {pass {unshielded on Metal3 and above: sense 0.000 um of 19.7 um}}

test shield-margin "a plate 0.149 um past the sides leaves the whole wire unshielded" -body {
    shield margin_past
} -result {fail {unshielded on Metal3 and above: sense 19.700 um of 19.7 um; sense on Metal3 at (0.000, 0.000) to (20.000, 0.300) has 19.700 um unshielded}}

test shield-cut "a plate cut for 1 um under the wire fails by 1 um" -body {
    shield plate_cut
} -result {fail {unshielded on Metal3 and above: sense 1.000 um of 19.7 um; sense on Metal3 at (0.000, 0.000) to (20.000, 0.300) has 1.000 um unshielded}}

# Cuts of 0.5 and 1 um, the shorter one first and last
test shield-both-orders "two cuts add up in either order" -body {
    list [shield cuts_short_first] [shield cuts_short_last]
} -result [lrepeat 2 {fail {unshielded on Metal3 and above: sense 1.500 um of 19.7 um; sense on Metal3 at (0.000, 0.000) to (20.000, 0.300) has 1.500 um unshielded}}]

test shield-other-net "a plate on another net does not shield" -body {
    lindex [shield plate_other_net] 1
} -match glob -result {*sense 19.700 um of 19.7 um*}

test shield-low-metal "a wire on Metal2 in the top cell fails" -body {
    shield metal2_run
} -result {fail {unshielded on Metal3 and above: sense 0.000 um of 0.0 um; sense runs on Metal2 at (0.000, 0.000) to (20.000, 0.300)}}

test shield-pin "the 0.3 um around a leaf's pin counts as covered, and 0.1 um more does not" -body {
    list [shield pin_clear] [lindex [shield pin_short] 0] [regexp -inline {sense [0-9.]+ um of} [lindex [shield pin_short] 1]]
} -result {{pass {unshielded on Metal3 and above: sense 0.000 um of 20.3 um}} fail {{sense 0.100 um of}}}

test shield-capacitor "a capacitor plate of the net over MIM is not wiring" -body {
    shield capacitor
} -result {pass {unshielded on Metal3 and above: sense 0.000 um of 19.7 um}}

# The wire's centre line runs from 0.15 to 19.85 um. The plate is cut from
# 8.0 to 9.25 um, 1.25 um, and from 19.8 um on, which leaves 19.85 - 19.8 =
# 0.05 um of the line, 1.30 um in all.
test shield-hand "the unshielded length against the case's own coordinates" -body {
    regexp -inline {sense [0-9.]+ um of [0-9.]+ um} [lindex [shield hand] 1]
} -result {{sense 1.300 um of 19.7 um}}

test shield-no-nets "a cell without the shielded net or without vss fails" -body {
    list [shield no_sense] [shield no_vss]
} -result {{fail {no net sense among the top cell's labels}} {fail {no net vss among the top cell's labels}}}

cleanupTests
