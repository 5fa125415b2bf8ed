source [file join [file dirname [file dirname [file normalize [info script]]]] benches offset study.tcl]

# The report goes to stdout and beside the runs, the results as a Tcl dict
# beside them.
if {[catch {offset_study::study {*}$argv} results]} {
    puts stderr $results
    exit 1
}
set out [dict get $results options -out]
set text [offset_study::report $results]
offset_study::write_text [file join $out report.md] $text
offset_study::write_text [file join $out results.tcl] "set results [list $results]\n"
puts -nonewline $text
