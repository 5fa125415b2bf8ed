package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set cases [file join $root tests cases]
set case_text [read_binary [file join $cases nodeset_operating_point.txt]]

# The error message of cocap::nodesets on TEXT, written to a scratch file
proc nodesets_of {text} {
    set path [file join [scratch nodeset] operating_point.raw]
    write_lines $path [list $text]
    if {[catch {cocap::nodesets $path} result]} {
        return [string map [list $path RAW] $result]
    }
    return $result
}

# RAW FILE
test nodeset-nodes "circuit nodes become nodesets, device nodes, net pieces, leaf nets and currents do not" -body {
    cocap::nodesets [file join $cases nodeset_operating_point.txt]
} -result ".nodeset v(vdd)=3.3\n.nodeset v(xdut.reference)=1.21573\n.nodeset v(outp)=1.210409\n"

test nodeset-leave "a node that matches a pattern to leave gets no nodeset" -body {
    cocap::nodesets [file join $cases nodeset_operating_point.txt] {xdut.* nothing}
} -result ".nodeset v(vdd)=3.3\n.nodeset v(outp)=1.210409\n"

test nodeset-missing "a missing raw file fails" -body {
    cocap::nodesets [file join [scratch nodeset_missing] operating_point.raw]
} -returnCodes error -match glob -result {nodesets: * is missing}

test nodeset-garbled-value "a value that is no number fails" -body {
    nodesets_of [string map {1.215730000000000e+00 1.2157x} $case_text]
} -result {nodesets: RAW has a garbled variable 1: '	1	v(xdut.reference)	voltage' '	1.2157x'}

test nodeset-short "a raw file with fewer values than variables fails" -body {
    nodesets_of [join [lrange [split [string trim $case_text] \n] 0 end-1] \n]
} -result {nodesets: RAW does not hold 8 variables and 8 values}

test nodeset-order "variables out of order fail" -body {
    nodesets_of [string map [list "\t1\tv(xdut" "\t7\tv(xdut"] $case_text]
} -result {nodesets: RAW has a garbled variable 1: '	7	v(xdut.reference)	voltage' '	1.215730000000000e+00'}

test nodeset-points "a raw file of a sweep fails" -body {
    nodesets_of [string map {{No. Points: 1} {No. Points: 2}} $case_text]
} -result {nodesets: RAW is not an ASCII raw file of one operating point}

test nodeset-binary "a raw file without the ASCII header fails" -body {
    nodesets_of "Title: * nodeset case\nBinary:\n"
} -result {nodesets: RAW is not an ASCII raw file of one operating point}

test nodeset-no-node "a raw file with no circuit node fails" -body {
    nodesets_of [string map {v(vdd) v(n.x1#di) v(xdut.reference) v(xdut.reference__a_1t0) v(outp) v(outp#bi)} $case_text]
} -result {nodesets: RAW holds no node voltage}

# OPERATING POINT RUN
# A divider of 1k over 2k from 3.3 V puts its middle at 2.2 V by hand, and
# the deck's .control section is left out of the run.
test nodeset-run "the operating point run of a deck's circuit gives its nodes as nodesets" -body {
    set folder [scratch nodeset_run]
    write_lines [file join $folder header.spice] {{* stand-in header} {.param vdd=3.3}}
    write_lines [file join $folder cells.spice] {{* no cells}}
    write_lines [file join $folder deck.sp] {{Divider} {vsupply top 0 {vdd}} {rtop top middle 1k} {rbottom middle 0 2k}
        {.control} {echo "never printed"} {.endc} {.end}}
    set environment [dict create SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice]]
    set path [cocap::operating_point divider $folder [file join $folder deck.sp] $environment]
    list [file tail $path] [read_binary $path] \
        [regexp {never printed} [read_binary [file join $folder operating_point.log]]]
} -result [list nodeset.spice ".nodeset v(top)=3.3\n.nodeset v(middle)=2.2\n" 0]

test nodeset-run-failure "an operating point run that ngspice refuses fails and names its log" -body {
    set folder [scratch nodeset_failure]
    write_lines [file join $folder header.spice] {{* stand-in header}}
    write_lines [file join $folder cells.spice] {{* no cells}}
    write_lines [file join $folder deck.sp] {{Broken} {xmissing a b no_such_cell} {.control} {.endc} {.end}}
    set environment [dict create SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice]]
    list [catch {cocap::operating_point broken $folder [file join $folder deck.sp] $environment} message] \
        [string match "broken bench: the operating point run failed: *operating_point.log" $message] \
        [file exists [file join $folder nodeset.spice]]
} -result {1 1 0}

test nodeset-run-no-circuit "a deck whose .control section comes first fails" -body {
    set folder [scratch nodeset_no_circuit]
    write_lines [file join $folder deck.sp] {{.control} {.endc} {.end}}
    cocap::operating_point empty $folder [file join $folder deck.sp] {}
} -returnCodes error -match glob -result {empty bench: * has no circuit before its .control section}

cleanupTests
