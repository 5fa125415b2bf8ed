package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

# The sweep table of the outputs VOUTS, one row per grid point from dC = 0,
# with the common mode rising from 1.20 V to 1.25 V. DCS replaces the grid.
proc put_sweep {folder vouts {dcs {}}} {
    set count [llength $vouts]
    if {![llength $dcs]} {
        for {set index 0} {$index < $count} {incr index} {
            lappend dcs [expr {$index * 50e-15}]
        }
    }
    set lines {"dc vout vcm"}
    set index 0
    foreach dc $dcs vout $vouts {
        set vcm [expr {1.20 + 0.05 * $index / max($count - 1, 1)}]
        lappend lines [format "%.6e %.9e %.6e" $dc $vout $vcm]
        incr index
    }
    write_lines [file join $folder sweep.dat] $lines
}

# A straight output of 200 mV at row 16
proc straight {count} {
    set vouts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend vouts [expr {0.2 * $index / 15}]
    }
    return $vouts
}

# The result of BODY, or its error message with the path of FOLDER left out
proc outcome {folder body} {
    if {[catch {uplevel 1 $body} message] && $folder ne ""} {
        return [string map [list $folder/ ""] $message]
    }
    return $message
}

# Figures of a bench as NAME VALUE pairs rounded to DIGITS decimals
proc rounded {figures {digits 4}} {
    set result {}
    foreach {name value} $figures {
        lappend result $name [format %.${digits}f $value]
    }
    return $result
}

set predictions [file join [scratch measure_prediction] prediction.tcl]
write_lines [file join [file dirname $predictions] prediction.tcl] {
    "# Written by the measure tests, do not edit"
    "set prediction(mos_tt) {corner mos_tt temp 27 full_scale 160.0 nonlinearity 0.58}"
    "set prediction(mos_ss) {corner mos_ss temp 85 full_scale 200.0 nonlinearity 0.53}"
}

# NUMBERS
test number-notation "plain and exponent notation read as numbers, a leading zero as decimal" -body {
    set values {}
    foreach text {1.5e-13 0.16 -2.3e-05 .5 3. +1E3 010} {
        lappend values [format %g [cocap::measure::number $text here]]
    }
    set values
} -result {1.5e-13 0.16 -2.3e-05 0.5 3 1000 10}

test number-garbled "words, hexadecimal, Inf, NaN, a comma and an overflow fail" -body {
    set codes {}
    foreach text {abc 1.5e 0x10 Inf NaN 1,5 1e400 {}} {
        lappend codes [catch {cocap::measure::number $text here}]
    }
    set codes
} -result {1 1 1 1 1 1 1 1}

# TABLES AND PAIRS
set folder [scratch measure_tables]

test table-read "blank lines and extra spaces are skipped" -body {
    write_lines [file join $folder table.dat] {"" "  dc   vout vcm " "0 1.5e-3 1.2" "" "5e-14  -2.3e-05 1.21 " ""}
    cocap::measure::table [file join $folder table.dat] {dc vout vcm}
} -result {dc {0.0 5e-14} vout {0.0015 -2.3e-5} vcm {1.2 1.21}}

test table-garbled "a missing column, a non-number, a short row, no rows and no file fail" -body {
    set messages {}
    foreach lines {
        {"dc vout" "0 0.1"}
        {"dc vout vcm" "0 0.1 1.2" "5e-14 0.1x 1.2"}
        {"dc vout vcm" "0 0.1"}
        {"dc vout vcm" ""}
        {}
    } {
        write_lines [file join $folder table.dat] $lines
        lappend messages [outcome $folder {cocap::measure::table [file join $folder table.dat] {dc vout vcm}}]
    }
    lappend messages [outcome $folder {cocap::measure::table [file join $folder none.dat] {dc vout vcm}}]
} -result {{table.dat line 1: the header is 'dc vout', not 'dc vout vcm'} {table.dat line 3: '0.1x' is not a number} {table.dat line 2 is not a row of 3 numbers} {table.dat has a header but no rows} {table.dat is empty} {none.dat is missing}}

test pairs-garbled "an extra, missing or repeated key and a line of three words fail" -body {
    set messages {}
    foreach lines {
        {"target 0.16" "t90 1e-6" "tau 1e-7"}
        {"target 0.16"}
        {"target 0.16" "t90 1e-6" "target 0.17"}
        {"target 0.16 V" "t90 1e-6"}
    } {
        write_lines [file join $folder pairs.dat] $lines
        lappend messages [outcome $folder {cocap::measure::pairs [file join $folder pairs.dat] {target t90}}]
    }
    set messages
} -result {{pairs.dat line 3: no key 'tau' is expected, only target, t90} {pairs.dat has no 't90'} {pairs.dat line 3: 'target' is given twice} {pairs.dat line 1 is not a name and a number}}

# ngspice echo gives a value to six digits with a capital E, as in 5E-14
test ngspice-echo "a table written by ngspice echo reads back" -body {
    set folder [scratch measure_ngspice]
    write_lines [file join $folder echo.sp] {
        "Echo of a sweep table"
        "r1 a 0 1k"
        ".control"
        "set num_threads=1"
        "op"
        "echo \"dc vout vcm\" > sweep.dat"
        "foreach step 0 1 7 15"
        "  let capacitance = $step * 50e-15"
        "  let out = 0.16 - 2.3e-5 * $step"
        "  echo \"$&capacitance $&out 1.2\" >> sweep.dat"
        "end"
        ".endc"
        ".end"
    }
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b echo.sp >& run.txt}]
    } finally {
        cd $here
    }
    list $code [cocap::measure::table [file join $folder sweep.dat] {dc vout vcm}]
} -result {0 {dc {0.0 5e-14 3.5e-13 7.5e-13} vout {0.16 0.159977 0.159839 0.159655} vcm {1.2 1.2 1.2 1.2}}}

# SWEEP
set folder [scratch measure_sweep]

test sweep-figures "a straight 200 mV sweep against a prediction of 160 mV" -body {
    put_sweep $folder [straight 16]
    rounded [cocap::measure::sweep $folder mos_tt $predictions]
} -result {sweep.fs_mv 200.0000 sweep.inl_pct 0.0000 sweep.slope_mv_per_ff 0.2667 sweep.fs_error_pct 25.0000 sweep.cm_first_v 1.2000 sweep.cm_last_v 1.2500}

test sweep-corner "the prediction is that of the corner, and a corner not in the file fails" -body {
    put_sweep $folder [straight 16]
    list [dict get [cocap::measure::sweep $folder mos_ss $predictions] sweep.fs_error_pct] \
        [outcome [file dirname $predictions] {cocap::measure::sweep $folder mos_ff $predictions}]
} -result {0.0 {prediction.tcl holds no prediction for mos_ff, only mos_tt, mos_ss}}

# The deviation of the least-squares line from dC / (2C + dC) is worked out
# here with the centred sums. It is 5.39 % of the line's span over the
# 16 points, which is 5.3 % of the full scale at dC = 0.75 pF.
test hand-inl "the nonlinearity of dC / (2C + dC) at C = 1 pF matches the closed form" -body {
    set xs {}
    set ys {}
    for {set index 0} {$index < 16} {incr index} {
        set x [expr {$index * 50e-15}]
        lappend xs $x
        lappend ys [expr {$x / (2e-12 + $x)}]
    }
    set mean_x [expr {([tcl::mathop::+ {*}$xs]) / 16}]
    set mean_y [expr {([tcl::mathop::+ {*}$ys]) / 16}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set deviation 0.0
    foreach x $xs y $ys {
        set deviation [expr {max($deviation, abs($y - $intercept - $slope * $x))}]
    }
    set hand [expr {100 * $deviation / ($slope * 0.75e-12)}]

    put_sweep $folder $ys
    set measured [dict get [cocap::measure::sweep $folder mos_tt $predictions] sweep.inl_pct]
    list [format %.2f $hand] [format %.1f [expr {100 * $deviation / [lindex $ys end]}]] \
        [expr {abs($measured / $hand - 1) < 1e-4}]
} -result {5.39 5.3 1}

# A bump d on a straight line leaves the residual d (1 - 1/16 - 6.5^2 / 340)
# at rows 2 and 15 alike. It moves the slope by d 6.5 / 340 per row, down
# for the early bump and up for the late one, so the early bump is the
# larger share of the span.
test inl-early-late "the largest deviation is found early and late in the sweep" -body {
    set values {}
    foreach index {1 14} {
        set vouts [straight 16]
        lset vouts $index [expr {[lindex $vouts $index] + 0.002}]
        put_sweep $folder $vouts
        lappend values [format %.4f [dict get [cocap::measure::sweep $folder mos_tt $predictions] sweep.inl_pct]]
    }
    set values
} -result {0.8156 0.8109}

test sweep-rows "15 and 17 rows fail" -body {
    set messages {}
    foreach rows {15 17} {
        put_sweep $folder [straight $rows]
        lappend messages [outcome $folder {cocap::measure::sweep $folder mos_tt $predictions}]
    }
    set messages
} -result {{sweep.dat has 15 rows, the sweep has 16} {sweep.dat has 17 rows, the sweep has 16}}

test sweep-grid "dC 2e-18 F off the grid fails, 0.5e-18 F passes, and swapped rows fail" -body {
    set results {}
    foreach offset {2e-18 0.5e-18} {
        set dcs {}
        for {set index 0} {$index < 16} {incr index} {
            lappend dcs [expr {$index * 50e-15 + ($index == 7 ? $offset : 0)}]
        }
        put_sweep $folder [straight 16] $dcs
        lappend results [outcome $folder {lindex [cocap::measure::sweep $folder mos_tt $predictions] 0}]
    }
    put_sweep $folder [straight 16] [lreplace [cocap::frontend::points 0.75e-12 16] 2 3 150e-15 100e-15]
    lappend results [outcome $folder {cocap::measure::sweep $folder mos_tt $predictions}]
} -result {{sweep.dat row 8: dc is 3.50002e-13 F where the sweep steps to 3.5e-13 F} sweep.fs_mv {sweep.dat row 3: dc is 1.5e-13 F where the sweep steps to 1e-13 F}}

test sweep-full-scale "a full scale of zero or below is given with its sign" -body {
    set results {}
    foreach last {0 -0.01 1e-6} {
        set vouts [straight 16]
        lset vouts end $last
        put_sweep $folder $vouts
        lappend results [outcome $folder {format %.4f [lindex [cocap::measure::sweep $folder mos_tt $predictions] 1]}]
    }
    set results
} -result {0.0000 -10.0000 0.0010}

# An output that falls as Cm rises is the straight line upside down. Its
# full scale is -200 mV, 225 % below the prediction of 160 mV, and its
# nonlinearity that of the rising line.
test sweep-negative-sense "a falling output gives a negative full scale and the rising line's nonlinearity" -body {
    set vouts [straight 16]
    lset vouts 5 [expr {[lindex $vouts 5] + 0.002}]
    put_sweep $folder $vouts
    set rising [cocap::measure::sweep $folder mos_tt $predictions]
    put_sweep $folder [lmap vout $vouts {expr {-$vout}}]
    set falling [cocap::measure::sweep $folder mos_tt $predictions]
    list [format %.1f [dict get $falling sweep.fs_mv]] [format %.1f [dict get $falling sweep.fs_error_pct]] \
        [expr {[dict get $falling sweep.inl_pct] == [dict get $rising sweep.inl_pct]}] \
        [expr {[dict get $rising sweep.inl_pct] > 0}]
} -result {-200.0 -225.0 1 1}

test prediction-garbled "a missing file, a stray word, no full_scale or a full scale of zero fail" -body {
    set other [scratch measure_prediction_garbled]
    set messages [list [outcome $other {cocap::measure::predicted_full_scale [file join $other none.tcl] mos_tt}]]
    foreach line {
        "set prediction(mos_tt) {full_scale 160} extra"
        "set prediction(mos_tt) {corner mos_tt}"
        "set prediction(mos_tt) {full_scale 160 corner}"
        "set prediction(mos_tt) {full_scale 0}"
    } {
        write_lines [file join $other prediction.tcl] [list "# Written by the measure tests, do not edit" $line]
        lappend messages [outcome $other {cocap::measure::predicted_full_scale [file join $other prediction.tcl] mos_tt}]
    }
    set messages
} -result {{none.tcl is missing} {prediction.tcl line 2 is not a line set prediction(CASE) {DICT}} {prediction.tcl: the prediction for mos_tt has no full_scale} {prediction.tcl: the prediction for mos_tt has no full_scale} {prediction.tcl: the predicted full scale of mos_tt is 0.0 mV, not above zero}}

test prediction-not-run "a command in the prediction file fails and does not run" -body {
    set other [scratch measure_prediction_command]
    set marker [file join $other ran]
    write_lines [file join $other prediction.tcl] [list "# Written by the measure tests, do not edit" \
        "set prediction(mos_tt) {full_scale 160}" [list exec touch $marker]]
    list [outcome $other {cocap::measure::predicted_full_scale [file join $other prediction.tcl] mos_tt}] \
        [file exists $marker]
} -result {{prediction.tcl line 3 is not a line set prediction(CASE) {DICT}} 0}

# SETTLING
# Times are in seconds, and the target is 100 mV with a band of 1 mV.
test settle-hand "settling on a made-up run after t90 = 1.5 us" -body {
    # At 2 us the output overshoots to 200 mV. From 3 us on every sample
    # is within 1 mV of 100 mV, so it settles 1.5 us after t90.
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set values {0 0.05 0.2 0.0995 0.1005 0.1}
    format %.3f [expr {1e6 * [cocap::measure::settle $times $values 0.1 0.01 1.5e-6]}]
} -result 1.500

test settle-band "a sample just outside the band on either side is out, just inside is in" -body {
    set results {}
    foreach value {0.10101 0.10099 0.09899 0.09901} {
        lappend results [cocap::measure::settle {1 2 3 4} [list 0 0.1 $value 0.1] 0.1 0.01 0]
    }
    set results
} -result {4 2 4 2}

test settle-outlier "an outlier early and an outlier late each hold the settling off" -body {
    list [cocap::measure::settle {1 2 3 4 5} {0.1 0.12 0.1 0.1 0.1} 0.1 0.01 0] \
        [cocap::measure::settle {1 2 3 4 5} {0.1 0.1 0.1 0.12 0.1} 0.1 0.01 0]
} -result {3 5}

test settle-never "a last sample outside the band fails and names it and the target" -body {
    outcome "" {cocap::measure::settle {1 2 3 4 5} {0 0.1 0.1 0.1 0.0985} 0.1 0.01 0}
} -result {the output never settles, the last sample is 0.0985 V at 5 s and the target 0.1 V}

test settle-start "samples before t90 are left out, one at t90 counts, and none after fails" -body {
    list [cocap::measure::settle {1 2 3 4} {0 0 0.1 0.1} 0.1 0.01 2.5] \
        [cocap::measure::settle {1 2 3 4} {0 0 0.1 0.1} 0.1 0.01 3] \
        [outcome "" {cocap::measure::settle {1 2 3 4} {0 0 0.1 0.1} 0.1 0.01 4.5}]
} -result {0.5 0 {no sample at or after 4.5 s}}

test settle-garbled "times that do not rise, unequal lists and a target of zero fail" -body {
    list [outcome "" {cocap::measure::settle {1 2 2 3} {0.1 0.1 0.1 0.1} 0.1 0.01 0}] \
        [outcome "" {cocap::measure::settle {1 2 3} {0.1 0.1} 0.1 0.01 0}] \
        [outcome "" {cocap::measure::settle {1 2 3} {0 0 0} 0 0.01 0}]
} -result {{the sample times do not rise at 2 s} {3 sample times for 2 values} {the target 0 V is not above zero}}

# START-UP
# Samples every 2 us from 0 to 30 us, with t90 at 1 us. The low run
# reaches 160 mV at 6 us and the high run at 12 us.
set folder [scratch measure_startup]

proc put_startup {folder run first {last 0.16}} {
    set lines {"time vout"}
    for {set index 0} {$index < 16} {incr index} {
        set vout [expr {$index < $first ? 0.05 : ($index == 15 ? $last : 0.16)}]
        lappend lines [format "%.6e %.6e" [expr {$index * 2e-6}] $vout]
    }
    write_lines [file join $folder startup_$run.dat] $lines
}

test startup-figures "the low run's figure comes first, then the high run's" -body {
    write_lines [file join $folder startup_reference.dat] {"target 0.16" "t90 1e-6"}
    put_startup $folder low 3
    put_startup $folder high 6
    rounded [cocap::measure::startup $folder] 3
} -result {startup.settle_us 5.000 startup.settle_us 11.000}

test startup-never "a high run that ends outside the band fails, though the low run settles" -body {
    write_lines [file join $folder startup_reference.dat] {"target 0.16" "t90 1e-6"}
    put_startup $folder low 3
    put_startup $folder high 6 0.1617
    outcome $folder {cocap::measure::startup $folder}
} -result {startup_high.dat: the output never settles, the last sample is 0.1617 V at 3e-05 s and the target 0.16 V}

test startup-reference "a target of zero, a missing t90 and a missing run file fail" -body {
    set messages {}
    put_startup $folder low 3
    put_startup $folder high 6
    foreach lines {{"target 0" "t90 1e-6"} {"target 0.16"}} {
        write_lines [file join $folder startup_reference.dat] $lines
        lappend messages [outcome $folder {cocap::measure::startup $folder}]
    }
    write_lines [file join $folder startup_reference.dat] {"target 0.16" "t90 1e-6"}
    file delete [file join $folder startup_high.dat]
    lappend messages [outcome $folder {cocap::measure::startup $folder}]
} -result {{startup_reference.dat: the target 0.0 V is not above zero} {startup_reference.dat has no 't90'} {startup_high.dat is missing}}

# NOISE
set folder [scratch measure_noise]

# 150 mV over 0.75 pF is 0.2 mV/fF, and 80 uV rms over that is 0.4 fF rms.
test noise-hand "slope and capacitance noise against a hand calculation" -body {
    write_lines [file join $folder noise.dat] {"onoise 80e-6" "vout_zero 0.01" "vout_span 0.16" "span 0.75e-12"}
    rounded [cocap::measure::noise $folder]
} -result {noise.slope_mv_per_ff 0.2000 noise.cnoise_ff 0.4000}

test noise-limits "a slope of zero or below, a negative noise and a zero span fail, and just inside passes" -body {
    set results {}
    foreach {onoise span vout_span} {
        80e-6 0.75e-12 0.01
        80e-6 0.75e-12 0.009
        80e-6 0.75e-12 0.0101
        -1e-12 0.75e-12 0.16
        0 0.75e-12 0.16
        80e-6 0 0.16
    } {
        write_lines [file join $folder noise.dat] [list "onoise $onoise" "vout_zero 0.01" "vout_span $vout_span" "span $span"]
        lappend results [outcome $folder {format %.4f [lindex [cocap::measure::noise $folder] end]}]
    }
    set results
} -result {{noise.dat: the slope is 0 V/F, not above zero} {noise.dat: the slope is -1.333e+09 V/F, not above zero} 600.0000 {noise.dat: the output noise -1e-12 V is negative} 0.0000 {noise.dat: the span 0.0 F is not above zero}}

# FIGURE LINES
# The lines that a bench command prints, or the message that fails it
proc figure_lines {bench folder corner} {
    if {[catch {cocap::measure::figures $bench $folder $corner $::predictions} result]} {
        return [list 1 [string map [list $folder/ ""] $result]]
    }
    list 0 $result
}

test lines-sweep "the sweep gives its six figures and nothing else" -body {
    set folder [scratch measure_lines_sweep]
    set vouts {}
    foreach dc [cocap::frontend::points 0.75e-12 16] {
        lappend vouts [expr {$dc / (2e-12 + $dc)}]
    }
    put_sweep $folder $vouts
    figure_lines sweep $folder mos_tt
} -result {0 {fs_mv = 272.727
inl_pct = 5.38807
slope_mv_per_ff = 0.360672
fs_error_pct = 70.4545
cm_first_v = 1.2
cm_last_v = 1.25}}

test lines-startup "start-up gives the same name twice, low run first" -body {
    set folder [scratch measure_lines_startup]
    write_lines [file join $folder startup_reference.dat] {"target 0.16" "t90 1e-6"}
    put_startup $folder low 6
    put_startup $folder high 3
    figure_lines startup $folder mos_ss
} -result {0 {settle_us = 11
settle_us = 5}}

test lines-fail "a garbled file fails with one message and no figure" -body {
    set folder [scratch measure_lines_fail]
    write_lines [file join $folder noise.dat] {"onoise 80e-6" "vout_zero 0.01" "vout_span 0.16" "span 0.75p"}
    figure_lines noise $folder mos_tt
} -result {1 {noise.dat line 4: '0.75p' is not a number}}

test lines-prediction "a missing prediction fails the sweep" -body {
    set folder [scratch measure_lines_prediction]
    put_sweep $folder [straight 16]
    set code [catch {cocap::measure::figures sweep $folder mos_tt $folder/none.tcl} message]
    list $code [string map [list $folder/ ""] $message]
} -result {1 {none.tcl is missing}}

# A flat output of 100 mV has a full scale but no line span
test lines-flat "a nonlinearity that is not finite fails" -body {
    set folder [scratch measure_lines_flat]
    put_sweep $folder [lrepeat 16 0.1]
    figure_lines sweep $folder mos_tt
} -result {1 {sweep.inl_pct is Inf, not a finite number}}

# SUPPLY
# 88.4 uA drawn from vdd is an average current of -88.4 uA into vsupply.
test supply-hand "the supply current against a hand calculation" -body {
    set folder [scratch measure_supply]
    write_lines [file join $folder supply.dat] {"idd -8.84e-05"}
    figure_lines supply $folder mos_tt
} -result {0 {idd_ua = 88.4}}

test supply-sense "a current that does not flow into the block fails, and just inside passes" -body {
    set folder [scratch measure_supply_sense]
    set results {}
    foreach idd {8.84e-05 0 -1e-12} {
        write_lines [file join $folder supply.dat] [list "idd $idd"]
        lappend results [figure_lines supply $folder mos_tt]
    }
    set results
} -result {{1 {supply.dat: the average supply current 8.84e-05 A does not flow into the block}} {1 {supply.dat: the average supply current 0 A does not flow into the block}} {0 {idd_ua = 1e-06}}}

test supply-garbled "a missing, garbled or doubled supply file fails" -body {
    set folder [scratch measure_supply_garbled]
    set results [list [figure_lines supply $folder mos_tt]]
    foreach lines {{"idd -8.8e-5 uA"} {"idd -8.8e-5" "idd -8.8e-5"} {"iss -8.8e-5"}} {
        write_lines [file join $folder supply.dat] $lines
        lappend results [figure_lines supply $folder mos_tt]
    }
    set results
} -result {{1 {supply.dat is missing}} {1 {supply.dat line 1 is not a name and a number}} {1 {supply.dat line 2: 'idd' is given twice}} {1 {supply.dat line 1: no key 'iss' is expected, only idd}}}

# DECK COMMAND
# The stand-in start-up deck runs behind a header that sets vdd to 3.3 V.
# Its low run settles 1 us after t90 and its high run 3 us after it.
proc deck_bench {args} {
    set folder [scratch measure_deck]
    write_lines [file join $folder header.spice] {{* stand-in header} {.param vdd=3.3}}
    write_lines [file join $folder cells.spice] {{* no cells}}
    set environment [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER mos_tt \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] {*}$args]
    set deck [file join $::root tests cases measure_startup_stand_in.sp]
    if {[catch {cocap::measure::bench $environment startup -deck $deck} result]} {
        return [string map [list $folder FOLDER] $result]
    }
    return $result
}

test deck-command "the start-up command runs the deck from its operating point's nodesets" -body {
    set figures [deck_bench]
    set folder [file join $root build tests measure_deck]
    list $figures [regexp -line {^\.nodeset v\(middle\)=2\.2$} [read_binary [file join $folder nodeset.spice]]] \
        [regexp -line "^\\.include [file join $folder nodeset.spice]\$" [read_binary [file join $folder run.sp]]]
} -result [list "settle_us = 1\nsettle_us = 3" 1 1]

test deck-command-no-corner "a run without its corner fails before any simulation" -body {
    list [deck_bench SIGNOFF_CORNER ""] [file exists [file join $root build tests measure_deck operating_point.sp]]
} -result {{startup bench: SIGNOFF_CORNER is not set} 0}

test deck-command-other "a bench that is not run as a deck command fails" -body {
    list [catch {cocap::measure::bench {} trim} message] $message
} -result {1 {no deck bench 'trim', only supply, sweep, startup, noise, weights}}

# BENCH SCRIPT
# The command that signoff runs, with only the variables given. Gives its
# exit code, its output and its error output.
proc bench_script {variables args} {
    set output [scratch measure_bench_script]
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST {*}$variables \
        [info nameofexecutable] [file join $::root scripts bench.tcl] {*}$args]
    set code [catch {exec {*}$command > [file join $output out.txt] 2> [file join $output err.txt]} message options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "not run: $message"}]
    }
    list $code [string trim [read_binary [file join $output out.txt]]] [string trim [read_binary [file join $output err.txt]]]
}

test bench-script-name "an unknown bench exits 1 and names the benches" -body {
    bench_script {} nothing
} -result {1 {} {bench: give trim, pump, supply, sweep, startup, noise, weights, not 'nothing'}}

test bench-script-supply "the supply bench without its variables exits 1 with no figure" -body {
    bench_script {} supply
} -result {1 {} {supply bench: SIGNOFF_DIR is not set}}

# BIT WEIGHTS
# The bench on a stand-in bank whose bit 0 holds WEIGHT units and the
# others 2, 4, 8 and 16. The mean step is (30 + WEIGHT) / 31 units, so bit
# 0's step is 31 WEIGHT / (30 + WEIGHT) mean steps and bit 1's is 31 (2 -
# WEIGHT) / (30 + WEIGHT). At 1.04 units those are 1.03866 and 0.958763,
# inside 0.95 to 1.05, and at 1.06 units 1.05795 and 0.938184, outside.
# Bits 2 to 4 step as bit 1 does, as each drops the heavy bit 0, and bit K
# weighs 31 x 2^K / 31.04 mean steps at 1.04 units. At 1 pF code 15 holds
# 15.04 units and gives -10.2 mV, code 16 gives -15 mV, and 10 fF more
# raise the output by 2 mV, so the bench centres the null at 1 pF + 12.6
# mV / 0.2 mV/fF = 1063.0 fF.
proc weights_bench {weight} {
    set folder [scratch measure_weights]
    set text [read_binary [file join $::root tests cases weights_block_stand_in.spice]]
    write_lines [file join $folder cells.spice] [list [string map [list WEIGHT $weight] $text]]
    set environment [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER mos_tt \
        SIGNOFF_HEADER [file join $::root tests cases trim_header.spice] SIGNOFF_NETLIST [file join $folder cells.spice]]
    set figures [dict create]
    foreach line [split [cocap::measure::bench $environment weights] \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

test weights-bench-heavy "bit 0 at 1.04 units keeps every step within 0.95 to 1.05 and at 1.06 units does not" -body {
    set results {}
    foreach weight {1.04 1.06} {
        set figures [weights_bench $weight]
        lappend results [dict get $figures step_bit0] [dict get $figures step_bit1] \
            [dict get $figures step_max] [dict get $figures step_min]
    }
    set results
} -result {1.03866 0.958763 1.03866 0.958763 1.05795 0.938184 1.05795 0.938184}

test weights-bench-figures "weights and steps of the stand-in against the hand calculation" -body {
    set figures [weights_bench 1.04]
    rounded [dict filter $figures key sensor_ff mean_step_mv weight_bit* step_bit2 step_bit3 step_bit4]
} -result {sensor_ff 1063.0000 mean_step_mv 5.0065 weight_bit0 1.0387 weight_bit1 1.9974 step_bit2 0.9588 weight_bit2 3.9949 step_bit3 0.9588 weight_bit3 7.9897 step_bit4 0.9588 weight_bit4 15.9794}

# A run log of a centring point, the sensor line and point lines for the
# codes and outputs in POINTS
proc put_points {folder points} {
    set lines {"point 15 -0.0102" "sensor 1.063e-12"}
    foreach {code output} $points {
        lappend lines "point $code $output"
    }
    write_lines [file join $folder run.log] $lines
}

# Outputs from 65 mV at code 0 with bit K holding UNITS, falling 5 mV a
# unit and CURVE less per unit already held
proc bank_points {units {curve 0}} {
    set points {}
    foreach code [cocap::measure::weight_codes] {
        set held 0.0
        foreach bit {0 1 2 3 4} size $units {
            if {$code & (1 << $bit)} {
                set held [expr {$held + $size}]
            }
        }
        lappend points $code [expr {0.065 - 0.005 * $held * (1 - $curve * $held)}]
    }
    return $points
}

# A step that shrinks 9 % from one end of the bank to the other, as on the
# extracted block, with every bit exact. Taken from code 0 alone, bit 4
# would step about 0.78 mean steps.
test weights-curved "a step that shrinks linearly along the bank leaves every kind at one mean step" -body {
    set folder [scratch measure_weights_curved]
    put_points $folder [bank_points {1 2 4 8 16} 0.0015]
    set figures [cocap::measure::weights [file join $folder run.log]]
    set steps {}
    foreach {name value} $figures {
        if {[string match *step_bit* $name]} {
            lappend steps [format %.6f $value]
        }
    }
    set steps
} -result {1.000000 1.000000 1.000000 1.000000 1.000000}

# Units for steps of 1.06 and 0.94 at bit 0 and bit 4 and 1 between, in
# both orders. A heavier bit shortens every step above it, so the units
# follow from the steps: each bit holds its step plus the bits below it.
test weights-worst-order "the largest and smallest step are found first or last" -body {
    set folder [scratch measure_weights_order]
    set results {}
    foreach units {{1.06 2.06 4.12 8.24 16.42} {0.94 1.94 3.88 7.76 15.58}} {
        put_points $folder [bank_points $units]
        set figures [dict create {*}[cocap::measure::weights [file join $folder run.log]]]
        set max [dict get $figures weights.step_max]
        set min [dict get $figures weights.step_min]
        lappend results [lsearch -exact [lmap bit {0 1 2 3 4} {dict get $figures weights.step_bit$bit}] $max] \
            [lsearch -exact [lmap bit {0 1 2 3 4} {dict get $figures weights.step_bit$bit}] $min]
    }
    set results
} -result {0 4 4 0}

test weights-garbled "a missing log, a word, a code twice, a code the bench does not set, a missing code or a rising output fail" -body {
    set folder [scratch measure_weights_garbled]
    set log [file join $folder run.log]
    set results [list [outcome $folder {cocap::measure::weights $log}]]
    set good [bank_points {1 2 4 8 16}]
    foreach points [list \
        [lreplace $good 1 1 five] \
        [list {*}$good 4 0.045] \
        [list {*}$good 5 0.040] \
        [lrange $good 0 end-2] \
        [lmap value $good {expr {[string is double $value] && $value < 1 ? -$value : $value}}]] {
        put_points $folder $points
        lappend results [outcome $folder {cocap::measure::weights $log}]
    }
    set results
} -result {{run.log is missing} {run.log:3: 'five' is not a number} {run.log:19: code 4 is not one of the codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31 or comes twice} {run.log:19: code 5 is not one of the codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31 or comes twice} {run.log: no point line for code 31} {run.log: the output does not fall from code 0 to code 31, so the bank has no mean step}}

test weights-sensor "a log without its sensor line, with two, or with a sensor that is no number fails" -body {
    set folder [scratch measure_weights_sensor]
    set log [file join $folder run.log]
    set points {}
    foreach {code output} [bank_points {1 2 4 8 16}] {
        lappend points "point $code $output"
    }
    set results {}
    foreach first {{} {"sensor 1e-12" "sensor 1e-12"} {"sensor one"}} {
        write_lines $log [list {*}$first {*}$points]
        lappend results [outcome $folder {cocap::measure::weights $log}]
    }
    set results
} -result {{run.log: no sensor line, so the bench did not centre the null} {run.log:2: one sensor line with the Cm of the codes, not 'sensor 1e-12'} {run.log:1: 'one' is not a number}}

# BIT 0 FROM THE COUPLINGS
# A stand-in extraction with the reference input's couplings COUPLINGS in
# fF to bank0 to bank4, a size.tcl with a unit of 22.5 fF, and a bench log
# of an exact bank, whose bit 0 weighs one mean step. With bank0 alone
# coupled by c, the hand weight is 31 (22.5 + c) / (697.5 + c), which is
# 1.019 at c = 0.44203 fF and 1.021 at 0.48889 fF. With bank1 alone
# coupled by c it is 697.5 / (697.5 + c), 0.981 at 13.509 fF and 0.979 at
# 14.962 fF.
proc hand_weight {couplings args} {
    set folder [scratch measure_hand_weight]
    put_points $folder [bank_points {1 2 4 8 16}]
    set lines {"* stand-in extraction"}
    set index 0
    foreach value $couplings {
        lappend lines "C$index reference_input bank$index ${value}f"
        incr index
    }
    lappend lines "C9 reference_input__1 vss 100f"
    write_lines [file join $folder netlist.spice] $lines
    write_lines [file join $folder size.tcl] {"set size(unit) 2.25E-14"}
    set options [dict create -log [file join $folder run.log] -netlist [file join $folder netlist.spice] \
        -size [file join $folder size.tcl]]
    outcome $folder {cocap::measure::weight_check {*}[dict merge $options $args]}
}

test hand-weight-limit "the bench within 0.02 of the hand weight passes and past it fails, above and below" -body {
    set results {}
    foreach couplings {{0.44203 0 0 0 0} {0.48889 0 0 0 0} {0 13.509 0 0 0} {0 14.962 0 0 0}} {
        set result [hand_weight $couplings]
        lappend results [format %.4f [dict get $result hand]] [dict get $result within]
    }
    set results
} -result {1.0190 1 1.0210 0 0.9810 1 0.9790 0}

test hand-weight-missing "a missing log, netlist or size file, a bank net without coupling, a size without its unit and a garbled size fail" -body {
    set folder [file join $root build tests measure_hand_weight]
    set results [list [hand_weight {0.7 1 2 4 7} -log [file join $folder none.log]]]
    lappend results [hand_weight {0.7 1 2 4 7} -netlist [file join $folder none.spice]]
    lappend results [hand_weight {0.7 1 2 4 7} -size [file join $folder none.tcl]]
    lappend results [hand_weight {0.7 1 2 4}]
    set size [file join $root build tests measure_hand_weight_size size.tcl]
    write_lines $size {"set size(unit) none"}
    lappend results [string map [list [file dirname $size]/ ""] [hand_weight {0.7 1 2 4 7} -size $size]]
    write_lines $size {"set size(unit"}
    lappend results [string match "bit weight: cocap::trim: *size.tcl cannot be read: *" [hand_weight {0.7 1 2 4 7} -size $size]]
} -result {{bit weight: none.log is missing} {bit weight: cocap::tile: no extracted netlist none.spice} {bit weight: no size file none.tcl} {bit weight: netlist.spice has no capacitor between reference_input and bank4} {bit weight: size.tcl gives no unit above zero} 1}

test hand-weight-script "the script prints its line and exits 1 past 0.02" -body {
    set folder [file join $root build tests measure_hand_weight]
    set script [file join $root scripts bit_weight.tcl]
    set results {}
    foreach couplings {{0.44203 0 0 0 0} {0.48889 0 0 0 0}} {
        hand_weight $couplings
        lassign [run [info nameofexecutable] $script -log [file join $folder run.log] \
            -netlist [file join $folder netlist.spice] -size [file join $folder size.tcl]] code line
        lappend results $code $line
    }
    set results
} -result {0 {bit weight: bit 0 weighs 1.0000 mean steps on the bench at mos_tt and 1.0190 from couplings of 0.44, 0.00, 0.00, 0.00, 0.00 fF to the reference input and a unit of 22.500 fF, -0.0190 apart} 1 {bit weight: bit 0 weighs 1.0000 mean steps on the bench at mos_tt and 1.0210 from couplings of 0.49, 0.00, 0.00, 0.00, 0.00 fF to the reference input and a unit of 22.500 fF, -0.0210 apart, more than 0.02}}


# RESET SPLIT
# An operating point's raw file NAME.raw in FOLDER with the two first-stage
# outputs at FIRST_P and FIRST_M, or without first_m where it is empty
proc put_point {folder name first_p first_m} {
    set names [list v(vdd) v(xdut.first_p)]
    set values [list 3.3 $first_p]
    if {$first_m ne ""} {
        lappend names v(xdut.first_m)
        lappend values $first_m
    }
    lappend names v(outp)
    lappend values 1.21
    set lines [list "Title: * reset split case" "Plotname: Operating Point" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: 1" Variables:]
    set index 0
    foreach node $names {
        lappend lines "\t$index\t$node\tvoltage"
        incr index
    }
    lappend lines Values:
    set index 0
    foreach value $values {
        lappend lines [expr {$index == 0 ? " 0\t$value" : "\t$value"}]
        incr index
    }
    set path [file join $folder $name.raw]
    write_lines $path $lines
    return $path
}

test reset-split-order "the split is the same with either output higher" -body {
    set folder [scratch reset_split]
    lmap pair {{0.7564 0.2474} {0.2474 0.7564}} {
        format %.4f [cocap::measure::reset_split [put_point $folder order {*}$pair]]
    }
} -result {509.0000 509.0000}

test reset-split-row "splits of 9.99 and 10.01 mV read as such, either side of the row's 10 mV" -body {
    set folder [scratch reset_split]
    lmap pair {{0.70999 0.7} {0.7 0.71001}} {
        format %.2f [cocap::measure::reset_split [put_point $folder row {*}$pair]]
    }
} -result {9.99 10.01}

test reset-split-missing "a missing file, a missing output and a garbled value fail" -body {
    set folder [scratch reset_split]
    set missing [put_point $folder missing 0.7 ""]
    set garbled [put_point $folder garbled 0.7 0.7x]
    list [outcome $folder {cocap::measure::reset_split [file join $folder none.raw]}] \
        [outcome $folder {cocap::measure::reset_split $missing}] \
        [outcome $folder {cocap::measure::reset_split $garbled}]
} -result {{reset split: none.raw is missing} {reset split: missing.raw has no v(xdut.first_m)} {reset split: garbled.raw has a garbled variable 2: '	2	v(xdut.first_m)	voltage' '	0.7x'}}

cleanupTests
