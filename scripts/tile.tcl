lappend auto_path [file join [pwd] tool]
package require cocap

# Magic goes on after an error in a script, so the run ends here with a
# non-zero exit that make sees.
if {[catch {cocap::tile frontend {*}[expr {[info exists env(TILE_OPTIONS)] ? $env(TILE_OPTIONS) : ""}]} message]} {
    puts stderr "tile: $message"
    exit 1
}
puts "tile: wrote $message"
quit -noprompt
