package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch draw]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set magic [list magic -dnull -noconsole -rcfile $magicrc]

proc without_timestamps {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^timestamp }]
}

# REDRAW EVERY LEAF
# The committed .mag files must be what their scripts draw, so each script
# runs again in a scratch folder and the two are compared line by line.
file copy [file join $root layout draw] $folder
foreach script [glob [file join $root layout draw cocap_*.tcl]] {
    set leaf [file rootname [file tail $script]]
    test draw-$leaf "layout/$leaf.mag is what its script draws" -setup {
        cd $folder
    } -body {
        exec {*}$magic [file join $folder draw $leaf.tcl] > $folder/$leaf.log 2>@1
        expr {[without_timestamps $folder/$leaf.mag] eq
              [without_timestamps [file join $root layout $leaf.mag]]}
    } -cleanup {
        cd $root
    } -result 1
}

test draw-find-nothing "looking for a layer that is not there fails" -body {
    set env(LAYOUT) [file join $root layout]
    set output [exec {*}$magic [file join $root tests cases find_nothing.tcl] 2>@1]
    regexp -line {^(caught|found): .*$} $output line
    set line
} -cleanup {
    unset env(LAYOUT)
} -result {caught: no metal2 in 0 0 1 1}

cleanupTests
