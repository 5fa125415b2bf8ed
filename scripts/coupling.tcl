lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

# The quiet nets' largest couplings in an extracted netlist, in fF
set usage "usage: tclsh scripts/coupling.tcl NETLIST \[COUNT\]"
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 1
}
lassign $argv path count
if {$count eq ""} {
    set count 5
}
if {![string is integer -strict $count] || $count <= 0} {
    puts stderr $usage
    exit 1
}
if {[catch {cocap::tile::coupling $path $cocap::tile::quiet} sums]} {
    puts stderr $sums
    exit 1
}
puts [format "%-16s %-16s %9s" Net Other C_fF]
dict for {net others} $sums {
    foreach entry [lrange $others 0 $count-1] {
        lassign $entry other value
        puts [format "%-16s %-16s %9.2f" $net $other [expr {$value * 1e15}]]
    }
}
