package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch check_lu_b]
set checks [file join $root checks run.py]
exec $python [file join $root tests cases checks lu_b_cases.py] $folder

# The status and text of the lu_b line that run.py prints for CASE
proc lu_b {case} {
    catch {exec $::python $::checks [file join $::folder $case.gds] 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^\S+\s+lu_b\s+(\S+)\s+(.*)$} $line -> status text]} {
            return [list $status $text]
        }
    }
    return [list none $output]
}

# The status and the largest distance in um
proc figure {case} {
    lassign [lu_b $case] status text
    if {![regexp {largest distance ([0-9.]+) um} $text -> distance]} {
        return [list $status $text]
    }
    return [list $status $distance]
}

# AT THE LIMIT
test lu_b-axis-inside "N+ 19.990 um square to its tie passes" -body {
    figure axis_19990
} -result {pass 19.990}

test lu_b-axis-over "N+ 20.010 um square to its tie fails" -body {
    figure axis_20010
} -result {fail 20.010}

test lu_b-diagonal-inside "N+ 19.990 um off the tie's corner on a 3-4-5 line passes" -body {
    figure diagonal_19990
} -result {pass 19.990}

test lu_b-diagonal-over "N+ 20.010 um off the tie's corner on a 3-4-5 line fails" -body {
    figure diagonal_20010
} -result {fail 20.010}

test lu_b-diagonal45-inside "N+ 19.990 um off the tie's corner at 45 degrees passes" -body {
    figure diagonal45_19990
} -result {pass 19.990}

test lu_b-diagonal45-over "N+ 20.010 um off the tie's corner at 45 degrees fails" -body {
    figure diagonal45_20010
} -result {fail 20.010}

test lu_b-over-place "a failure names the farthest point" -body {
    lindex [lu_b diagonal_20010] 1
} -match glob -result {largest distance 20.010 um from N+ at (14.006, 18.008)*over the limit*}

# UNEQUAL AREAS IN BOTH ORDERS
test lu_b-order-near-first "the area 15 um away wins when drawn second, on the left" -body {
    lu_b order_near_first
} -match glob -result {pass {largest distance 15.000 um from N+ at (-15.000, *}}

test lu_b-order-far-first "the area 15 um away wins when drawn first, on the right" -body {
    lu_b order_far_first
} -match glob -result {pass {largest distance 15.000 um from N+ at (17.000, *}}

# INSIDE THE AREA
# The point (16, y) is 14 um across and y - 2 up from the corners (2, 2) and
# (30, 2) and 30 - y below the third tie. 14^2 + (y - 2)^2 = (30 - y)^2 gives
# y = 12.5 and 17.5 um from all three.
test lu_b-between "the farthest point lies inside the area between three ties" -body {
    lu_b between
} -match glob -result {pass {largest distance 17.500 um from N+ at (16.000, 12.500)*}}

# HAND MEASUREMENT
# The tie spans (0, 0) to (3, 2) and the N+ box (10, 7) to (14.5, 11.25). The
# farthest N+ point is the corner (14.5, 11.25) and its nearest tie point the
# corner (3, 2), so the distance is sqrt(11.5^2 + 9.25^2) = 14.7585 um.
test lu_b-hand "the distance of two boxes' corners against the hand figure" -body {
    lassign [figure hand] status distance
    list $status [expr {abs($distance - sqrt(11.5 ** 2 + 9.25 ** 2)) <= 0.002}]
} -result {pass 1}

# WELLS AND CONTACTS
test lu_b-nwell "N+ and contacted p+ inside an NWell are neither area nor tie" -body {
    figure nwell
} -result {pass 5.000}

test lu_b-no-cont "p+ without a contact is no tie" -body {
    figure no_cont
} -result {pass 18.000}

test lu_b-no-nplus "a cell without N+ outside a well is n/a" -body {
    lu_b no_nplus
} -result {n/a {no N+ area outside a well}}

test lu_b-no-tie "N+ with no substrate tie at all fails" -body {
    lu_b no_tie
} -match glob -result {fail {no substrate tie for 1 N+ area outside a well, the first at (0.000, 0.000) to (5.000, 2.000)}}

# INPUTS THAT CANNOT BE READ
test lu_b-missing "a missing GDS fails" -body {
    run $python $checks $folder/none.gds
} -match glob -result {1 {*all*fail*none.gds is missing}}

test lu_b-empty "an empty GDS fails" -body {
    close [open $folder/empty.gds w]
    run $python $checks $folder/empty.gds
} -match glob -result {1 {*all*fail*empty.gds is empty}}

test lu_b-garbled "a garbled GDS fails" -body {
    write_lines $folder/garbled.gds {"this is not a stream file"}
    run $python $checks $folder/garbled.gds
} -match glob -result {1 {*all*fail*garbled.gds cannot be read*}}

cleanupTests
