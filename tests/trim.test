package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set cases [file join $root tests cases]
set size [file join $cases trim_size.tcl]

# Run cocap::trim on the test's size file and give its result, or its
# error code and message
proc trim_result {args} {
    set out [scratch trim_command]
    if {[catch {cocap::trim -size $::size -out $out {*}$args} result options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $result]
    }
    return $result
}

# STAND-IN SIMULATORS
# linear falls by 5 mV per code and is zero at NULL. peak falls by 10 mV
# per code on both sides of code 13, so both neighbours of 13 are better,
# and TILT makes one of them the better.
proc linear {null code} {
    expr {0.005 * ($null - $code)}
}

proc peak {tilt code} {
    expr {0.01 * (6 - abs($code - 13)) + $tilt * ($code - 13)}
}

proc garbled {code} {
    return "no output"
}

proc walked {args} {
    set result [trim_result -cm 1p -full_scale 0.15 {*}$args]
    if {![dict exists $result code]} {
        return $result
    }
    list [dict get $result code] [lsort -integer [dict keys [dict get $result outputs]]]
}

# MODEL
test trim-model-codes "the model's codes at the three locked corners" -body {
    set codes {}
    foreach corner {mos_tt mos_ss mos_ff} {
        foreach cm {0.8p 1p 1.2p} {
            lappend codes [dict get [trim_result -cm $cm -corner $corner] code]
        }
    }
    set codes
} -result {5 13 22 1 10 18 8 18 28}

# The hand calculation takes the unit of 22.4998 fF and the large cap of
# 1.3548 pF from the passive table at cap_typ. Code 13 gives Cr = 44 units
# = 989.99 fF, and Cl with the stray is 17.962 pF. The zero-signal output
# 0.01001 / 19.952 over the full scale 0.76001 / 20.702 is 1.3664 %.
test trim-model-hand "the predicted residual at 1 pF and mos_tt against a hand calculation" -body {
    set residual [dict get [trim_result -cm 1p] residual_pct]
    expr {abs($residual - 1.3664) < 0.005}
} -result 1

test trim-model-ends "a null just inside each end of the bank takes the end code" -body {
    list [dict get [trim_result -cm 0.70p] code] [dict get [trim_result -cm 1.39p] code]
} -result {0 31}

test trim-model-below "a null just below code 0 fails" -body {
    trim_result -cm 0.69p
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 690fF lies below code 0, outside the bank}}

test trim-model-above "a null just above code 31 fails" -body {
    trim_result -cm 1.40p
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1.4pF lies above code 31, outside the bank}}

test trim-model-written "the result is written under the output folder" -body {
    trim_result -cm 1.15p
    set path [file join $root build tests trim_command mos_tt_1.15p.tcl]
    namespace eval written [list source $path]
    list $written::trim(code) $written::trim(source)
} -result {20 model}

# WALK
test trim-walk-up "a null above the predicted code is walked to" -body {
    walked -simulate {linear 15.6}
} -result {16 {12 13 14 15 16 17}}

test trim-walk-down "a null below the predicted code is walked to" -body {
    walked -simulate {linear 10.2}
} -result {10 {9 10 11 12 13 14}}

test trim-walk-stay "a predicted code that is the null costs three codes" -body {
    walked -simulate {linear 13.3}
} -result {13 {12 13 14}}

test trim-walk-residual "the walk's residual is the output there over the full scale" -body {
    set result [trim_result -cm 1p -full_scale 0.15 -simulate {linear 15.6}]
    format %.4f [dict get $result residual_pct]
} -result 1.3333

test trim-walk-left-better "of two better neighbours the smaller output on the left is taken" -body {
    walked -simulate {peak 0.002}
} -result {8 {7 8 9 10 11 12 13 14}}

test trim-walk-right-better "of two better neighbours the smaller output on the right is taken" -body {
    walked -simulate {peak -0.002}
} -result {18 {12 13 14 15 16 17 18 19}}

test trim-walk-tie "of two equal better neighbours the lower code is taken" -body {
    walked -simulate {peak 0}
} -result {7 {6 7 8 9 10 11 12 13 14}}

test trim-walk-bottom "a null just above code 0 ends there" -body {
    walked -simulate {linear 0.3}
} -result {0 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}}

test trim-walk-top "a null just below code 31 ends there" -body {
    walked -simulate {linear 30.8}
} -result {31 {12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31}}

test trim-walk-below "a null below the bank stops at code 0 with an error" -body {
    walked -simulate {linear -0.4}
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1pF lies below code 0, outside the bank}}

test trim-walk-above "a null above the bank stops at code 31 with an error" -body {
    walked -simulate {linear 31.4}
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1pF lies above code 31, outside the bank}}

test trim-walk-garbled "a simulator that gives no number fails" -body {
    walked -simulate garbled
} -result {{COCAP TRIM} {cocap::trim: the simulator gave 'no output' at code 13, not a number}}

# OPTIONS AND INPUTS
test trim-cm-missing "a missing -cm fails" -body {
    trim_result
} -result {{COCAP OPTION} {cocap::trim: -cm is required}}

test trim-cm-garbled "a -cm that is not a capacitance fails" -body {
    list [trim_result -cm 1x] [trim_result -cm pico] [trim_result -cm 0]
} -result {{{COCAP VALUE} {cocap::trim -cm: '1x' has the unit 'x', which is not F}} {{COCAP VALUE} {cocap::trim -cm: 'pico' is not a number in SPICE notation}} {{COCAP OPTION} {cocap::trim: -cm must be above zero}}}

test trim-corner-unknown "a case that the tool does not know fails" -body {
    lindex [trim_result -cm 1p -corner nokit_tt] 0
} -result {COCAP OPTION}

test trim-full-scale-missing "a walk without the measured full scale fails" -body {
    trim_result -cm 1p -simulate {linear 13}
} -result {{COCAP OPTION} {cocap::trim: -simulate needs the measured -full_scale above zero}}

test trim-size-missing "a missing size file fails" -body {
    set ::size [file join $root build tests no_such_size.tcl]
    lindex [trim_result -cm 1p] 0
} -cleanup {
    set ::size [file join $cases trim_size.tcl]
} -result {COCAP INPUT}

test trim-size-garbled "a size file that does not read, or lacks a field, fails" -body {
    set folder [scratch trim_size]
    write_lines [file join $folder broken.tcl] {{set size(cm) 1e-12} {set size(span}}
    write_lines [file join $folder short.tcl] {{set size(cm) 1e-12} {set size(span) 7.5e-13}}
    write_lines [file join $folder word.tcl] [list {set size(cm) one} {set size(span) 7.5e-13} \
        {set size(large_count) 13} {set size(fixed_units) 31} {set size(bank_units) 31} \
        {set size(bits) 5} {set size(stray) 3.5e-13}]
    set results {}
    foreach name {broken short word} {
        set ::size [file join $folder $name.tcl]
        lappend results [lindex [trim_result -cm 1p] 1]
    }
    string map [list $folder FOLDER] $results
} -cleanup {
    set ::size [file join $cases trim_size.tcl]
} -result {{cocap::trim: FOLDER/broken.tcl cannot be read: can't read "size(span": no such variable} {cocap::trim: FOLDER/short.tcl has no size(fixed_units)} {cocap::trim: size(cm) in FOLDER/word.tcl is 'one', not a number}}

# BENCH LOG
# A log as the bench writes it, with walks at 0.8 and 1.2 pF, the full
# scale, and the six carry codes whose outputs are given in order.
proc bench_log {walks carries {more {}}} {
    set lines {}
    foreach {sensor first code value} $walks {
        lappend lines "point $code $value" "walk $sensor $first $code $value"
    }
    lappend lines "full_scale 0.16"
    foreach code {7 8 15 16 23 24} value $carries {
        if {$value ne ""} {
            lappend lines "carry $code $value"
        }
    }
    set path [file join [scratch trim_log] run.log]
    write_lines $path [concat $lines $more]
    return $path
}

proc log_figures {path starts} {
    if {[catch {cocap::measure::trim_figures [cocap::measure::trim_log $path] $starts} result]} {
        return [string map [list [file dirname $path] FOLDER] $result]
    }
    return $result
}

set even_carries {0.032 0.027 -0.008 -0.013 -0.048 -0.053}

test trim-log-walk-worst "a walked output above half a carry step sets the residual" -body {
    set figures [log_figures [bench_log {8E-13 5 5 -0.0030 1.2E-12 22 22 0.0010} $even_carries] {5 22}]
    list [format %.4f [dict get $figures residual_pct]] [format %.4f [dict get $figures carry_residual_pct]]
} -result {1.8750 1.5625}

test trim-log-walk-worst-reversed "the worst walked output counts in either order" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0010 1.2E-12 22 22 -0.0030} $even_carries] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 1.8750

test trim-log-carry-first "the largest step at the first carry sets the residual" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0001 1.2E-12 22 22 0.0001} \
        {0.032 0.025 -0.008 -0.013 -0.048 -0.053}] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 2.1875

test trim-log-carry-last "the largest step at the last carry sets the residual" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0001 1.2E-12 22 22 0.0001} \
        {0.032 0.027 -0.008 -0.013 -0.046 -0.053}] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 2.1875

test trim-log-codes "each walk prints its code beside the tool's" -body {
    set figures [log_figures [bench_log {8E-13 5 4 0.0010 1.2E-12 22 22 0.0010} $even_carries] {5 22}]
    list [dict get $figures code_0p8] [dict get $figures predicted_0p8] [dict get $figures code_1p2] \
        [dict get $figures code_error_lsb]
} -result {4 5 22 1}

test trim-log-start "a walk that did not start at the tool's code fails" -body {
    log_figures [bench_log {8E-13 6 5 0.0010 1.2E-12 22 22 0.0010} $even_carries] {5 22}
} -result {the walk at Cm = 800fF started at code 6, and the tool predicted 5}

test trim-log-count "a log with fewer walks than predictions fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010} $even_carries] {5 22}
} -result {the run walked 1 sensors, and the tool predicted 2}

test trim-log-carry-missing "a log without the carry at code 24 fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010} {0.032 0.027 -0.008 -0.013 -0.048}] {5}
} -result {FOLDER/run.log: no carry line for code 24}

test trim-log-garbled "a walk output that is not a number fails" -body {
    log_figures [bench_log {8E-13 5 5 0.001x} $even_carries] {5}
} -result {FOLDER/run.log:2: '0.001x' is not a number}

test trim-log-error "an error line of ngspice fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010} $even_carries {{Error: no such vector out}}] {5}
} -result {FOLDER/run.log:10: ngspice: Error: no such vector out}

test trim-log-full-scale "a full scale that is not above zero fails" -body {
    set path [bench_log {8E-13 5 5 0.0010} $even_carries]
    set text [string map {"full_scale 0.16" "full_scale -0.16"} [read_binary $path]]
    write_lines $path [list [string trimright $text]]
    log_figures $path {5}
} -result {the full scale is -160.0 mV, and the output must be above zero for Cm above Cr}

test trim-log-missing "a missing log fails" -body {
    log_figures [file join $root build tests trim_log no_run.log] {5}
} -result {FOLDER/no_run.log is missing}

# NGSPICE WALK
# The walk of the trim bench runs on a stand-in deck whose output at each
# code is OUTPUT, an expression of code. Gives the code and the measured
# codes, or the walk's error line.
proc walk_ngspice {output first} {
    set folder [scratch trim_walk]
    set text [read_binary [file join $::cases trim_walk_stand_in.sp]]
    set text [string map [list OUTPUT $output FIRST $first BENCHES [file join $::root benches]] $text]
    write_lines [file join $folder deck.sp] [list $text]
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log
    if {[regexp -line {^(trim error|Error).*$} $log error]} {
        return $error
    }
    if {![regexp -line {^walk \S+ \S+ (\d+) \S+$} $log - code]} {
        return "no walk line"
    }
    set codes {}
    foreach {- measured_code} [regexp -all -line -inline {^point (\d+) } $log] {
        lappend codes $measured_code
    }
    return [list $code [lsort -integer -unique $codes]]
}

# The same stand-ins as above, as ngspice expressions of code
test trim-ngspice-same-walks "the bench's walk takes the same codes as cocap::trim" -body {
    set mismatches {}
    foreach {simulate expression} {
        {linear 15.6} {0.005 * (15.6 - code)}
        {linear 10.2} {0.005 * (10.2 - code)}
        {linear 13.3} {0.005 * (13.3 - code)}
        {peak 0.002} {0.01 * (6 - abs(code - 13)) + 0.002 * (code - 13)}
        {peak -0.002} {0.01 * (6 - abs(code - 13)) - 0.002 * (code - 13)}
        {peak 0} {0.01 * (6 - abs(code - 13))}
        {linear 0.3} {0.005 * (0.3 - code)}
        {linear 30.8} {0.005 * (30.8 - code)}
    } {
        set tool [walked -simulate $simulate]
        set bench [walk_ngspice "{$expression}" 13]
        if {$tool ne $bench} {
            lappend mismatches $simulate $tool $bench
        }
    }
    set mismatches
} -result {}

test trim-ngspice-outside "the bench's walk reports a null outside the bank" -body {
    list [walk_ngspice {{0.005 * (-0.4 - code)}} 2] [walk_ngspice {{0.005 * (31.4 - code)}} 29]
} -result {{trim error: the null of Cm = 1E-12 lies outside the bank, the walk ends at code 0} {trim error: the null of Cm = 1E-12 lies outside the bank, the walk ends at code 31}}

# TRIM BENCH
# The bench runs on a stand-in front end whose nulls lie SHIFT codes above
# 5, 9, 13, 17 and 21, where the tool predicts 5, 9, 13, 18 and 22.
proc bench_run {shift args} {
    set folder [scratch trim_bench]
    set text [read_binary [file join $::cases trim_block_stand_in.spice]]
    write_lines [file join $folder cells.spice] [list [string map [list SHIFT $shift] $text]]
    set environment [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER mos_tt \
        SIGNOFF_HEADER [file join $::cases trim_header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] {*}$args]
    if {[catch {cocap::trim::bench $environment -size $::size} result options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] [string map [list $folder FOLDER] $result]]
    }
    set figures [dict create]
    foreach line [split $result \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

# The stand-in's carry step is 5 mV and its full scale at 1 pF is 30
# codes, 150 mV, so half a step is 1.667 % FS. Its nulls lie on codes, so
# the walk leaves no residual.
test trim-bench-figures "the bench's figures on the stand-in against a hand calculation, with a code one LSB from the tool's at mos_tt passing" -body {
    set figures [bench_run 0]
    dict with figures {}
    list $residual_pct $carry_residual_pct [expr {$walk_residual_pct < 1e-9}] $fs_mv $code_error_lsb \
        $code_1p1 $predicted_1p1
} -result {1.66667 1.66667 1 150 1 17 18}

test trim-bench-two-codes "a code two LSB from the tool's at mos_tt fails" -body {
    bench_run 2
} -result {{COCAP BENCH} {trim bench: the tool's predicted code is 2 LSB from the bench's at mos_tt, more than 1}}

test trim-bench-two-codes-sample "a mismatch sample may lie two LSB from the tool's code" -body {
    dict get [bench_run 2 SIGNOFF_SEED 3] code_error_lsb
} -result 2

test trim-bench-outside "a sample whose null leaves the bank fails" -body {
    string match {FOLDER/run.log:*: the null of Cm = 8E-13 lies outside the bank, the walk ends at code 0} \
        [lindex [bench_run -8] 1]
} -result 1

test trim-bench-no-header "a run without signoff's header fails" -body {
    bench_run 0 SIGNOFF_HEADER ""
} -result {{COCAP BENCH} {trim bench: SIGNOFF_HEADER is not set}}

test trim-bench-no-block "a netlist without the block gives an ngspice error, which fails" -body {
    set folder [scratch trim_bench_netlist]
    write_lines [file join $folder empty.spice] {{* no block}}
    lindex [bench_run 0 SIGNOFF_NETLIST [file join $folder empty.spice]] 0
} -result {COCAP BENCH}

cleanupTests
