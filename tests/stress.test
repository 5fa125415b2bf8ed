package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

# The last word of the error code and the message, with the folder of the
# cases as CASES and the ngspice run's as FOLDER
proc failure {body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no error"
    }
    set message [string map [list $::cases CASES [file join $::root build tests] FOLDER] $message]
    list [lindex [dict get $options -errorcode] end] $message
}

proc flatten {netlist top pins} {
    cocap::stress::devices [cocap::stress::read [case $netlist]] $top xdut $pins
}

# NETLIST
test stress-ports "ports are read without parameters, and names in lowercase" -body {
    set netlist [cocap::stress::read [case stress_block.spice]]
    lmap cell [dict keys $netlist] {list $cell [dict get $netlist $cell ports]}
} -result {{stress_block {vin vout clk vss}} {stress_switch {d g s b}} {stress_cap {top bot}}}

test stress-block-devices "a two-level block flattens to its kit devices, named as ngspice names them" -body {
    join [flatten stress_block.spice stress_block {vin vout clock 0}] \n
} -result [join {
    {xdut.xswitch.xn sg13_hv_nmos {vin clock xdut.mid 0}}
    {xdut.xswitch.xp sg13_hv_pmos {xdut.mid clock vin xdut.xswitch.well}}
    {xdut.xswitch.xiso isolbox {0 xdut.xswitch.well 0}}
    {xdut.xcap1.xc cap_cmim {xdut.mid clock}}
    {xdut.xcap2.xc cap_cmim {vout 0}}
} \n]

test stress-flat-devices "a flat extraction keeps M, D and X devices and leaves out R and C" -body {
    join [flatten stress_flat.spice stress_flat {vin vout clock 0}] \n
} -result [join {
    {xdut.m1 sg13_hv_nmos {vout clock xdut.n1 0}}
    {xdut.xc1 cap_cmim {xdut.n1 clock}}
    {xdut.d1 dantenna {0 vout}}
    {xdut.xr1 rppd {vin xdut.n1_1 0}}
} \n]

test stress-bipolar "a bipolar has a fourth node only when a model follows it" -body {
    flatten stress_bipolar.spice stress_bipolar {c b e 0}
} -result {{xdut.q1 stress_npn {c b e 0}} {xdut.q2 stress_npn {c b e}} {xdut.q3 stress_npn {c b e}}}

# PAIRS
test stress-pairs "each pair of distinct nets once per device, and none from a device on one net" -body {
    cocap::stress::pairs {
        {x1 sg13_hv_nmos {a a a a}}
        {x2 cap_cmim {b a}}
        {x3 sg13_hv_nmos {b a b 0}}
    }
} -result {{a b} {x2 x3} {0 b} x3 {0 a} x3}

# NETLIST ERRORS
test stress-netlist-missing "a missing netlist fails" -body {
    failure {cocap::stress::read [case stress_nothing.spice]}
} -result {missing {the netlist CASES/stress_nothing.spice is missing}}

test stress-no-ends "a .subckt without .ends fails at its line" -body {
    failure {cocap::stress::read [case stress_no_ends.spice]}
} -result {netlist {CASES/stress_no_ends.spice line 3: the .subckt stress_open has no .ends}}

test stress-no-cell "an X line with no cell fails at its line" -body {
    failure {cocap::stress::read [case stress_no_cell.spice]}
} -result {netlist {CASES/stress_no_cell.spice line 5: an X line with no cell}}

test stress-short-mos "an M line with three nodes fails at its line" -body {
    failure {cocap::stress::read [case stress_short_mos.spice]}
} -result {netlist {CASES/stress_short_mos.spice line 4: M needs 4 nodes and a model: m1 d g s sg13_hv_nmos w=2u l=0.45u}}

test stress-loop "a subckt that instantiates itself through another fails" -body {
    failure {flatten stress_loop.spice stress_loop {a b}}
} -result {hierarchy {the subckt stress_loop instantiates itself: stress_loop > stress_inner > stress_loop}}

test stress-pins "a bench with one net fewer than the ports fails" -body {
    failure {flatten stress_block.spice stress_block {vin vout clock}}
} -result {hierarchy {stress_block has 4 ports (vin vout clk vss), and the bench gives 3 nets (vin vout clock)}}

test stress-instance-ports "an instance with one node fewer than its subckt's ports fails" -body {
    failure {flatten stress_ports.spice stress_ports {a b c}}
} -result {hierarchy {xdut.xcap has 2 nodes, and its subckt stress_plate has 3 ports}}

# LOGS OF THE STAGE
# The stage's nmos sees 3.9 V from drain to bulk in stress_bulk and the
# capacitor 3.5 V, and stress_plates swaps the two values.
proc stage {netlist} {
    cocap::stress::pairs [flatten $netlist stress_stage {vout clock}]
}

proc stage_worst {netlist log} {
    set pairs [stage $netlist]
    cocap::stress::worst [cocap::stress::read_log [case $log] $pairs] $pairs
}

test stress-worst-bulk "the nmos drain to bulk is the worst pair in either netlist order" -body {
    list [stage_worst stress_stage.spice stress_bulk.txt] [stage_worst stress_stage_swapped.spice stress_bulk.txt]
} -result {{3.9 load {0 vout} xdut.xn} {3.9 load {0 vout} xdut.xn}}

test stress-worst-plates "the capacitor's plates are the worst pair in either netlist order" -body {
    list [stage_worst stress_stage.spice stress_plates.txt] [stage_worst stress_stage_swapped.spice stress_plates.txt]
} -result {{3.9 load {clock xdut.n2} xdut.xc} {3.9 load {clock xdut.n2} xdut.xc}}

test stress-worst-equal "on equal values the first run and its first pair win" -body {
    list [stage_worst stress_stage.spice stress_equal.txt] [stage_worst stress_stage_swapped.spice stress_equal.txt]
} -result {{3.9 load {0 vout} xdut.xn} {3.9 load {clock xdut.n2} xdut.xc}}

# LOG ERRORS
proc log_failure {log} {
    failure {cocap::stress::read_log [case $log] [stage stress_stage.spice]}
}

test stress-log-missing "a missing log fails" -body {
    log_failure stress_nothing.txt
} -result {missing {the stress log CASES/stress_nothing.txt is missing}}

test stress-log-empty "an empty log fails" -body {
    log_failure stress_empty.txt
} -result {log {the stress log CASES/stress_empty.txt is empty}}

test stress-log-garbled "a line without its value fails at its line" -body {
    log_failure stress_garbled.txt
} -result {log {CASES/stress_garbled.txt line 3 is not a line stress RUN A B VOLTS: stress load 0 vout}}

test stress-log-nan "a value of nan fails at its line" -body {
    log_failure stress_nan.txt
} -result {log {CASES/stress_nan.txt line 3 is not a line stress RUN A B VOLTS: stress load 0 vout nan}}

test stress-log-short "a run without one pair fails" -body {
    log_failure stress_short.txt
} -result {log {CASES/stress_short.txt: the run load has no value for the pair clock xdut.n2}}

test stress-log-stranger "a pair that is not measured fails at its line" -body {
    log_failure stress_stranger.txt
} -result {log {CASES/stress_stranger.txt line 8: the pair 0 xdut.n2 is not one to measure}}

test stress-log-repeated "a pair given twice in a run fails at its line" -body {
    log_failure stress_repeated.txt
} -result {log {CASES/stress_repeated.txt line 8: the pair 0 vout is given twice in the run load}}

# NGSPICE LINES
test stress-control-lines "a pair against ground takes one voltage, others the difference" -body {
    cocap::stress::control {{0 vout} xn {vout xdut.n1} xn} load stress.txt
} -result {{unlet stress_1} {let stress_1 = vecmax(abs(v("vout")))} {echo "stress load 0 vout $&stress_1" >> stress.txt} {unlet stress_2} {let stress_2 = vecmax(abs(v("vout")-v("xdut.n1")))} {echo "stress load vout xdut.n1 $&stress_2" >> stress.txt}}

test stress-control-run "a run that is not a word fails" -body {
    failure {cocap::stress::control {{0 vout} xn} "load 2" stress.txt}
} -result {argument {the run 'load 2' is not a word of a-z, 0-9 and _}}

# NGSPICE RUN
# The bench drives a with a sine of 1 V amplitude on 0.5 V and b with 2 V,
# then with 1 V in a second transient. n1 follows a, and the leaf's n sits
# 1.5 V above b. So d1 sees at most 2.5 V, d2 4 V and d3 3.5 V, and 1.5, 3
# and 2.5 V in the second transient. A sum in place of the difference
# would give 3.5 and 5 V, and a difference without its absolute value -2 V
# at d2. A pair on a net that does not exist goes to its own log after the
# first run's lines, where it would reuse their first vector.
set folder [scratch stress_ngspice]
set measured [cocap::stress::pairs [flatten stress_diodes.spice stress_diodes {in ref}]]
write_lines [file join $folder bench.sp] [list \
    "Stress lines on a diode stand-in" \
    ".include [case stress_diodes.spice]" \
    ".model stress_diode d is=1e-15 rs=10" \
    "vin in 0 sin(0.5 1 1k)" \
    "vref ref 0 dc 2" \
    "xdut in ref stress_diodes" \
    ".control" \
    "set num_threads=1" \
    "tran 1u 2m" \
    {*}[cocap::stress::control $measured load stress.txt] \
    {*}[cocap::stress::control {{0 xdut.nosuch} xdut.d9} load unknown.txt] \
    "alter vref dc=1" \
    "tran 1u 2m" \
    {*}[cocap::stress::control $measured idle stress.txt] \
    ".endc" \
    ".end"]
set here [pwd]
cd $folder
try {
    set ngspice_status [catch {exec ngspice -b bench.sp > run.txt 2>@1} ngspice_message]
} finally {
    cd $here
}

test stress-ngspice-values "ngspice gives each pair's largest voltage within 1 % of the sources'" -body {
    set values [cocap::stress::read_log [file join $folder stress.txt] $measured]
    set off {}
    dict for {run volts} {load {2.5 4 3.5} idle {1.5 3 2.5}} {
        foreach pair [dict keys $measured] hand $volts {
            if {abs([dict get $values $run $pair] / $hand - 1) > 0.01} {
                lappend off "$run $pair [dict get $values $run $pair]"
            }
        }
    }
    list $ngspice_status [dict keys $measured] [dict keys $values] $off
} -result {0 {{ref xdut.n1} {xdut.n1 xdut.xleaf.n} {0 xdut.xleaf.n}} {load idle} {}}

test stress-ngspice-worst "the worst pair of the run is d2's in the first transient" -body {
    lassign [cocap::stress::worst [cocap::stress::read_log [file join $folder stress.txt] $measured] $measured] value run pair devices
    list [expr {abs($value / 4 - 1) < 0.01}] $run $pair $devices
} -result {1 load {xdut.n1 xdut.xleaf.n} xdut.xleaf.d2}

test stress-ngspice-unknown "a net that ngspice does not know gives no value, which fails" -body {
    failure {cocap::stress::read_log [file join $folder unknown.txt] {{0 xdut.nosuch} xdut.d9}}
} -result {log {FOLDER/stress_ngspice/unknown.txt line 1 is not a line stress RUN A B VOLTS: stress load 0 xdut.nosuch }}

cleanupTests
