package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# STAND-IN RUNS
# The search runs on a stand-in deck whose output crosses zero at NULL.
# Returns the code that the search reports, or the first error line.
proc search {null {deck trim_stand_in.sp}} {
    set folder [scratch trim_search]
    set text [read_binary [file join $::root tests cases $deck]]
    set text [string map [list NULL $null BENCHES [file join $::root benches]] $text]
    write_lines [file join $folder deck.sp] [list $text]
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output
    if {[regexp -line {^Error.*$} $output error]} {
        return $error
    }
    if {![regexp -line {^trim code (\d+)$} $output - code]} {
        return "no code"
    }
    return $code
}

test trim-nearer-below "a null just below the middle of two codes takes the lower one" -body {
    search 13.45
} -result 13

test trim-nearer-above "a null just above the middle of two codes takes the upper one" -body {
    search 13.55
} -result 14

test trim-exact "a null on a code takes that code" -body {
    search 22
} -result 22

test trim-bottom "a null below the bank ends at code 0" -body {
    list [search -5] [search 0.4] [search 0.6]
} -result {0 0 1}

test trim-top "a null above the bank ends at code 31" -body {
    list [search 40] [search 30.6] [search 30.4]
} -result {31 31 30}

test trim-carry "nulls beside the carries give the codes on either side" -body {
    list [search 15.4] [search 15.6] [search 7.6] [search 23.4]
} -result {15 16 8 23}

test trim-missing-output "a deck without the outputs gives an ngspice error, which voids the run" -body {
    string match "Error*" [search 13 trim_no_output.sp]
} -result 1

cleanupTests
