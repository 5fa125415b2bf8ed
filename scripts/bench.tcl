lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

# The block whose bench command runs, trim or pump
set block [lindex $argv 0]
if {$block ni {trim pump}} {
    puts stderr "bench: give trim or pump, not '$block'"
    exit 1
}

# Figures go to stdout only when the whole run has been read.
set environment [dict create]
foreach name [array names env SIGNOFF_*] {
    dict set environment $name $env($name)
}
if {[catch {cocap::${block}::bench $environment {*}[lrange $argv 1 end]} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
