lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

# Figures go to stdout only when all of them are worked out.
if {[catch {cocap::measure::main $argv} figures]} {
    puts stderr "measure [lindex $argv 0]: $figures"
    exit 1
}
puts $figures
