package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch check_guard_ring]
exec $python [file join $root tests cases checks guard_ring_cases.py] $folder
set checks [file join $root checks run.py]

# The guard_ring line of one case, as its status and text
proc guard_ring {name} {
    set code [catch {exec $::python $::checks --pair sense,reference_input \
        [file join $::folder guard_ring_$name.gds] 2>@1} output]
    foreach line [split $output \n] {
        if {[lindex $line 1] eq "guard_ring"} {
            return [list [lindex $line 2] [join [lrange $line 3 end]]]
        }
    }
    return [list none $output]
}

test guard-ring-drawn "a pair drawn as the leaf passes with its figures" -body {
    guard_ring drawn
} -result {pass {1 row of pair diffusion, each in an n+ ring on vdd and a p+ ring on vss, smallest ring width 0.500 um, n+ ring at most 0.900 um from the diffusion inside, p+ ring at most 1.320 um from the n+ ring}}

test guard-ring-outer-open "a one-via gap in the p+ ring fails with its place" -body {
    guard_ring outer_open
} -result {fail {guard ring: p+ ring around the pair device at (0.000, 0.000) to (10.000, 5.000) is open at (12.720, 2.000) to (13.220, 2.190)}}

test guard-ring-inner-open "a one-via gap in the n+ ring fails with its place" -body {
    guard_ring inner_open
} -result {fail {guard ring: n+ ring around the pair device at (0.000, 0.000) to (10.000, 5.000) is open at (10.900, 2.000) to (11.400, 2.190)}}

test guard-ring-no-outer "a pair without its p+ ring fails" -body {
    guard_ring no_outer
} -result {fail {guard ring: no p+ ring around the n+ ring of the pair device at (0.000, 0.000) to (10.000, 5.000)}}

test guard-ring-inner-gap "the n+ ring at the drawn 0.9 um passes and at 0.91 um fails" -body {
    list [lindex [guard_ring inner_at_limit] 0] [guard_ring inner_past]
} -result {pass {fail {guard ring: an n+ ring lies 0.910 um from the diffusion inside it, past 0.9 um}}}

test guard-ring-outer-gap "the p+ ring at the drawn 1.32 um passes and at 1.33 um fails" -body {
    list [lindex [guard_ring outer_at_limit] 0] [guard_ring outer_past]
} -result {pass {fail {guard ring: a p+ ring lies 1.330 um from its n+ ring, past 1.32 um}}}

test guard-ring-width "a ring of the drawn 0.5 um passes and one of 0.49 um fails" -body {
    list [lindex [guard_ring width_at_limit] 0] [guard_ring width_past]
} -result {pass {fail {guard ring: a ring narrows to 0.490 um, under the drawn 0.5 um}}}

test guard-ring-nets "rings on the other supply fail" -body {
    list [guard_ring well_on_vss] [guard_ring substrate_on_vdd]
} -result {{fail {guard ring: n+ ring around the pair device at (0.000, 0.000) to (10.000, 5.000) is on vss, not vdd}} {fail {guard ring: p+ ring around the pair device at (0.000, 0.000) to (10.000, 5.000) is on vdd, not vss}}}

test guard-ring-no-pair "input nets that reach no pmos gate, and no input nets at all, fail" -body {
    list [guard_ring no_pair_gate] [guard_ring no_labels]
} -result {{fail {no pmos gate on sense or reference_input}} {fail {no net sense, reference_input among the top cell's labels}}}

# Two pairs 40 um apart with rings of 0.5 and 0.6 um, and n+ gaps of 0.8
# and 0.6 um, each with the smaller one first and last
test guard-ring-both-orders "the narrowest ring and the widest gap are found in either order" -body {
    lmap name {two_narrow_first two_narrow_last two_far_first two_far_last} {
        regexp -inline {smallest ring width [0-9.]+ um, n\+ ring at most [0-9.]+ um} [lindex [guard_ring $name] 1]
    }
} -result {{{smallest ring width 0.500 um, n+ ring at most 0.900 um}} {{smallest ring width 0.500 um, n+ ring at most 0.900 um}} {{smallest ring width 0.500 um, n+ ring at most 0.800 um}} {{smallest ring width 0.500 um, n+ ring at most 0.800 um}}}

# The case draws the n+ ring as the outline from (-1.45, -1.45) to
# (11.45, 6.45) less the one from (-0.9, -0.9) to (10.9, 5.9), so each side
# is 11.45 - 10.9 = 0.55 um wide, and the p+ ring 0.65 um wide. The row sits
# 0.9 um inside the n+ ring on every side.
test guard-ring-hand "the ring width and gap against the case's own coordinates" -body {
    guard_ring width_hand
} -result {pass {1 row of pair diffusion, each in an n+ ring on vdd and a p+ ring on vss, smallest ring width 0.550 um, n+ ring at most 0.900 um from the diffusion inside, p+ ring at most 1.320 um from the n+ ring}}

test guard-ring-not-asked "a cell without input nets has nothing to judge" -body {
    catch {exec $python $checks [file join $folder guard_ring_drawn.gds]} output
    regexp -inline {guard_ring +n/a +[^\n]*} $output
} -result {{guard_ring   n/a   no input pair nets are given for this cell}}

cleanupTests
