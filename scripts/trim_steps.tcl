lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

if {[catch {cocap::trim::trim_steps {*}$argv} result]} {
    puts stderr $result
    exit 1
}
puts [cocap::trim::steps_text $result]
exit [expr {![dict get $result within]}]
