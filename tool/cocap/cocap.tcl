package require Tcl 8.6
package require cmdline
package require json::write
package require json
package require math::statistics

namespace eval cocap {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kit ihp-sg13g2
}

source [file join [file dirname [info script]] units.tcl]
source [file join [file dirname [info script]] tables.tcl]
source [file join [file dirname [info script]] frontend.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] offset.tcl]
source [file join [file dirname [info script]] stress.tcl]
source [file join [file dirname [info script]] tile.tcl]
source [file join [file dirname [info script]] route.tcl]
source [file join [file dirname [info script]] verify.tcl]

# OPTIONS
# Each option is given as a dict of name {unit default}. Units are those of
# cocap::value, and a unit of "" takes the value as a word.
proc cocap::options {command arguments spec} {
    set names {}
    foreach {name entry} $spec {
        lappend names $name.arg
    }
    set values [dict create]
    while {[set status [cmdline::getopt arguments $names option value]] > 0} {
        if {[dict exists $values $option]} {
            error "$command: -$option is given twice" {} {COCAP OPTION}
        }
        dict set values $option $value
    }
    if {$status < 0} {
        error "$command: $value" {} {COCAP OPTION}
    }
    if {[llength $arguments]} {
        error "$command: unexpected argument '[lindex $arguments 0]'" {} {COCAP OPTION}
    }
    set result [dict create]
    foreach {name entry} $spec {
        lassign $entry unit default
        set text [expr {[dict exists $values $name] ? [dict get $values $name] : $default}]
        # An option without a default stays empty until it is given
        if {$unit eq "" || ($text eq "" && ![dict exists $values $name])} {
            dict set result $name $text
        } else {
            dict set result $name [value $text $unit "$command -$name"]
        }
    }
    return $result
}

# KIT
# Tables, leaves and models are for one kit, which must be installed here.
proc cocap::kit {name} {
    variable kit
    global env
    set pdks [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$pdks eq "" || ![file isdirectory [file join $pdks $name]]} {
        error "the kit '$name' is not installed under PDK_ROOT ([expr {$pdks eq {} ? {unset} : $pdks}])" {} {COCAP KIT}
    }
    if {$name ne $kit} {
        error "cocap sizes for $kit only, not for '$name'" {} {COCAP KIT}
    }
    return [file join $pdks $name]
}

# SIZE
proc cocap::size {block args} {
    switch -- $block {
        frontend {
            return [frontend::size {*}$args]
        }
        pump {
            return [pump::size {*}$args]
        }
        default {
            error "cocap::size: no block '$block', only frontend and pump" {} {COCAP OPTION}
        }
    }
}

# BLOCK FILES
# A block is a list of instances, each a name, a leaf and its pins. The
# tool counts its leaves from the same list that it writes, so that
# size.tcl and the netlist cannot disagree.
proc cocap::leaf_counts {instances} {
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [lindex $instance 1]
    }
    return $counts
}

proc cocap::subckt {cell ports instances command} {
    set lines [list "* $cell, written by $command, do not edit" ""]
    lappend lines ".subckt $cell $ports"
    foreach instance $instances {
        lassign $instance name leaf pins
        lappend lines "$name [join $pins] $leaf"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# FILES is a list of names and texts. Every file is written to a temporary
# name first, so a failure leaves the previous results or none, never half.
proc cocap::write_files {folder files} {
    file mkdir $folder
    foreach {name text} $files {
        write_text [file join $folder $name.partial] $text
    }
    foreach {name text} $files {
        file rename -force [file join $folder $name.partial] [file join $folder $name]
    }
}

# BENCH COMMANDS
# The SIGNOFF_ variables NAMES must be set, SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST among them, and the run folder, the header, the netlist
# and every file of PATHS must exist, or BENCH fails.
proc cocap::bench_inputs {bench environment names paths} {
    foreach name $names {
        if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
            error "$bench bench: $name is not set" {} {COCAP BENCH}
        }
    }
    set folder [dict get $environment SIGNOFF_DIR]
    if {![file isdirectory $folder]} {
        error "$bench bench: the run folder $folder is missing" {} {COCAP BENCH}
    }
    foreach path [concat $paths [dict get $environment SIGNOFF_HEADER] [dict get $environment SIGNOFF_NETLIST]] {
        if {![file isfile $path]} {
            error "$bench bench: $path is missing" {} {COCAP BENCH}
        }
    }
}

# signoff runs some benches as commands, which put the deck behind its
# header and netlist, with LINES between them and the deck's body, and run
# ngspice once in the run folder, where the deck finds the files that the
# command wrote there. Gives the log's path.
proc cocap::run_deck {bench folder deck environment {lines {}}} {
    write_text [file join $folder run.sp] [deck_text $deck $environment $lines]
    run_ngspice $bench $folder run ngspice
}

# The deck's title, the header and the netlist, LINES and the deck's body up
# to its line LAST
proc cocap::deck_text {deck environment lines {last end}} {
    set deck_lines [split [read_text $deck] \n]
    set text [lindex $deck_lines 0]\n
    append text ".include [dict get $environment SIGNOFF_HEADER]\n"
    append text ".include [dict get $environment SIGNOFF_NETLIST]\n"
    foreach line $lines {
        append text $line\n
    }
    append text [string map [list {$ROOT} $cocap::root] [join [lrange $deck_lines 1 $last] \n]]
    return $text
}

# ngspice on NAME.sp in FOLDER, logged to NAME.log. Gives the log's path.
proc cocap::run_ngspice {bench folder name what} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "$bench bench: $what failed: [lindex [split [string trim $message] \n] end], see $log" {} {COCAP BENCH}
    }
    return $log
}

# The trim pins and their inverters' outputs, which follow a bench's code.
# Seeded with another code's levels, the operating point of the extracted
# block at mos_tt failed in a probe and went on to gmin stepping.
namespace eval cocap {
    variable code_nodes {trim? xdut.trim?_b}
}

# OPERATING POINT START
# On the extracted block Newton fails from ngspice's default start, and the
# gmin stepping after it takes about two thirds of a 2 us transient. A bench
# command therefore solves the operating point of the deck's circuit once,
# and the deck's own runs start each operating point from it as .nodeset
# lines. A nodeset only seeds Newton, so every run still solves its own
# operating point to the usual tolerances. Nodes that match a pattern of
# LEAVE get no nodeset. A deck whose parameter puts the circuit into a
# second state names it in SWITCH as the parameter and its value there. The
# point is then solved in that state too, and each nodeset follows the
# parameter. Gives the nodeset file's path.
proc cocap::operating_point {bench folder deck environment {leave {}} {switch {}}} {
    set text [nodesets [solve_point $bench $folder $deck $environment operating_point] $leave]
    if {[llength $switch]} {
        lassign $switch parameter value
        set raw [solve_point $bench $folder $deck $environment operating_point_$parameter \
            [list "alterparam $parameter = $value" reset]]
        set text [switched_nodesets $parameter $value $text [nodesets $raw $leave]]
    }
    set path [file join $folder nodeset.spice]
    write_text $path $text
    return $path
}

# The operating point of the deck's circuit, after the control lines
# BEFORE, in the ASCII raw file NAME.raw of the run folder. Gives its path.
proc cocap::solve_point {bench folder deck environment name {before {}}} {
    set end [lsearch -regexp [split [read_text $deck] \n] {^\s*\.control}]
    if {$end < 1} {
        error "$bench bench: $deck has no circuit before its .control section" {} {COCAP BENCH}
    }
    set text [deck_text $deck $environment {} [expr {$end - 1}]]\n
    # The run goes straight to gmin stepping, as the direct Newton attempt
    # fails on the extracted block after itl1 iterations.
    append text ".option noopiter\n"
    append text ".control\nset num_threads=1\n"
    foreach line $before {
        append text $line\n
    }
    append text "op\nset filetype=ascii\nwrite $name.raw\n.endc\n.end\n"
    write_text [file join $folder $name.sp] $text

    set raw [file join $folder $name.raw]
    file delete $raw
    run_ngspice $bench $folder $name "the operating point run"
    return $raw
}

# The nodesets OFF and ON, as cocap::nodesets gives them, of the same nodes
# in two states, merged into nodesets that take ON's value where PARAMETER
# equals VALUE and OFF's elsewhere
proc cocap::switched_nodesets {parameter value off on} {
    foreach name {off on} {
        set values($name) [dict create]
        foreach line [split [string trim [set $name]] \n] {
            if {![regexp {^\.nodeset v\(([^()\s]+)\)=(\S+)$} $line -> node level] || ![string is double -strict $level]} {
                error "nodesets: '$line' is not a nodeset line" {} {COCAP INPUT}
            }
            dict set values($name) $node $level
        }
    }
    if {[lsort [dict keys $values(off)]] ne [lsort [dict keys $values(on)]]} {
        error "nodesets: the two states of $parameter do not have the same nodes" {} {COCAP INPUT}
    }
    set result ""
    dict for {node level} $values(off) {
        append result ".nodeset v($node)=\{$parameter == $value ? [dict get $values(on) $node] : $level\}\n"
    }
    return $result
}

# The variables of an ASCII raw file of one operating point, as a list of
# name, type and value for each. CALLER starts each error message.
proc cocap::raw_point {path {caller nodesets}} {
    if {[catch {read_text $path} text]} {
        error "$caller: $path is missing" {} {COCAP INPUT}
    }
    set lines [split [string trimright $text] \n]
    set count_line [lsearch -inline -glob $lines {No. Variables:*}]
    set points_line [lsearch -inline -glob $lines {No. Points:*}]
    set start [lsearch -exact $lines Variables:]
    set values_at [lsearch -exact $lines Values:]
    if {![regexp {^No. Variables:\s*(\d+)$} $count_line -> count]
        || ![regexp {^No. Points:\s*1$} $points_line] || $start < 0 || $values_at < 0} {
        error "$caller: $path is not an ASCII raw file of one operating point" {} {COCAP INPUT}
    }
    set names [lrange $lines $start+1 $start+$count]
    set values [lrange $lines $values_at+1 $values_at+$count]
    if {[llength $values] != $count || $values_at != $start + $count + 1} {
        error "$caller: $path does not hold $count variables and $count values" {} {COCAP INPUT}
    }
    set result {}
    set index -1
    foreach name_line $names value_line $values {
        incr index
        set words [regexp -all -inline {\S+} $name_line]
        set value_words [regexp -all -inline {\S+} $value_line]
        set value [lindex $value_words end]
        if {[llength $words] != 3 || [lindex $words 0] != $index
            || [llength $value_words] != ($index == 0 ? 2 : 1) || ![string is double -strict $value]} {
            error "$caller: $path has a garbled variable $index: '$name_line' '$value_line'" {} {COCAP INPUT}
        }
        lappend result [list [lindex $words 1] [lindex $words 2] $value]
    }
    return $result
}

# The .nodeset lines of an ASCII raw file of one operating point, without
# the nodes that match a pattern of LEAVE. Only the nets that the deck and
# the block name at their own level get one. Nodes inside devices, the
# pieces of an extracted net, the nets inside the leaves (two levels down
# in the schematic, net_ and the coordinates in the layout) are left out.
# ngspice checks every node against every nodeset at each load of an
# operating point, so each nodeset costs time, and these nodes follow the
# named nets within a few steps.
proc cocap::nodesets {path {leave {}}} {
    set result ""
    foreach variable [raw_point $path] {
        lassign $variable name type value
        if {$type ne "voltage" || ![regexp {^v\((.+)\)$} $name -> node]
            || [string match n.* $node] || [string first # $node] >= 0 || [string first __ $node] >= 0
            || [string match *.*.* $node] || [regexp {(^|\.)net_[0-9_]+$} $node]} {
            continue
        }
        if {[lsearch -exact [lmap pattern $leave {string match $pattern $node}] 1] >= 0} {
            continue
        }
        append result ".nodeset v($node)=[format %.9g $value]\n"
    }
    if {$result eq ""} {
        error "nodesets: $path holds no node voltage" {} {COCAP INPUT}
    }
    return $result
}

proc cocap::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cocap::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

package provide cocap 0.1
