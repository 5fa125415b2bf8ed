package require Tcl 8.6
package require cmdline
package require json::write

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
    set deck_lines [split [read_text $deck] \n]
    set text [lindex $deck_lines 0]\n
    append text ".include [dict get $environment SIGNOFF_HEADER]\n"
    append text ".include [dict get $environment SIGNOFF_NETLIST]\n"
    foreach line $lines {
        append text $line\n
    }
    append text [string map [list {$ROOT} $cocap::root] [join [lrange $deck_lines 1 end] \n]]
    write_text [file join $folder run.sp] $text

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp > $log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "$bench bench: ngspice failed: [lindex [split [string trim $message] \n] end], see $log" {} {COCAP BENCH}
    }
    return $log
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
