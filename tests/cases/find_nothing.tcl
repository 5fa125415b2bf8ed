source [file join $env(LAYOUT) draw leaf.tcl]
leaf_start find_nothing
leaf_paint metal1 0 0 1 1
if {[catch {leaf_find metal2 0 0 1 1} message]} {
    puts "caught: $message"
} else {
    puts "found: $message"
}
quit -noprompt
