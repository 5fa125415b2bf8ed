package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# The reason why the patch at PATH cannot plant its fault in the project,
# or "" when it applies cleanly
proc patch_problem {path} {
    if {![file isfile $path]} {
        return "[file tail $path] is missing"
    }
    set channel [open $path]
    set first [gets $channel]
    close $channel
    if {![string match "Deliberate test bug*" $first]} {
        return "[file tail $path] does not begin by saying that it is a deliberate test bug"
    }
    if {[catch {exec patch --dry-run --batch --forward --fuzz=0 -p1 -d $::root -i $path 2>@1} output]} {
        return "[file tail $path] does not apply: [lindex [split [string trim $output] \n] end]"
    }
    if {[regexp {offset} $output]} {
        return "[file tail $path] applies only at an offset: [string trim $output]"
    }
    return ""
}

# The patches that the configurations' faults name
proc fault_patches {} {
    set patches {}
    foreach config [glob -directory [file join $::root signoff] *.toml] {
        foreach line [split [read_binary $config] \n] {
            if {[regexp {^patch = "([^"]+)"$} $line -> patch]} {
                lappend patches $patch
            }
        }
    }
    lsort $patches
}

test faults-listed "every patch under tests/faults is a fault of a configuration, and each named one exists" -body {
    set committed [lmap path [glob -directory [file join $root tests faults] *.patch] {
        string cat tests/faults/ [file tail $path]
    }]
    list [lsort $committed] [lmap patch [fault_patches] {expr {[file isfile [file join $root $patch]] ? "" : $patch}}]
} -result [list [lsort {tests/faults/droop_term.patch tests/faults/guard_ring.patch tests/faults/msb_open.patch tests/faults/ports_swapped.patch}] {{} {} {} {}}]

test faults-apply "each fault's patch says what it is and applies cleanly to the project" -body {
    lmap patch [fault_patches] {patch_problem [file join $root $patch]}
} -result {{} {} {} {}}

# Copies of msb_open whose context line no longer matches the tiler, whose
# hunk is given 28 lines too early, and without its first lines, and one
# that is not there
test faults-stale "a stale patch, a moved one, one without its statement and a missing one are refused" -body {
    set folder [scratch faults]
    set text [read_binary [file join $root tests faults msb_open.patch]]
    set stale [file join $folder stale.patch]
    write_lines $stale [list [string map {{# Bottom plate on the margin} {# Bottom plate at the margin}} $text]]
    set moved [file join $folder moved.patch]
    write_lines $moved [list [regsub {@@ -(\d+),} $text {@@ -600,}]]
    set bare [file join $folder bare.patch]
    write_lines $bare [list [join [lrange [split $text \n] 4 end] \n]]
    list [string match "stale.patch does not apply: *" [patch_problem $stale]] \
        [string match "moved.patch applies only at an offset: *" [patch_problem $moved]] [patch_problem $bare] \
        [patch_problem [file join $folder none.patch]]
} -result {1 1 {bare.patch does not begin by saying that it is a deliberate test bug} {none.patch is missing}}
