lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

if {[catch {cocap::verify frontend {*}$argv} message]} {
    puts stderr $message
    exit 1
}
