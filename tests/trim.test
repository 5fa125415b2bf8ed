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
# linear falls by 5 mV per code and is zero at NULL, as the block's output
# falls with the code. peak rises by 10 mV per code up to code 13 and falls
# by 10 mV per code after it, with TILT per code added, so it crosses zero
# on both sides of 13. It does not describe the block.
proc linear {null code} {
    expr {0.005 * ($null - $code)}
}

proc peak {tilt code} {
    expr {0.01 * (6 - abs($code - 13)) + $tilt * ($code - 13)}
}

proc garbled {code} {
    return "no output"
}

# The code and the measured codes of a walk with a full scale of 150 mV,
# from the model's code for CM, or the error
proc walked {simulate {cm 1p}} {
    set result [trim_result -cm $cm -full_scale 0.15 -simulate $simulate]
    if {![dict exists $result code]} {
        return $result
    }
    list [dict get $result code] [lsort -integer [dict keys [dict get $result outputs]]]
}

proc codes {low high} {
    set codes {}
    for {set code $low} {$code <= $high} {incr code} {
        lappend codes $code
    }
    return $codes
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

test trim-model-ends "a null just inside each end of the bank takes the end code without a warning" -body {
    set results {}
    foreach cm {0.70p 1.39p} {
        set result [trim_result -cm $cm]
        lappend results [dict get $result code] [dict exists $result warning]
    }
    set results
} -result {0 0 31 0}

# BANK ENDS IN THE MODEL
# With the unit of 22.4998 fF, Cr at code 0 is 31 units = 697.494 fF and at
# code 31 it is 62 units = 1394.988 fF. Cl with the stray is 17962.4 fF,
# and the full scale is 0.76001 / 20.7024 = 0.036711.
# 0.685 pF at code 0: -12.494 / 19344.9 = -6.4585e-4, 1.759 % FS.
# 0.682 pF at code 0: -15.494 / 19341.9 = -8.0106e-4, 2.182 % FS.
# 1.41 pF at code 31: 15.012 / 20767.4 = 7.2287e-4, 1.969 % FS.
# 1.411 pF at code 31: 16.012 / 20768.4 = 7.7099e-4, 2.100 % FS.
test trim-model-below "a null just below code 0 within 2 % FS returns code 0 with a warning" -body {
    set result [trim_result -cm 0.685p]
    list [dict get $result code] [format %.3f [dict get $result residual_pct]] [dict get $result warning]
} -result {0 1.759 {the null of Cm = 685fF at mos_tt lies below code 0, outside the bank, and code 0 leaves 1.759 % FS, within 2 %}}

test trim-model-below-far "a null below code 0 beyond 2 % FS fails" -body {
    trim_result -cm 0.682p
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 682fF at mos_tt lies below code 0, outside the bank, and code 0 leaves 2.182 % FS, more than 2 %}}

test trim-model-above "a null just past code 31 within 2 % FS returns code 31 with a warning" -body {
    set result [trim_result -cm 1.41p]
    list [dict get $result code] [format %.3f [dict get $result residual_pct]] [dict get $result warning]
} -result {31 1.969 {the null of Cm = 1.41pF at mos_tt lies above code 31, outside the bank, and code 31 leaves 1.969 % FS, within 2 %}}

test trim-model-above-far "a null past code 31 beyond 2 % FS fails" -body {
    trim_result -cm 1.411p
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1.411pF at mos_tt lies above code 31, outside the bank, and code 31 leaves 2.100 % FS, more than 2 %}}

test trim-model-warning-printed "the warning is printed after the result line" -body {
    trim_result -cm 0.685p
    list
} -match glob -output {*code 0, residual 1.759 % FS (model)
warning: the null of Cm = 685fF at mos_tt lies below code 0*}

test trim-model-written "the result is written under the output folder" -body {
    trim_result -cm 1.15p
    set path [file join $root build tests trim_command mos_tt_1.15p.tcl]
    namespace eval written [list source $path]
    list $written::trim(code) $written::trim(source)
} -result {20 model}

# A fixed part of 30.5 units puts 1 pF at 1000 / 22.4998 - 30.5 = 13.94
# codes, where 31 units put it at 13.44, so the code becomes 14.
test trim-model-half-unit "a fractional fixed part is read and used" -body {
    set folder [scratch trim_half]
    set text [string map {"fixed_units) 31" "fixed_units) 30.5"} [read_binary $::size]]
    write_lines [file join $folder size.tcl] [list [string trimright $text]]
    set ::size [file join $folder size.tcl]
    dict get [trim_result -cm 1p] code
} -cleanup {
    set ::size [file join $cases trim_size.tcl]
} -result 14

# WALK
# From the model's code 13 for 1 pF, the walk goes up while the output is
# at least zero and down while it is below.
test trim-walk-up "a null above the predicted code is walked to" -body {
    walked {linear 15.6}
} -result {16 {13 14 15 16}}

test trim-walk-down "a null below the predicted code is walked to" -body {
    walked {linear 10.2}
} -result {10 {10 11 12 13}}

test trim-walk-stay "a predicted code that is the null costs two codes, in either direction" -body {
    list [walked {linear 13.3}] [walked {linear 12.7}]
} -result {{13 {13 14}} {13 {12 13}}}

test trim-walk-tie "of two equal outputs across the sign change the lower code is taken" -body {
    walked {linear 13.5}
} -result {13 {13 14}}

test trim-walk-residual "the walk's residual is the output there over the full scale" -body {
    set result [trim_result -cm 1p -full_scale 0.15 -simulate {linear 15.6}]
    format %.4f [dict get $result residual_pct]
} -result 1.3333

test trim-walk-bottom "a null just above code 0 ends there" -body {
    walked {linear 0.3}
} -result [list 0 [codes 0 13]]

test trim-walk-top "a null just below code 31 ends there" -body {
    walked {linear 30.8}
} -result [list 31 [codes 13 31]]

# BANK ENDS IN THE WALK
# linear falls by 5 mV per code and the full scale is 150 mV, so 2 % FS is
# 3 mV, 0.6 of a code. A null at -0.4 leaves -2 mV at code 0, 1.333 % FS,
# and one at -0.7 leaves -3.5 mV, 2.333 % FS. Past code 31 the nulls at
# 31.4 and 31.7 leave 2 and 3.5 mV.
test trim-walk-below "a null just below code 0 within 2 % FS ends at code 0 with a warning" -body {
    set result [trim_result -cm 1p -full_scale 0.15 -simulate {linear -0.4}]
    list [dict get $result code] [format %.3f [dict get $result residual_pct]] [dict get $result warning]
} -result {0 1.333 {the null of Cm = 1pF at mos_tt lies below code 0, outside the bank, and code 0 leaves 1.333 % FS, within 2 %}}

test trim-walk-below-far "a null below code 0 beyond 2 % FS fails" -body {
    walked {linear -0.7}
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1pF at mos_tt lies below code 0, outside the bank, and code 0 leaves 2.333 % FS, more than 2 %}}

test trim-walk-above "a null just past code 31 within 2 % FS ends at code 31 with a warning" -body {
    set result [trim_result -cm 1p -full_scale 0.15 -simulate {linear 31.4}]
    list [dict get $result code] [format %.3f [dict get $result residual_pct]] [dict get $result warning]
} -result {31 1.333 {the null of Cm = 1pF at mos_tt lies above code 31, outside the bank, and code 31 leaves 1.333 % FS, within 2 %}}

test trim-walk-above-far "a null past code 31 beyond 2 % FS fails" -body {
    walked {linear 31.7}
} -result {{COCAP TRIM} {cocap::trim: the null of Cm = 1pF at mos_tt lies above code 31, outside the bank, and code 31 leaves 2.333 % FS, more than 2 %}}

# The model's code for 0.685 pF is 0, where linear -0.4 points out of the
# bank at once. The walk measures code 1 as well, as the bench needs both
# to place the null.
test trim-walk-start-end "a walk that starts on code 0 and points out measures its neighbour and stays" -body {
    walked {linear -0.4} 0.685p
} -result {0 {0 1}}

# NON-MONOTONIC
# The walk trusts the sign alone. peak -0.001 is 60 mV at code 13 and
# crosses zero between 18 (5 mV) and 19 (-6 mV), and again between 7
# (6 mV) and 6 (-3 mV). The output is positive at 13, so the walk goes up
# and ends at 18, and never sees code 6, where the output is smaller.
test trim-walk-non-monotonic "on an output that crosses zero twice the walk follows the sign from its start" -body {
    walked {peak -0.001}
} -result [list 18 [codes 13 19]]

test trim-walk-garbled "a simulator that gives no number fails" -body {
    walked garbled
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
# A log as the bench writes it, with walks of SENSOR FIRST CODE OUTPUT PAIR
# PAIR_OUTPUT, the full scale of 160 mV, and the six carry codes whose
# outputs are given in order. The stand-in model has a unit of 25 fF and 31
# fixed units, so code c puts Cr at (31 + c) 25 fF.
set stand_in_model {unit 25e-15 fixed 31 top 31}

proc bench_log {walks carries {more {}}} {
    set lines {}
    foreach {sensor first code value pair other} $walks {
        lappend lines "point $code $value" "point $pair $other" "walk $sensor $first $code $value $pair $other"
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

# The figures of a log whose walks are for SENSORS with the tool's codes
# PREDICTED, or the error
proc log_figures {path predicted {sensors {0.8e-12 1.2e-12}}} {
    if {[catch {cocap::measure::trim_figures [cocap::measure::trim_log $path] \
        [lrange $sensors 0 [llength $predicted]-1] $predicted $::stand_in_model} result]} {
        return [string map [list [file dirname $path] FOLDER] $result]
    }
    return $result
}

set even_carries {0.032 0.027 -0.008 -0.013 -0.048 -0.053}

# 0.8 pF walks from 5 down to 4 and ends at 5 with -3 mV against 7 mV.
# 1.2 pF starts at 5 + 22 - 5 = 22 and ends there with 1 mV against -4 mV
# at 23. The worst walked output is 3 mV, 1.875 % of 160 mV, over half the
# carry step of 5 mV, 1.5625 %.
set good_walks {8E-13 5 5 -0.0030 4 0.0070 1.2E-12 22 22 0.0010 23 -0.0040}

test trim-log-walk-worst "a walked output above half a carry step sets the residual" -body {
    set figures [log_figures [bench_log $good_walks $even_carries] {5 22}]
    list [format %.4f [dict get $figures residual_pct]] [format %.4f [dict get $figures carry_residual_pct]]
} -result {1.8750 1.5625}

test trim-log-walk-worst-reversed "the worst walked output counts in either order" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040 1.2E-12 22 22 -0.0030 21 0.0070} \
        $even_carries] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 1.8750

test trim-log-carry-first "the largest step at the first carry sets the residual" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0001 6 -0.0049 1.2E-12 22 22 0.0001 23 -0.0049} \
        {0.032 0.025 -0.008 -0.013 -0.048 -0.053}] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 2.1875

test trim-log-carry-last "the largest step at the last carry sets the residual" -body {
    set figures [log_figures [bench_log {8E-13 5 5 0.0001 6 -0.0049 1.2E-12 22 22 0.0001 23 -0.0049} \
        {0.032 0.027 -0.008 -0.013 -0.046 -0.053}] {5 22}]
    format %.4f [dict get $figures residual_pct]
} -result 2.1875

test trim-log-codes "each walk prints its code beside the tool's" -body {
    set figures [log_figures [bench_log {8E-13 5 4 0.0010 5 -0.0040 1.2E-12 21 21 0.0010 22 -0.0040} \
        $even_carries] {5 22}]
    list [dict get $figures code_0p8] [dict get $figures predicted_0p8] [dict get $figures code_1p2] \
        [dict get $figures code_error_lsb]
} -result {4 5 21 1}

# NULLS
# 0.8 pF: 5 + (4 - 5) (-0.003) / (-0.003 - 0.007) = 4.7 codes, so Cr at the
# null is 35.7 x 25 = 892.5 fF, 92.5 fF above Cm. 1.2 pF: 22 + 0.001 /
# 0.005 = 22.2 codes, 53.2 x 25 = 1330 fF, 130 fF above Cm.
test trim-log-nulls "each null is interpolated at the sign change, as the offset of Cr there from Cm" -body {
    set figures [log_figures [bench_log $good_walks $even_carries] {5 22}]
    list [format %.3f [dict get $figures null_0p8_ff]] [format %.3f [dict get $figures null_1p2_ff]]
} -result {92.500 130.000}

# 0.8 pF ends at code 0 with -4 mV, and code 1 gives -9 mV, so the null
# lies at 0 + (1 - 0) (-0.004) / (-0.004 + 0.009) = -0.8 codes: 30.2 x 25 =
# 755 fF, 45 fF below Cm. Its walk residual is 4 mV, 2.5 % of 160 mV, which
# the row judges. 1.2 pF starts at 0 + 22 - 5 = 17.
test trim-log-below "a null below the bank is a measured figure, extrapolated from code 0 and code 1" -body {
    set figures [log_figures [bench_log {8E-13 5 0 -0.0040 1 -0.0090 1.2E-12 17 17 0.0010 18 -0.0040} \
        $even_carries] {5 22}]
    list [format %.3f [dict get $figures null_0p8_ff]] [format %.4f [dict get $figures residual_pct]] \
        [dict get $figures code_0p8]
} -result {-45.000 2.5000 0}

# 0.8 pF ends at 14, so 1.2 pF starts at 14 + 17 = 31, where it ends with
# 2 mV against 7 mV at 30. The null lies at 31 + (30 - 31) 0.002 / (0.002 -
# 0.007) = 31.4 codes: 62.4 x 25 = 1560 fF, 360 fF above Cm.
test trim-log-above "a null above the bank is extrapolated from code 31 and code 30" -body {
    set figures [log_figures [bench_log {8E-13 5 14 0.0010 15 -0.0040 1.2E-12 31 31 0.0020 30 0.0070} \
        $even_carries] {5 22}]
    list [format %.3f [dict get $figures null_1p2_ff]] [format %.4f [dict get $figures walk_residual_pct]]
} -result {360.000 1.2500}

test trim-log-start "a walk that did not start by the start rule fails" -body {
    list [log_figures [bench_log {8E-13 6 5 0.0010 6 -0.0040 1.2E-12 22 22 0.0010 23 -0.0040} $even_carries] {5 22}] \
        [log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040 1.2E-12 21 21 0.0010 22 -0.0040} $even_carries] {5 22}]
} -result {{the walk at Cm = 800fF started at code 6, where the start rule gives 5} {the walk at Cm = 1.2pF started at code 21, where the start rule gives 22}}

# 0.8 pF ends at 20, and 20 + 17 = 37 is clamped to 31
test trim-log-start-clamped "a later start beyond the bank is clamped to its end" -body {
    set figures [log_figures [bench_log {8E-13 5 20 0.0010 21 -0.0040 1.2E-12 31 30 -0.0010 29 0.0040} \
        $even_carries] {5 22}]
    dict get $figures code_1p2
} -result 30

test trim-log-not-smaller "a walk that ends on the larger output of a sign change fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0040 6 -0.0010 1.2E-12 22 22 0.0010 23 -0.0040} $even_carries] {5 22}
} -result {the walk at Cm = 800fF ended at code 5, where code 6 has the smaller output}

test trim-log-tie "a tie across the sign change must end on the lower code" -body {
    list [dict get [log_figures [bench_log {8E-13 5 5 0.0025 6 -0.0025} $even_carries] {5}] code_0p8] \
        [log_figures [bench_log {8E-13 5 6 -0.0025 5 0.0025} $even_carries] {5}]
} -result {5 {the walk at Cm = 800fF ended at code 6, where code 5 has the smaller output}}

test trim-log-no-sign-change "a walk that ends inside the bank without a sign change fails" -body {
    list [log_figures [bench_log {8E-13 5 10 0.0020 11 0.0010} $even_carries] {5}] \
        [log_figures [bench_log {8E-13 5 0 0.0020 1 0.0010} $even_carries] {5}]
} -result {{the walk at Cm = 800fF ended at code 10 with no sign change towards code 11, and not at the end of the bank that its output points to} {the walk at Cm = 800fF ended at code 0 with no sign change towards code 1, and not at the end of the bank that its output points to}}

test trim-log-not-adjacent "a walk that ends on two codes that are not neighbours fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010 7 -0.0040} $even_carries] {5}
} -result {the walk at Cm = 800fF ended on codes 5 and 7, which are not adjacent codes of the bank from 0 to 31}

test trim-log-flat "two adjacent codes with the same output give the null no place" -body {
    log_figures [bench_log {8E-13 5 0 -0.0020 1 -0.0020} $even_carries] {5}
} -result {the walk at Cm = 800fF: codes 0 and 1 give the same output, so the null has no place}

test trim-log-sensor "a walk for another Cm than the bench's fails" -body {
    log_figures [bench_log {9E-13 5 5 0.0010 6 -0.0040} $even_carries] {5}
} -result {the walk at Cm = 900fF is for the bench's Cm = 800fF}

test trim-log-count "a log with fewer walks than predictions fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040} $even_carries] {5 22}
} -result {the run walked 1 sensors, and the bench has 2 with 2 predicted codes}

test trim-log-carry-missing "a log without the carry at code 24 fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040} {0.032 0.027 -0.008 -0.013 -0.048}] {5}
} -result {FOLDER/run.log: no carry line for code 24}

test trim-log-garbled "a walk output that is not a number, or a walk line without its pair, fails" -body {
    set results [list [log_figures [bench_log {8E-13 5 5 0.001x 6 -0.0040} $even_carries] {5}]]
    set path [bench_log {8E-13 5 5 0.0010 6 -0.0040} $even_carries {{walk 8E-13 5 5 0.0010}}]
    lappend results [log_figures $path {5}]
} -result {{FOLDER/run.log:3: '0.001x' is not a number} {FOLDER/run.log:11: a walk line has a sensor, a first code, a code and its output, and a second code and its output, not 'walk 8E-13 5 5 0.0010'}}

test trim-log-error "an error line of ngspice fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040} $even_carries {{Error: no such vector out}}] {5}
} -result {FOLDER/run.log:11: ngspice: Error: no such vector out}

test trim-log-no-stop "a walk that did not stop fails" -body {
    log_figures [bench_log {8E-13 5 5 0.0010 6 -0.0040} $even_carries \
        {{trim error: the walk from code 5 at Cm = 8E-13 did not stop}}] {5}
} -result {FOLDER/run.log:11: the walk from code 5 at Cm = 8E-13 did not stop}

test trim-log-full-scale "a full scale that is not above zero fails" -body {
    set path [bench_log {8E-13 5 5 0.0010 6 -0.0040} $even_carries]
    set text [string map {"full_scale 0.16" "full_scale -0.16"} [read_binary $path]]
    write_lines $path [list [string trimright $text]]
    log_figures $path {5}
} -result {the full scale is -160.0 mV, and the output must be above zero for Cm above Cr}

test trim-log-missing "a missing log fails" -body {
    log_figures [file join $root build tests trim_log no_run.log] {5}
} -result {FOLDER/no_run.log is missing}

# NGSPICE WALK
# The walk of the trim bench runs on a stand-in deck whose output at each
# code is OUTPUT, an expression of code, which the deck's B source reads as
# the voltage v(code) that the trim sources set. Gives the code and the
# measured codes, or the walk's error line, and with LINE the walk line
# itself.
proc walk_ngspice {output first {line 0}} {
    set folder [scratch trim_walk]
    set text [read_binary [file join $::cases trim_walk_stand_in.sp]]
    set output [string map {code v(code)} $output]
    set text [string map [list OUTPUT $output FIRST $first BENCHES [file join $::root benches]] $text]
    write_lines [file join $folder deck.sp] [list $text]
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log
    if {[regexp -line {^(trim error|Error).*$} $log error]} {
        return $error
    }
    if {![regexp -line {^walk \S+ \S+ (\d+) .*$} $log walk code]} {
        return "no walk line"
    }
    if {$line} {
        return $walk
    }
    set codes {}
    foreach {- measured_code} [regexp -all -line -inline {^point (\d+) } $log] {
        lappend codes $measured_code
    }
    return [list $code [lsort -integer -unique $codes]]
}

# The stand-ins above as ngspice expressions of code, each with the Cm
# whose model code the command starts from: 13 for 1 pF, 0 for 0.685 pF.
# The bench's walk must measure the same codes and end on the same one.
test trim-ngspice-same-walks "the bench's walk takes the same codes as cocap::trim" -body {
    set mismatches {}
    foreach {simulate cm first expression} {
        {linear 15.6} 1p 13 {0.005 * (15.6 - code)}
        {linear 10.2} 1p 13 {0.005 * (10.2 - code)}
        {linear 13.3} 1p 13 {0.005 * (13.3 - code)}
        {linear 12.7} 1p 13 {0.005 * (12.7 - code)}
        {linear 13.5} 1p 13 {0.005 * (13.5 - code)}
        {linear 0.3} 1p 13 {0.005 * (0.3 - code)}
        {linear 30.8} 1p 13 {0.005 * (30.8 - code)}
        {linear -0.4} 1p 13 {0.005 * (-0.4 - code)}
        {linear 31.4} 1p 13 {0.005 * (31.4 - code)}
        {linear -0.4} 0.685p 0 {0.005 * (-0.4 - code)}
        {peak -0.001} 1p 13 {0.01 * (6 - abs(code - 13)) - 0.001 * (code - 13)}
    } {
        set tool [walked $simulate $cm]
        set bench [walk_ngspice $expression $first]
        if {$tool ne $bench} {
            lappend mismatches $simulate $tool $bench
        }
    }
    set mismatches
} -result {}

test trim-ngspice-outside "the bench's walk reports the end code and its neighbour for a null outside the bank" -body {
    list [walk_ngspice {0.005 * (-0.4 - code)} 2 1] [walk_ngspice {0.005 * (31.4 - code)} 31 1]
} -result {{walk 1E-12 2 0 -0.002 1 -0.007} {walk 1E-12 31 31 0.002 30 0.007}}

# TRIM BENCH
# The bench runs on a stand-in front end whose output falls by 5 mV per
# code, with nulls SHIFT codes above 5, 9, 13, 17 and 21, where the tool
# predicts 5, 9, 13, 18 and 22. Gives the figures, or the error code and
# message.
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

# The walk lines and the number of transients of the last bench run
proc bench_walks {} {
    set log [read_binary [file join $::root build tests trim_bench run.log]]
    list [regexp -all -line -inline {^walk .*$} $log] [regexp -all -line {^point } $log]
}

# The stand-in's carry step is 5 mV and its full scale at 1 pF is 30
# codes, 150 mV, so half a step is 1.667 % FS. Its nulls lie on codes, so
# the walk leaves no residual. With the unit of 22.4998 fF at cap_typ and
# 31 fixed units, the null of 0.8 pF at code 5 is 36 x 22.4998 - 800 =
# 9.993 fF, and that of 1.2 pF at code 21 is 52 x 22.4998 - 1200 = -30.010
# fF.
test trim-bench-figures "the bench's figures on the stand-in against a hand calculation, with a code one LSB from the tool's at mos_tt passing" -body {
    set figures [bench_run 0]
    dict with figures {}
    list $residual_pct $carry_residual_pct [expr {$walk_residual_pct < 1e-9}] $fs_mv $code_error_lsb \
        $code_1p1 $predicted_1p1 [format %.3f $null_0p8_ff] [format %.3f $null_1p2_ff]
} -result {1.66667 1.66667 1 150 1 17 18 9.993 -30.010}

# With SHIFT 0.4 each null lies 0.4 codes above the code found, where the
# output is 2 mV, and the full scale at 1 pF is 0.005 (43.4 - 13) = 152 mV.
# The walk residual is 2 / 152 = 1.316 %, the carries' 2.5 / 152 = 1.645 %.
# The nulls are (31 + 5.4) 22.4998 - 800 = 18.99 fF up to (31 + 21.4)
# 22.4998 - 1200 = -21.01 fF. Each walk costs two transients, and the
# full scale and the carries seven more.
test trim-bench-nulls "the nulls between codes, the nulls file and the transients of a run against a hand calculation" -body {
    set figures [bench_run 0.4]
    dict with figures {}
    list [format %.3f $walk_residual_pct] [format %.3f $residual_pct] [format %.2f $null_0p8_ff] \
        [format %.2f $null_1p2_ff] [read_binary [file join $root build tests trim_bench nulls.txt]] \
        [lindex [bench_walks] 1]
} -result {1.316 1.645 18.99 -21.01 {null 0.8p 18.9927
null 0.9p 8.99192
null 1p -1.00888
null 1.1p -11.0097
null 1.2p -21.0105
} 17}

# At the operating point the stand-in's sensor carries no current, so at
# code 0 outp lies at 0.005 x (0 - 27) = -135 mV by hand.
test trim-bench-nodeset "the walk's run starts from the operating point run's nodesets, without the trim pins" -body {
    bench_run 0
    set folder [file join $root build tests trim_bench]
    set nodesets [read_binary [file join $folder nodeset.spice]]
    list [regexp -line "^\\.include [file join $folder nodeset.spice]\$" [read_binary [file join $folder run.sp]]] \
        [regexp -line {^\.nodeset v\(outp\)=-0\.135$} $nodesets] [regexp {v\(trim} $nodesets]
} -result {1 1 0}

# With SHIFT 2.4 the first walk goes from 5 up to the sign change between
# 7 and 8, four transients, and finds 7. The later walks start at 7 plus
# the tool's steps of 4, 8, 13 and 17 codes, at 11, 15, 20 and 24, and take
# two transients each: 12 in all and 7 for the full scale and the carries.
# Each sensor's code there is SENSOR FIRST CODE and the other code of the
# pair.
test trim-bench-offset-once "a sample's offset is walked at the first sensor only" -body {
    set figures [bench_run 2.4 SIGNOFF_SEED 3]
    lassign [bench_walks] walks count
    set codes {}
    foreach walk $walks {
        lappend codes [lrange $walk 1 3] [lindex $walk 5]
    }
    list [dict get $figures code_error_lsb] $codes $count
} -result {2 {{8E-13 5 7} 8 {9E-13 11 11} 12 {1E-12 15 15} 16 {1.1E-12 20 19} 20 {1.2E-12 24 23} 24} 19}

# With SHIFT 2 the walks find 7, 11, 15, 19 and 23 where the tool predicts
# 5, 9, 13, 18 and 22.
test trim-bench-two-codes "a code two LSB from the tool's at mos_tt gives the figures, and the code check fails" -body {
    set figures [bench_run 2]
    set folder [file join $root build tests trim_bench]
    list [dict get $figures code_error_lsb] [dict get $figures residual_pct] \
        [read_binary [file join $folder codes.txt]] [cocap::trim::code_text [cocap::trim::code_check $folder]]
} -result {2 1.66667 {code 0.8p 7 5
code 0.9p 11 9
code 1p 15 13
code 1.1p 19 18
code 1.2p 23 22
} {trim code: the tool's code is 2 LSB from the bench's at mos_tt, at Cm = 0.8p (bench 7, tool 5), more than 1}}

# With SHIFT -8 the null of 0.8 pF lies at code -3. The walk ends at code 0
# with 0.005 (-3 - 0) = -15 mV, 10 % of the full scale of 0.005 (70 - 27 -
# 8 - 5) = 150 mV, and the null is extrapolated from codes 0 and 1 to -3:
# 28 x 22.4998 - 800 = -170.006 fF.
test trim-bench-outside "a sample whose null leaves the bank is measured, and the row judges it" -body {
    set figures [bench_run -8 SIGNOFF_SEED 1]
    dict with figures {}
    list $code_0p8 $walk_residual_pct $residual_pct $null_0p8_ff \
        [lindex [split [read_binary [file join $root build tests trim_bench nulls.txt]] \n] 0]
} -result {0 10 10 -170.006 {null 0.8p -170.006}}

test trim-bench-no-header "a run without signoff's header fails" -body {
    bench_run 0 SIGNOFF_HEADER ""
} -result {{COCAP BENCH} {trim bench: SIGNOFF_HEADER is not set}}

test trim-bench-no-block "a netlist without the block gives an ngspice error, which fails and leaves no nulls" -body {
    set folder [scratch trim_bench_netlist]
    write_lines [file join $folder empty.spice] {{* no block}}
    list [lindex [bench_run 0 SIGNOFF_NETLIST [file join $folder empty.spice]] 0] \
        [file exists [file join $root build tests trim_bench nulls.txt]]
} -result {{COCAP BENCH} 0}

# CODE CHECK
# A codes.txt of the sensors' bench and tool codes, given as pairs
proc put_codes {name pairs} {
    set folder [scratch code_check_$name]
    set lines {}
    foreach sensor $cocap::trim::sensors pair $pairs {
        lappend lines "code $sensor [join $pair { }]"
    }
    write_lines [file join $folder codes.txt] $lines
    return $folder
}

test code-check-limit "one LSB passes and two fail, above and below the tool's code" -body {
    set results {}
    foreach pairs {
        {{5 5} {9 9} {13 14} {17 17} {21 21}}
        {{5 5} {9 9} {13 15} {17 17} {21 21}}
        {{5 5} {9 9} {13 11} {17 17} {21 21}}
    } {
        set result [cocap::trim::code_check [put_codes limit $pairs]]
        lappend results [dict get $result error] [dict get $result within]
    }
    set results
} -result {1 1 2 0 2 0}

test code-check-worst "the largest error is found first or last, in both orders" -body {
    set results {}
    foreach pairs {
        {{5 8} {9 9} {13 13} {17 17} {21 23}}
        {{5 7} {9 9} {13 13} {17 17} {21 24}}
    } {
        set result [cocap::trim::code_check [put_codes worst $pairs]]
        lappend results [dict get $result sensor] [dict get $result error]
    }
    set results
} -result {0.8p 3 1.2p 3}

# The message of the code check on FOLDER, without the folder
proc code_message {folder} {
    catch {cocap::trim::code_check $folder} message
    string map [list $folder/ ""] $message
}

test code-check-garbled "a missing file, a word, a negative code, a sensor twice or missing fail" -body {
    set folder [scratch code_check_garbled]
    set messages [list [code_message $folder]]
    foreach lines {
        {"code 0.8p 5 five"}
        {"code 0.8p -1 5"}
        {"code 0.8p 5 5" "code 0.8p 5 5"}
        {"code 0.8p 5 5" "code 0.9p 9 9" "code 1p 13 13" "code 1.1p 17 17"}
    } {
        write_lines [file join $folder codes.txt] $lines
        lappend messages [code_message $folder]
    }
    set messages
} -result {{code check: codes.txt is missing} {code check: codes.txt line 1 is not 'code SENSOR BENCH TOOL' with a sensor of 0.8p, 0.9p, 1p, 1.1p, 1.2p: 'code 0.8p 5 five'} {code check: codes.txt line 1 is not 'code SENSOR BENCH TOOL' with a sensor of 0.8p, 0.9p, 1p, 1.1p, 1.2p: 'code 0.8p -1 5'} {code check: codes.txt line 2 gives the sensor 0.8p twice} {code check: codes.txt has no code for the sensor 1.2p}}

test code-check-script "the script prints its line and exits 1 past one LSB" -body {
    set script [file join $root scripts trim_code.tcl]
    list [run [info nameofexecutable] $script -run [put_codes script_pass {{5 5} {9 9} {13 14} {17 17} {21 21}}]] \
        [run [info nameofexecutable] $script -run [put_codes script_fail {{5 5} {9 9} {13 15} {17 17} {21 21}}]] \
        [lindex [run [info nameofexecutable] $script -run [scratch code_check_none]] 0]
} -result {{0 {trim code: the tool's code is 1 LSB from the bench's at mos_tt, at Cm = 1p (bench 13, tool 14)}} {1 {trim code: the tool's code is 2 LSB from the bench's at mos_tt, at Cm = 1p (bench 13, tool 15), more than 1}} 1}

# NULL SPREAD
# tests/cases/null_spread holds stand-in runs at mos_tt and mos_ss, each
# with two samples, and tests/cases/null_offset.tcl their sigmas: 10, 11,
# 12, 13 and 14 fF for 0.8 to 1.2 pF at mos_tt and twice that at mos_ss.
# Sample 1 at mos_tt lies 0.2 sigma above the run without mismatch at
# every sensor (-3 = -5 + 2, ..., 5.8 = 3 + 2.8) and sample 2 0.2 sigma
# below it. At mos_ss the samples lie 1.4 sigma above and below (48 = 20 +
# 28, ..., -11.2 = 28 - 39.2). The sum of z squared is 10 x 0.04 + 10 x
# 1.96 = 20 over 20 values, so the spread is 1.
proc spread_copy {} {
    set folder [scratch null_spread]
    file copy [file join $::cases null_spread] [file join $folder trim]
    file copy [file join $::cases null_offset.tcl] [file join $folder offset.tcl]
    return $folder
}

# The exit code and last line of scripts/null_spread.tcl on the copy in
# FOLDER
proc spread_script {folder} {
    lassign [run [info nameofexecutable] [file join $::root scripts null_spread.tcl] \
        -spec [file join $folder trim] -offset [file join $folder offset.tcl]] code line
    list $code [string map [list $folder FOLDER] $line]
}

# The stand-in's sigmas over FACTOR, which multiplies the spread by FACTOR
proc spread_scaled {folder factor} {
    set sigma [cocap::trim::read_array [file join $::cases null_offset.tcl] sigma]
    set lines {}
    dict for {key value} $sigma {
        lappend lines "set sigma($key) [expr {$value / $factor}]"
    }
    write_lines [file join $folder offset.tcl] $lines
}

proc spread_nulls {folder run values} {
    set lines {}
    foreach sensor {0.8p 0.9p 1p 1.1p 1.2p} value $values {
        lappend lines "null $sensor $value"
    }
    write_lines [file join $folder trim $run nulls.txt] $lines
}

# The stand-in's z are 0.2 at mos_tt and 1.4 at mos_ss in rms, over two
# samples each, so the spread is the square root of (0.04 + 1.96) / 2, 1.
test null-spread-stand-in "the stand-in runs give a spread of 1, with each corner's rms of z" -body {
    set folder [spread_copy]
    set result [cocap::trim::spread [file join $folder trim] [file join $folder offset.tcl]]
    set rows {}
    foreach row [dict get $result rows] {
        lassign $row corner sensor rms count
        lappend rows "$corner $sensor [format %.3f $rms] $count"
    }
    list [format %.6f [dict get $result spread]] [dict get $result samples] $rows [spread_script $folder]
} -result {1.000000 4 {{mos_tt 0.8p 0.200 2} {mos_tt 0.9p 0.200 2} {mos_tt 1p 0.200 2} {mos_tt 1.1p 0.200 2} {mos_tt 1.2p 0.200 2} {mos_ss 0.8p 1.400 2} {mos_ss 0.9p 1.400 2} {mos_ss 1p 1.400 2} {mos_ss 1.1p 1.400 2} {mos_ss 1.2p 1.400 2}} {0 {null spread = 1.000 of the prediction (4 samples)}}}

test null-spread-table "the script prints the table and the spread line" -body {
    set folder [spread_copy]
    exec [info nameofexecutable] [file join $root scripts null_spread.tcl] \
        -spec [file join $folder trim] -offset [file join $folder offset.tcl]
} -result {corner       sensor     rms z  count
mos_tt       0.8p       0.200      2
mos_tt       0.9p       0.200      2
mos_tt       1p         0.200      2
mos_tt       1.1p       0.200      2
mos_tt       1.2p       0.200      2
mos_ss       0.8p       1.400      2
mos_ss       0.9p       1.400      2
mos_ss       1p         1.400      2
mos_ss       1.1p       1.400      2
mos_ss       1.2p       1.400      2
null spread = 1.000 of the prediction (4 samples)}

# The sigmas over 0.59, 0.61, 1.49 and 1.51 make the spread that factor.
test null-spread-bounds "a spread just outside 0.6 or 1.5 fails and one just inside passes" -body {
    set results {}
    foreach factor {0.59 0.61 1.49 1.51} {
        set folder [spread_copy]
        spread_scaled $folder $factor
        lappend results [spread_script $folder]
    }
    set results
} -result {{1 {null spread: 0.590 lies outside 0.6 to 1.5}} {0 {null spread = 0.610 of the prediction (4 samples)}} {0 {null spread = 1.490 of the prediction (4 samples)}} {1 {null spread: 1.510 lies outside 0.6 to 1.5}}}

# The samples exchange their z: 1.4 sigma at mos_tt, 14 to 19.6 fF about
# -5 to 3 fF, and 0.2 sigma at mos_ss, 4 to 5.6 fF about 20 to 28 fF. The
# spread stays 1 and the corners' rows change places.
test null-spread-swapped "corners with unequal spreads, the other way round" -body {
    set folder [spread_copy]
    spread_nulls $folder mos_tt_sample_1 {9 12.4 15.8 19.2 22.6}
    spread_nulls $folder mos_tt_sample_2 {-19 -18.4 -17.8 -17.2 -16.6}
    spread_nulls $folder mos_ss_sample_1 {24 26.4 28.8 31.2 33.6}
    spread_nulls $folder mos_ss_sample_2 {16 17.6 19.2 20.8 22.4}
    set result [cocap::trim::spread [file join $folder trim] [file join $folder offset.tcl]]
    list [format %.3f [lindex [dict get $result rows] 0 2]] [format %.3f [lindex [dict get $result rows] 5 2]] \
        [spread_script $folder]
} -result {1.400 0.200 {0 {null spread = 1.000 of the prediction (4 samples)}}}

# Without mos_ss sample 2: 10 x 0.04 + 5 x 1.96 = 10.2 over 15, spread
# 0.825. Without mos_tt sample 2: 5 x 0.04 + 10 x 1.96 = 19.8 over 15,
# spread 1.149. A mean of the corners' rms would give 0.8 both times.
test null-spread-unequal "corners with unequal sample counts pool every z, either way round" -body {
    set results {}
    foreach run {mos_ss_sample_2 mos_tt_sample_2} {
        set folder [spread_copy]
        file delete -force [file join $folder trim $run]
        lappend results [spread_script $folder]
    }
    set results
} -result {{0 {null spread = 0.825 of the prediction (3 samples)}} {0 {null spread = 1.149 of the prediction (3 samples)}}}

test null-spread-missing-nulls "a run without nulls.txt fails" -body {
    set folder [spread_copy]
    file delete [file join $folder trim mos_tt_sample_1 nulls.txt]
    spread_script $folder
} -result {1 {null spread: FOLDER/trim/mos_tt_sample_1/nulls.txt is missing}}

test null-spread-garbled "a garbled line, a sensor not in the list, a sensor given twice or missing fails" -body {
    set results {}
    foreach lines {
        {{null 0.8p 1.2.3}}
        {{null 0.7p 3}}
        {{null 0.8p 3} {null 0.8p 4}}
        {{null 0.8p 3} {null 0.9p 3} {null 1p 3} {null 1.1p 3}}
        {{nul 0.8p 3}}
    } {
        set folder [spread_copy]
        write_lines [file join $folder trim mos_ss nulls.txt] $lines
        lappend results [lindex [spread_script $folder] 1]
    }
    set results
} -result {{null spread: FOLDER/trim/mos_ss/nulls.txt line 1 is not 'null SENSOR OFFSET_FF' with a sensor of 0.8p, 0.9p, 1p, 1.1p, 1.2p: 'null 0.8p 1.2.3'} {null spread: FOLDER/trim/mos_ss/nulls.txt line 1 is not 'null SENSOR OFFSET_FF' with a sensor of 0.8p, 0.9p, 1p, 1.1p, 1.2p: 'null 0.7p 3'} {null spread: FOLDER/trim/mos_ss/nulls.txt line 2 gives the sensor 0.8p twice} {null spread: FOLDER/trim/mos_ss/nulls.txt has no null for the sensor 1.2p} {null spread: FOLDER/trim/mos_ss/nulls.txt line 1 is not 'null SENSOR OFFSET_FF' with a sensor of 0.8p, 0.9p, 1p, 1.1p, 1.2p: 'nul 0.8p 3'}}

test null-spread-missing-sigma "an offset file without a sigma for a sampled corner and sensor, or with one that is not above zero, fails" -body {
    set results {}
    foreach {key value} {mos_ss,1.1p "" mos_tt,1p 0 mos_tt,0.9p wide} {
        set folder [spread_copy]
        set lines {}
        dict for {name sigma} [cocap::trim::read_array [file join $cases null_offset.tcl] sigma] {
            if {$name ne $key} {
                lappend lines "set sigma($name) $sigma"
            } elseif {$value ne ""} {
                lappend lines "set sigma($name) $value"
            }
        }
        write_lines [file join $folder offset.tcl] $lines
        lappend results [lindex [spread_script $folder] 1]
    }
    set results
} -result {{null spread: FOLDER/offset.tcl has no sigma(mos_ss,1.1p)} {null spread: sigma(mos_tt,1p) in FOLDER/offset.tcl is '0', not a number above zero} {null spread: sigma(mos_tt,0.9p) in FOLDER/offset.tcl is 'wide', not a number above zero}}

test null-spread-missing-offset "a missing or unreadable offset file fails" -body {
    set folder [spread_copy]
    file delete [file join $folder offset.tcl]
    set results [list [spread_script $folder]]
    write_lines [file join $folder offset.tcl] {{set sigma(mos_tt,0.8p}}
    lappend results [spread_script $folder]
} -result {{1 {null spread: no offset file FOLDER/offset.tcl, run cocap::size frontend first}} {1 {cocap::trim: FOLDER/offset.tcl cannot be read: can't read "sigma(mos_tt,0.8p": no such variable}}}

test null-spread-no-corner-run "samples without their corner's run fail" -body {
    set folder [spread_copy]
    file delete -force [file join $folder trim mos_ss]
    spread_script $folder
} -result {1 {null spread: FOLDER/trim has samples of mos_ss and no run mos_ss without mismatch}}

test null-spread-no-sample "runs without any sample, or no runs, fail" -body {
    set folder [spread_copy]
    foreach run [glob -directory [file join $folder trim] *_sample_*] {
        file delete -force $run
    }
    set results [list [spread_script $folder]]
    file delete -force [file join $folder trim]
    lappend results [spread_script $folder]
} -result {{1 {null spread: FOLDER/trim holds no mismatch sample}} {1 {null spread: no run folder FOLDER/trim}}}

cleanupTests
