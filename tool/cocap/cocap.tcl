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

package provide cocap 0.1
