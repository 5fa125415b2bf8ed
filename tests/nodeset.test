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

# TWO STATES
# The states are given in different orders, and the result follows OFF's.
test nodeset-switched "the nodesets of two states follow the parameter" -body {
    cocap::switched_nodesets hold 1 ".nodeset v(a)=1\n.nodeset v(xdut.b)=2\n" ".nodeset v(xdut.b)=5\n.nodeset v(a)=4\n"
} -result ".nodeset v(a)=\{hold == 1 ? 4 : 1\}\n.nodeset v(xdut.b)=\{hold == 1 ? 5 : 2\}\n"

test nodeset-switched-nodes "a node that only one state has fails, in either state" -body {
    list [catch {cocap::switched_nodesets hold 1 ".nodeset v(a)=1\n.nodeset v(b)=2" ".nodeset v(a)=4"} first] $first \
        [catch {cocap::switched_nodesets hold 1 ".nodeset v(a)=1" ".nodeset v(a)=4\n.nodeset v(b)=5"} second] $second
} -result {1 {nodesets: the two states of hold do not have the same nodes} 1 {nodesets: the two states of hold do not have the same nodes}}

test nodeset-switched-garbled "a line that is no nodeset fails" -body {
    list [catch {cocap::switched_nodesets hold 1 ".nodeset v(a)=1" ".nodeset v(a)=4x"} message] $message
} -result {1 {nodesets: '.nodeset v(a)=4x' is not a nodeset line}}

# The divider's supply doubles at hold = 1, so its middle lies at 2.2 V and
# at 4.4 V by hand. hold also forces the latch's set node low or high. In
# the same latch without that force, whose two stable states the nodesets
# pick, the operating point then takes the state of its hold.
test nodeset-switched-run "the operating point runs of two states give nodesets that ngspice follows" -body {
    set folder [scratch nodeset_switched]
    write_lines [file join $folder header.spice] {{* stand-in header} {.param vdd=3.3}}
    write_lines [file join $folder cells.spice] {{* no cells}}
    write_lines [file join $folder deck.sp] {{Divider and latch} {.param hold=0} {vsupply top 0 {vdd * (1 + hold)}}
        {rtop top middle 1k} {rbottom middle 0 2k}
        {bset set 0 v = 0.5 + 0.5 * tanh(20 * (0.5 - v(reset)) + 40 * (hold - 0.5))} {breset reset 0 v = 0.5 + 0.5 * tanh(20 * (0.5 - v(set)))}
        {rset set 0 1k} {rreset reset 0 1k} {.control} {.endc} {.end}}
    set environment [dict create SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice]]
    set path [cocap::operating_point divider $folder [file join $folder deck.sp] $environment {} {hold 1}]
    set nodesets [read_binary $path]
    set levels {}
    foreach hold {0 1} {
        write_lines [file join $folder latch.sp] [list {Latch} ".param hold=$hold" ".include $path" {vsupply top 0 {3.3 * (1 + hold)}} \
            {rtop top middle 1k} {rbottom middle 0 2k} \
            {bset set 0 v = 0.5 + 0.5 * tanh(20 * (0.5 - v(reset)))} {breset reset 0 v = 0.5 + 0.5 * tanh(20 * (0.5 - v(set)))} \
            {rset set 0 1k} {rreset reset 0 1k} {.control} {op} {echo "set $&v(set)"} {.endc} {.end}]
        catch {exec ngspice -b [file join $folder latch.sp] 2>@1} log
        regexp -line {^set (\S+)$} $log -> level
        lappend levels [expr {round($level)}]
    }
    list [regexp -line {^\.nodeset v\(middle\)=\{hold == 1 \? 4\.4 : 2\.2\}$} $nodesets] $levels
} -result {1 {0 1}}

cleanupTests
