lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require cocap

# The bench command that runs: trim, pump, or a deck of the front end
set block [lindex $argv 0]
set names [list trim pump {*}$cocap::measure::benches]
if {$block ni $names} {
    puts stderr "bench: give [join $names {, }], not '$block'"
    exit 1
}

# Figures go to stdout only when the whole run has been read.
set environment [dict create]
foreach name [array names env SIGNOFF_*] {
    dict set environment $name $env($name)
}
if {$block in $cocap::measure::benches} {
    set command [list cocap::measure::bench $environment $block]
} else {
    set command [list cocap::${block}::bench $environment]
}
if {[catch {{*}$command {*}[lrange $argv 1 end]} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
