lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap
cocap::size {*}$argv
