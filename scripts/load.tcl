lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

# Figures go to stdout only when the whole run has been read.
set environment [dict create]
foreach name [array names env SIGNOFF_*] {
    dict set environment $name $env($name)
}
if {[catch {cocap::pump::bench $environment {*}$argv} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
