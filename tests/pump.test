package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set tables [file join $root build gmid]
set cases [file join $root tests cases]
cocap::table::use $tables

proc case {name} {
    file join $::cases $name
}

# The error code and message of BODY, or no error
proc failure {body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] $message
}

proc millivolts {value} {
    format %.1f [expr {1e3 * $value}]
}

# IDEAL-SWITCH DECK
# Runs tests/cases/pump_ideal.sp with VALUES, a dict of its parameters, and
# gives the mean droop below 2 vin and the ripple. The deck's last two
# microseconds must agree within half a millivolt, so that it has settled.
proc ideal {values} {
    set folder [scratch pump_ideal]
    file copy [case pump_ideal.sp] $folder
    set line ".param"
    dict for {name value} $values {
        append line " $name=$value"
    }
    write_lines [file join $folder values.spice] [list $line]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b pump_ideal.sp > run.txt 2>@1
    } finally {
        cd $here
    }
    lassign [read_binary [file join $folder ideal.txt]] - before mean high low
    if {abs($before - $mean) > 0.5e-3} {
        error "the ideal deck has not settled: [millivolts $before] against [millivolts $mean] mV"
    }
    set vin [dict get $values vin]
    dict create droop [expr {2 * $vin - $mean}] ripple [expr {$high - $low}]
}

# MODEL
# coth(1.25) is 1.17886, so at 40 pF, 10 MHz and 500 Ohm in each path
# Iload Rssl coth is 200 uA times 1250 Ohm times 1.17886, 294.7 mV. With
# 1 uF at the output the mean droop must come to the same.
test pump-model-hand "the stiff droop at equal paths against a hand calculation" -body {
    set model [cocap::pump::steady 1.8 200e-6 10e6 40e-12 1e-6 500 500]
    list [millivolts [dict get $model stiff]] [millivolts [dict get $model droop]]
} -result {294.7 294.7}

# The plan's ideal-switch ngspice model gave these droops and ripples. Its
# on-resistance is per switch, and each path holds two.
test pump-model-plan "the plan's ideal-switch table at 40 pF, 10 MHz and 200 uA" -body {
    set rows {}
    foreach {cout switch} {100e-12 50 100e-12 250 300e-12 50 1e-9 50} {
        set model [cocap::pump::steady 1.8 200e-6 10e6 40e-12 $cout [expr {2 * $switch}] [expr {2 * $switch}]]
        lappend rows [expr {round(1e3 * [dict get $model droop])}] [expr {round(1e3 * [dict get $model ripple])}]
    }
    set rows
} -result {224 56 291 27 240 22 247 7}

# The second simulation runs at the nominal design's Cfly, Cout and paths
# at mos_tt, then with the paths unequal in both orders.
test pump-model-ideal-deck "the model against the ideal-switch deck within 1 % on droop and 3 % on ripple" -body {
    set results {}
    foreach {refresh transfer} {509 485 800 200 200 800} {
        set values [dict create vin 1.8 fclk 10e6 cfly 50.13e-12 cout 132.77e-12 \
            refresh $refresh transfer $transfer load 200e-6]
        set model [cocap::pump::steady 1.8 200e-6 10e6 50.13e-12 132.77e-12 $refresh $transfer]
        set simulated [ideal $values]
        lappend results [expr {abs([dict get $simulated droop] / [dict get $model droop] - 1) < 0.01}] \
            [expr {abs([dict get $simulated ripple] / [dict get $model ripple] - 1) < 0.03}]
    }
    set results
} -result {1 1 1 1 1 1}

test pump-model-orders "unequal paths give different droops in the two orders" -body {
    set first [cocap::pump::steady 1.8 200e-6 10e6 50e-12 130e-12 800 200]
    set second [cocap::pump::steady 1.8 200e-6 10e6 50e-12 130e-12 200 800]
    list [millivolts [dict get $first droop]] [millivolts [dict get $second droop]]
} -result {271.8 281.2}

test pump-model-zero "a flying capacitance of zero fails" -body {
    failure {cocap::pump::steady 1.8 200e-6 10e6 0 130e-12 500 500}
} -result {{COCAP OPTION} {pump model: cfly must be above zero, not '0'}}

test pump-model-garbled "a resistance that is not a number fails" -body {
    failure {cocap::pump::steady 1.8 200e-6 10e6 40e-12 130e-12 fifty 500}
} -result {{COCAP OPTION} {pump model: refresh must be above zero, not 'fifty'}}

# SWITCHES
test pump-ron-grid "the on-resistance at a grid point is the triode table's" -body {
    expr {[cocap::pump::ron nmos mos_tt 27 0.45e-6 1.8] == [cocap::table::triode nmos mos_tt 27 0.45e-6 0 1.80]}
} -result 1

test pump-ron-ends "the table's two ends give a value, and just past each fails" -body {
    list [string is double [cocap::pump::ron pmos mos_ss 85 0.45e-6 0.2]] \
        [string is double [cocap::pump::ron pmos mos_ss 85 0.45e-6 3.3]] \
        [lindex [failure {cocap::pump::ron pmos mos_ss 85 0.45e-6 0.19}] 0] \
        [lindex [failure {cocap::pump::ron pmos mos_ss 85 0.45e-6 3.31}] 0]
} -result {1 1 {COCAP RANGE} {COCAP RANGE}}

test pump-collapse "a pump far too small for its load collapses with an error" -body {
    set design [cocap::pump::sized {vin 1.8 vout 3.0 iload 1e-3 fclk 10e6 ripple 30e-3} 1 1 1]
    lindex [failure {cocap::pump::evaluate $design mos_tt}] 0
} -result {COCAP PUMP}

test pump-overload "a load that lifts a top plate past the triode table is a shortfall, not an error" -body {
    set design [cocap::pump::sized {vin 1.8 vout 3.0 iload 2e-3 fclk 10e6 ripple 30e-3} 1 1 1]
    list [lindex [failure {cocap::pump::evaluate $design mos_tt}] 0] [cocap::pump::shortfall $design]
} -result {{COCAP RANGE} {3.0 Inf}}


# CLOCK CHAIN
test pump-stages "each stage is at most four times the one before it" -body {
    lmap last {1 2 4 5 16 17} {cocap::pump::stages $last}
} -result {1 {1 2} {1 4} {1 2 5} {1 4 16} {1 2 5 17}}

# NOMINAL RUN
set nominal [scratch pump_nominal]
set nominal_status [catch {
    cocap::size pump -vin 1.8 -vout 3.0 -iload 200u -fclk 10meg -out $nominal
} design]
namespace eval nominal_result {
    variable size
    variable count
    variable prediction
    catch {
        source [file join $::nominal size.tcl]
        source [file join $::nominal prediction.tcl]
    }
}

proc netlist_lines {} {
    split [string trim [read_binary [file join $::nominal cocap_pump.spice]]] \n
}

test pump-nominal "the nominal run writes its four files" -body {
    list $nominal_status [lsort [glob -tails -directory $nominal *]]
} -result {0 {cocap_pump.spice prediction.tcl report.txt size.tcl}}

test pump-nominal-cases "the prediction holds every case with droop, ripple, vout and each path" -body {
    set fields {}
    foreach name [lsort [array names nominal_result::prediction]] {
        set case $nominal_result::prediction($name)
        lappend fields $name [llength [lmap key {droop ripple vout refresh_n transfer_p inverter_n inverter_p} {dict get $case $key}]]
    }
    set fields
} -result {mos_ff 7 mos_ff_nominal 7 mos_ss 7 mos_ss_nominal 7 mos_tt 7}

test pump-nominal-targets "at -vin every case holds -vout and -ripple with the 15 % margin" -body {
    set results {}
    foreach name {mos_tt mos_ss_nominal mos_ff_nominal} {
        set case $nominal_result::prediction($name)
        lappend results [expr {3.6 - 1.15 * [dict get $case droop] >= 3.0}] \
            [expr {1.15 * [dict get $case ripple] <= 30e-3}]
    }
    set results
} -result {1 1 1 1 1 1}

test pump-netlist-counts "the netlist holds each leaf as often as size.tcl counts it" -body {
    set counts [dict create]
    foreach line [netlist_lines] {
        if {[string match x* $line]} {
            dict incr counts [lindex $line end]
        }
    }
    set wanted [dict create]
    foreach leaf [array names nominal_result::count] {
        dict set wanted $leaf $nominal_result::count($leaf)
    }
    expr {[lsort -stride 2 $counts] eq [lsort -stride 2 $wanted]}
} -result 1

test pump-netlist-leaves "the netlist instantiates leaf cells only, each without m=" -body {
    set cells {}
    set multiplied 0
    foreach line [netlist_lines] {
        if {[string match x* $line]} {
            lappend cells [lindex $line end]
            incr multiplied [regexp -nocase {\mm\s*=} $line]
        }
    }
    list [lsort -unique $cells] $multiplied
} -result {{cocap_cmim_large cocap_pump_inverter cocap_pump_precharge cocap_pump_refresh cocap_pump_transfer} 0}

test pump-netlist-ports "the netlist's ports are the plan's" -body {
    lsearch -inline [netlist_lines] .subckt*
} -result {.subckt cocap_pump vin vout clock vss}

test pump-netlist-cout "Cout returns to vin" -body {
    lsort -unique [lmap line [netlist_lines] {
        if {![string match xout* $line]} continue
        lrange $line 1 2
    }]
} -result {{vout vin}}

# BAD INPUT
# Each call gives its error code and the files that it left in OUT
proc size_result {args} {
    set out [scratch pump_bad]
    set status [catch {cocap::size pump -out $out {*}$args} message options]
    set code [expr {$status ? [lrange [dict get $options -errorcode] 0 1] : "ok"}]
    list $code [glob -nocomplain -tails -directory $out *]
}

set nominal_options {-vin 1.8 -vout 3.0 -iload 200u -fclk 10meg}

test pump-bad-missing "a missing -fclk fails and writes nothing" -body {
    size_result -vin 1.8 -vout 3.0 -iload 200u
} -result {{COCAP OPTION} {}}

test pump-bad-negative "a negative -iload fails and writes nothing" -body {
    size_result -vin 1.8 -vout 3.0 -iload -200u -fclk 10meg
} -result {{COCAP OPTION} {}}

test pump-bad-unit "an unknown unit fails and writes nothing" -body {
    size_result -vin 1.8 -vout 3.0 -iload 200u -fclk 10zz
} -result {{COCAP VALUE} {}}

# At 3.0 V the supply check passes, and the top plates then lift the
# refresh gates past the triode table at mos_ff.
test pump-bad-high-supply "a -vin that passes 3.3 V at the high supply corner fails, and one at 3.3 V passes that check" -body {
    list [size_result -vin 3.01 -vout 5 -iload 200u -fclk 10meg] \
        [size_result -vin 3.0 -vout 5.9 -iload 200u -fclk 10meg]
} -result {{{COCAP OPTION} {}} {{COCAP RANGE} {}}}

test pump-bad-doubler "a -vout of 2 vin fails, and one just below it is taken" -body {
    list [size_result -vin 1.8 -vout 3.6 -iload 200u -fclk 10meg] \
        [lindex [failure {cocap::pump::size -vin 1.8 -vout 3.599 -iload 200u -fclk 10meg -out [scratch pump_bad]}] 0]
} -result {{{COCAP OPTION} {}} {COCAP SPEC}}

test pump-bad-below "a -vout at -vin fails and writes nothing" -body {
    size_result -vin 1.8 -vout 1.8 -iload 200u -fclk 10meg
} -result {{COCAP OPTION} {}}

test pump-heavy-load "a load that no design carries fails and writes nothing" -body {
    size_result -vin 1.8 -vout 3.0 -iload 2m -fclk 10meg
} -result {{COCAP SPEC} {}}

test pump-bad-kit "a kit that is not installed fails and writes nothing" -body {
    size_result {*}$nominal_options -kit nokit
} -result {{COCAP KIT} {}}

test pump-bad-tables "a folder without tables fails and writes nothing" -body {
    set empty [scratch pump_no_tables]
    set result [size_result {*}$nominal_options -tables $empty]
    cocap::table::use $tables
    set result
} -result {{COCAP TABLE} {}}

# A ripple of 1 mV needs more output units than the search may take, so
# the run writes its best design and its shortfall.
test pump-shortfall "an unreachable ripple writes the best design and its shortfall" -body {
    set out [scratch pump_shortfall]
    set design [cocap::size pump {*}$nominal_options -ripple 1m -out $out]
    list [dict get $design met] [regexp -line {^shortfall: } [read_binary [file join $out report.txt]]] \
        [expr {[lindex [dict get $design shortfall] 1] > 0}]
} -result {0 1 1}

# LOAD BENCH FIGURES
proc cycles {name} {
    cocap::pump::read_cycles [case $name]
}

test pump-cycles "a cycles file gives ten means and a swing for each run" -body {
    set cycles [cycles pump_cycles.txt]
    list [llength [dict get $cycles load means]] [dict get $cycles load swing] \
        [llength [dict get $cycles idle means]] [dict get $cycles idle swing]
} -result {10 {3.3412 3.3221} 10 {3.5901 3.588}}

test pump-cycles-missing "a missing cycles file fails" -body {
    lindex [failure {cycles pump_cycles_none.txt}] 0
} -result {COCAP BENCH}

test pump-cycles-garbled "a mean that is not a number fails" -body {
    string match "*line 4 holds 'failed', not a number" [lindex [failure {cycles pump_cycles_garbled.txt}] 1]
} -result 1

test pump-cycles-nan "a swing of nan fails" -body {
    string match "*line 11 holds 'nan', not a number" [lindex [failure {cycles pump_cycles_nan.txt}] 1]
} -result 1

test pump-cycles-order "a cycle out of order fails" -body {
    string match "*line 5 is cycle 5 of load out of order" [lindex [failure {cycles pump_cycles_order.txt}] 1]
} -result 1

test pump-cycles-short "a run cut short fails" -body {
    string match "*does not hold ten cycles and a swing of the idle run" [lindex [failure {cycles pump_cycles_short.txt}] 1]
} -result 1

# The means fall by 0.1 mV a period from 3.3320 V, so the lowest is the
# last, 3.3311 V, and their mean is 3.33155 V. At 1.8 V the droop is
# 268.45 mV, 2.228 % above a prediction of 262.6 mV. The swing is 19.1 mV.
test pump-figures-hand "the figures of a cycles file against a hand calculation" -body {
    set figures [cocap::pump::figures [cycles pump_cycles.txt] 1.8 0.2626 1.9835]
    lmap name {vout_v ripple_mv droop_error_pct stress_v} {format %.4g [dict get $figures $name]}
} -result {3.331 19.1 2.228 1.984}

test pump-figures-rising "vout_v is the lowest mean when the means rise" -body {
    set cycles [cycles pump_cycles.txt]
    dict set cycles load means [lreverse [dict get $cycles load means]]
    dict get [cocap::pump::figures $cycles 1.8 0.2626 1.9835] vout_v
} -result 3.33110

test pump-figures-sign "a simulated droop below the prediction gives a negative error" -body {
    format %.3f [dict get [cocap::pump::figures [cycles pump_cycles.txt] 1.8 0.2700 1.9835] droop_error_pct]
} -result -0.574

test pump-figures-unsettled "a load run whose last five periods move by 3 mV fails" -body {
    string match "*the load run has not settled*" \
        [lindex [failure {cocap::pump::figures [cycles pump_cycles_unsettled.txt] 1.8 0.2626 1.9835}] 1]
} -result 1

# The last five means 1.9 mV above the first five pass and 2.1 mV fail
test pump-figures-settled-edge "the settled check at 1.9 and 2.1 mV, in the load and the idle run" -body {
    set results {}
    foreach run {load idle} {
        foreach step {1.9e-3 2.1e-3} {
            set cycles [cycles pump_cycles.txt]
            dict set cycles $run means [lmap index {0 1 2 3 4 5 6 7 8 9} {
                expr {3.3 + ($index >= 5 ? $step : 0)}
            }]
            lappend results [catch {cocap::pump::figures $cycles 1.8 0.2626 1.9835}]
        }
    }
    set results
} -result {0 1 0 1}

# LOAD BENCH
# The bench runs the load deck on the ideal-switch stand-in at the nominal
# design's Cfly, Cout and mos_tt paths. Its droop and ripple must lie
# within 3 % and 8 % of the model's for those values, the 0.2 ns clock
# edges adding a little to both, and its stress is the clamp diode's vout
# less vin, within 1 % of 1.8 V unloaded.
proc environment {folder} {
    dict create SIGNOFF_DIR $folder SIGNOFF_CORNER mos_tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 \
        SIGNOFF_HEADER [case pump_stand_in_header.spice] SIGNOFF_NETLIST [case pump_stand_in.spice]
}

proc bench_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

test pump-bench-stand-in "the load bench on the ideal-switch stand-in against the model" -body {
    set folder [scratch pump_bench]
    set figures [bench_figures [cocap::pump::bench [environment $folder] -size [file join $nominal size.tcl]]]
    set model [cocap::pump::steady 1.8 200e-6 10e6 50.13e-12 132.77e-12 509 485]
    set predicted [dict get [cocap::pump::evaluate [cocap::pump::sized $design \
        $nominal_result::size(strength) $nominal_result::size(fly_units) $nominal_result::size(out_units)] mos_tt 1.8] droop]
    set expected [expr {100 * ([dict get $model droop] - $predicted) / $predicted}]
    list [expr {abs((3.6 - [dict get $figures vout_v]) / [dict get $model droop] - 1) < 0.03}] \
        [expr {abs([dict get $figures ripple_mv] / (1e3 * [dict get $model ripple]) - 1) < 0.08}] \
        [expr {abs([dict get $figures droop_error_pct] - $expected) < 3}] \
        [expr {abs([dict get $figures stress_v] / 1.8 - 1) < 0.01}]
} -result {1 1 1 1}

test pump-bench-no-vdd "a bench without SIGNOFF_VDD fails" -body {
    set environment [environment [scratch pump_bench]]
    dict unset environment SIGNOFF_VDD
    failure {cocap::pump::bench $environment -size [file join $nominal size.tcl]}
} -result {{COCAP BENCH} {load bench: SIGNOFF_VDD is not set}}

test pump-bench-garbled-vdd "a SIGNOFF_VDD that is not a number fails" -body {
    set environment [environment [scratch pump_bench]]
    dict set environment SIGNOFF_VDD 1.8V
    failure {cocap::pump::bench $environment -size [file join $nominal size.tcl]}
} -result {{COCAP BENCH} {load bench: SIGNOFF_VDD is '1.8V', not a number}}

test pump-bench-no-size "a bench without size.tcl fails" -body {
    set missing [file join [scratch pump_bench] size.tcl]
    string match "load bench: * is missing" [lindex [failure {cocap::pump::bench [environment [scratch pump_bench]] -size $missing}] 1]
} -result 1

test pump-bench-corner "a corner that the tool has no locked case of fails" -body {
    failure {cocap::pump::corner_case mos_sf 27}
} -result {{COCAP BENCH} {load bench: the tool has no locked case of the corner 'mos_sf'}}

test pump-bench-temperature "a run at another temperature than the tool's case fails" -body {
    failure {cocap::pump::corner_case mos_ss 27}
} -result {{COCAP BENCH} {load bench: the tool's case mos_ss is at 85 C, the run at 27 C}}

cleanupTests
