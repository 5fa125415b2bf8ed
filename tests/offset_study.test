package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join $root benches offset study.tcl]

set cases [file join $root tests cases]
set cells [file join $root cells]

# The error code and message of a script, or its result
proc outcome {script} {
    if {[catch {uplevel 1 $script} result options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $result]
    }
    return $result
}

proc found {block name} {
    foreach contributor [offset_study::contributors $block $::cells] {
        if {[dict get $contributor name] eq $name} {
            return $contributor
        }
    }
    error "no contributor $name"
}

# FINDING THE PAIRS
test offset-single-sinks "one sink unit is a mirror leaf forced between its drains" -body {
    set sinks [found [offset_study::block $cases/offset_block_single.spice] "input sinks"]
    list [dict get $sinks element] [dict get $sinks table] [join [dict get $sinks probe terms]]
} -result {{iforce sense reference_input {force / 2}} {leaf mirror stack 1 units 1} {@n.xdut.xsink.xa1.nsg13_hv_nmos[ids] @n.xdut.xsink.xa2.nsg13_hv_nmos[ids]}}

test offset-stacked-sinks "sink stacks are sink leaves of their height, probed at the top unit" -body {
    set sinks [found [offset_study::block $cases/offset_block_stacked.spice] "input sinks"]
    list [dict get $sinks element] [dict get $sinks table] [llength [dict get $sinks probe terms]] \
        [lsort -unique [regexp -all -inline {xsink_sense_[0-9]} [dict get $sinks probe terms]]]
} -result {{iforce sense reference_input {force / 2}} {leaf sink stack 2 units 1} 4 xsink_sense_1}

test offset-parallel "load units and pair leaves in parallel are counted, and every pair leaf is moved" -body {
    set block [offset_study::block $cases/offset_block_stacked.spice]
    set loads [found $block "OTA loads"]
    set pair [found $block "OTA pair"]
    list [dict get $loads table units] [dict get $loads element] [dict get $pair table units] \
        [dict get $pair element] [dict get $pair changes]
} -result {3 {iforce first_p first_m {force / 2}} 2 {vforce sense_forced sense {force}} {xpair1 {sense_forced reference_input first_p first_m tail vdd vss} xpair2 {sense_forced reference_input first_p first_m tail vdd vss}}}

test offset-forced-copy "a forced copy differs from the block by its pin changes and one element" -body {
    set block [offset_study::block $cases/offset_block_single.spice]
    set plain [split [offset_study::netlist_text $block] \n]
    set copy [split [offset_study::forced $block [found $block "Rf sides"] 828000] \n]
    list [lmap line $plain {expr {$line in $copy ? [continue] : $line}}] \
        [lmap line $copy {expr {$line in $plain ? [continue] : $line}}]
} -result {{{xrf_p3 rf_p_2 sense vss cocap_rppd_segment}} {{xrf_p3 rf_p_2 rf_forced vss cocap_rppd_segment} {rforce rf_forced sense {force * 828000}}}}

test offset-missing-pair "a block without the CMFB pair fails" -body {
    set folder [scratch offset-missing-pair]
    set lines [split [offset_study::read_text $cases/offset_block_single.spice] \n]
    write_lines $folder/block.spice [lsearch -all -inline -not -glob $lines xcmfb_p*]
    outcome {offset_study::contributors [offset_study::block $folder/block.spice] $cells}
} -result {{OFFSET NETLIST} {offset study: the block has no CMFB pair (instances xcmfb_p)}}

test offset-stack-apart "a sink stack unit with its sides apart fails" -body {
    set folder [scratch offset-stack-apart]
    set text [offset_study::read_text $cases/offset_block_stacked.spice]
    write_lines $folder/block.spice [list [string map {"xsink_sense_1 sense sense" "xsink_sense_1 sense other"} $text]]
    outcome {offset_study::contributors [offset_study::block $folder/block.spice] $cells}
} -result {{OFFSET NETLIST} {offset study: the stack unit xsink_sense_1 has its sides apart}}

# RUN FOLDERS
test offset-spice-options "signoff's simulator options are read from its spice table, or none" -body {
    set folder [scratch offset-spice-options]
    write_lines $folder/with/signoff/frontend.toml {{[library]} {options = "not these"} {} {[spice]} {options = "itl1=500 rshunt=1e14"}}
    write_lines $folder/without/signoff/frontend.toml {{[library]} {cells = []}}
    list [offset_study::spice_options $folder/with] [offset_study::spice_options $folder/without]
} -result {{itl1=500 rshunt=1e14} {}}

test offset-header "a sample's header takes the mismatch sections, its seed and the options" -body {
    set env(PDK_ROOT) /kit
    set lines [split [offset_study::header mos_ss "itl1=500" 7] \n]
    list [lindex $lines 0] [lindex [lsearch -inline $lines *cornerMOShv.lib*] end] \
        [lindex [lsearch -inline $lines *cornerRES.lib*] end] [lsearch -inline $lines .option*] \
        [lsearch -inline $lines .temp*] [lsearch -inline $lines .param*]
} -cleanup {
    set env(PDK_ROOT) $pdk_root
} -setup {
    set pdk_root $env(PDK_ROOT)
} -result {{* mos_ss sample 7} mos_ss_mismatch res_wcs_mismatch {.option seed=7 itl1=500} {.temp 85} {.param vdd=2.97}}

# LOGS
test offset-log-garbled "a point whose output is not a number fails" -body {
    lindex [outcome {offset_study::log $cases/offset_garbled_points.txt}] 0
} -result {OFFSET LOG}

test offset-log-missing "a missing log fails" -body {
    outcome {offset_study::log $cases/offset_no_such_points.txt}
} -result [list {OFFSET MISSING} "offset study: $cases/offset_no_such_points.txt is missing"]

test offset-log-error "a log with an ngspice error fails" -body {
    lindex [outcome {offset_study::log $cases/offset_error_points.txt}] 0
} -result {OFFSET LOG}

test offset-log-flat "a forcing that leaves the output as it was fails" -body {
    set log [offset_study::log $cases/offset_flat_points.txt]
    lindex [outcome {offset_study::sensitivity [offset_study::output $log 1e-12 0 0] \
        [offset_study::output $log 1e-12 0 2e-8] [offset_study::output $log 1e-12 0 -2e-8] 2e-8}] 0
} -result {OFFSET FLAT}

# A run again at 1.05 times 20 nA: 11.571 mV over 42 nA is 275.5 kOhm.
test offset-scaled "a run at a scaled forcing gives its change over that forcing" -body {
    lassign [offset_study::forced_outputs [offset_study::log $cases/offset_scaled_points.txt] 1e-12] plus size minus
    list $size [format %.1f [expr {1e-3 * [dict get [offset_study::sensitivity 0.002206 $plus $minus $size] sensitivity]}]]
} -result {21e-9 -275.5}

test offset-lopsided "forcings that are not opposite fail" -body {
    lindex [outcome {offset_study::forced_outputs [offset_study::log $cases/offset_lopsided_points.txt] 1e-12}] 0
} -result {OFFSET LOG}

# A stand-in ngspice that fails in the folder named fails and prints one
# point elsewhere
test offset-run-failures "the runs that fail or whose log reports an error are returned" -body {
    set folder [scratch offset-run-failures]
    write_lines $folder/bin/ngspice {{#!/bin/sh} {case "$PWD" in */fails) exit 1 ;; */reports) echo "Error: no such vector" ;; esac} {echo "point 1e-12 13 0 0 0.0022"}}
    file attributes $folder/bin/ngspice -permissions 0755
    foreach name {good fails reports} {
        write_lines $folder/$name/run.sp {}
    }
    set path $::env(PATH)
    set ::env(PATH) $folder/bin:$path
    try {
        set failed [offset_study::run_all [list $folder/good $folder/fails $folder/reports] 2]
    } finally {
        set ::env(PATH) $path
    }
    lsort [lmap folder $failed {file tail $folder}]
} -result {fails reports}

# The output rises by 4.388 mV over 20 fF, 0.2194 mV/fF, and is 2.206 mV
# at the sensor, so the null lies 10.05 fF below it.
test offset-sample-null "a sample's null is its output at the sensor over its slope" -body {
    format %.2f [expr {1e15 * [offset_study::null [offset_study::log $cases/offset_sample_points.txt] 1e-12]}]
} -result -10.05

test offset-sample-one-side "a sample without a point below the sensor fails" -body {
    lindex [outcome {offset_study::null [offset_study::log $cases/offset_scaled_points.txt] 1e-12}] 0
} -result {OFFSET LOG}

# SENSITIVITY
test offset-resolution "a change just below 0.1 uV fails and one just above passes" -body {
    list [lindex [outcome {offset_study::sensitivity 0 0.45e-7 -0.45e-7 1e-3}] 0] \
        [format %.3g [dict get [offset_study::sensitivity 0 0.55e-7 -0.55e-7 1e-3] sensitivity]]
} -result {{OFFSET FLAT} 5.5e-05}

test offset-second-order "a second-order pair below the resolution gives the resolution's bound" -body {
    set found [offset_study::sensitivity 0 0.2e-7 -0.2e-7 1e-3 1]
    list [dict get $found bound] [format %.3g [dict get $found sensitivity]]
} -result {1 5e-05}

test offset-linearity "half-steps that differ by 9 % pass and by 11 % fail" -body {
    list [format %.3f [dict get [offset_study::sensitivity 0 1.045e-3 -0.955e-3 1e-3] linearity]] \
        [lindex [outcome {offset_study::sensitivity 0 1.055e-3 -0.945e-3 1e-3}] 0]
} -result {0.090 {OFFSET NONLINEAR}}

test offset-second-order-halves "unequal half-steps fail a first-order pair and are shown for a second-order one" -body {
    set found [offset_study::sensitivity 0 1.1e-3 -0.9e-3 1e-3 1]
    list [lindex [outcome {offset_study::sensitivity 0 1.1e-3 -0.9e-3 1e-3}] 0] \
        [format %.2f [dict get $found linearity]] [dict get $found judged]
} -result {{OFFSET NONLINEAR} 0.20 0}

# The sinks' forcing carries half the imbalance each way, so the change
# per ampere of imbalance is Rf, 53 segments of 5208.36 ohm at res_typ and
# 27 C, 276 kOhm. The OTA pair's offset passes to the output at about one
# volt per volt, as the inputs see no DC path but Rf. The log holds the
# points of the study's run at d7de83e, mos_tt and 1 pF.
test offset-sensitivity-hand "the sinks' sensitivity is Rf and the pair's one volt per volt" -body {
    set log [offset_study::log $cases/offset_runs_mos_tt_points.txt]
    set base [offset_study::output $log 1e-12 0 0]
    set sinks [offset_study::sensitivity $base [offset_study::output $log 1e-12 0 2e-8] \
        [offset_study::output $log 1e-12 0 -2e-8] 2e-8]
    set pair [offset_study::sensitivity $base [offset_study::output $log 1e-12 0 1e-3] \
        [offset_study::output $log 1e-12 0 -1e-3] 1e-3]
    set rf [expr {53 * 5208.36}]
    list [expr {abs(abs([dict get $sinks sensitivity]) / $rf - 1) < 0.02}] \
        [expr {abs([dict get $pair sensitivity] - 1) < 0.05}]
} -result {1 1}

# SHARES
test offset-shares "3 and 4 fF give 5 fF and shares of 36 and 64 %" -body {
    set sum [offset_study::shares {a 3e-15 b 4e-15}]
    list [format %.3g [dict get $sum total]] [lmap {name share} [dict get $sum shares] {format "%s %.4f" $name $share}]
} -result {5e-15 {{a 0.3600} {b 0.6400}}}

test offset-largest-first "the largest is found when it comes first" -body {
    offset_study::largest {sinks 5e-14 loads 1e-14 pair 6e-15}
} -result sinks

test offset-largest-last "the largest is found when it comes last" -body {
    offset_study::largest {pair 6e-15 loads 1e-14 sinks 5e-14}
} -result sinks

test offset-shares-none "contributors without spread fail" -body {
    lindex [outcome {offset_study::shares {a 0 b 0}}] 0
} -result {OFFSET SHARE}

# MISMATCH TABLE
# 2 uA lies halfway between 1 and 4 uA on a log scale.
test offset-table-between "a sigma between two rows is interpolated on a log scale" -body {
    list [offset_study::mismatch $cases/offset_mismatch.tbl 27 mirror 1 2e-6 sigma_i] \
        [offset_study::mismatch $cases/offset_mismatch.tbl 85 mirror 1 2e-6 sigma_v]
} -result {0.03 0.00385}

test offset-table-beyond "a current beyond the table fails" -body {
    lindex [outcome {offset_study::mismatch $cases/offset_mismatch.tbl 27 mirror 1 4.1e-6 sigma_i}] 0
} -result {OFFSET TABLE}

test offset-table-garbled "a table with a short row fails" -body {
    lindex [outcome {offset_study::mismatch $cases/offset_mismatch_garbled.tbl 27 mirror 1 2e-6 sigma_i}] 0
} -result {OFFSET TABLE}

# Three load units at 1 uA each: 0.04 / sqrt(3) of the 3 uA side. Two pair
# leaves: 3.5 mV / sqrt(2). Three segments: 0.36 % / sqrt(3).
test offset-spread "units in parallel and segments in series average as independent draws" -body {
    set table $cases/offset_mismatch.tbl
    set block [offset_study::block $cases/offset_block_stacked.spice]
    list [format %.4g [offset_study::spread $table 27 [found $block "OTA loads"] 1e-6]] \
        [format %.4g [offset_study::spread $table 27 [dict merge [found $block "OTA pair"] {table {leaf mirror stack 1 units 2}}] 1e-6]] \
        [format %.4g [offset_study::spread $table 27 [found [offset_study::block $cases/offset_block_single.spice] "Rf sides"] ""]]
} -result {6.928e-08 0.002475 0.002078}

# A WHOLE RUN
# The study on a block sized here, for the sinks and the pair at mos_tt
# and 1 pF. The sinks' sensitivity is the size file's Rf, the pair's about
# one volt per volt.
test offset-run "a run of the study gives the sinks' Rf and the pair's unit gain" -body {
    set folder [scratch offset-run]
    set sized [exec tclsh [file join $root scripts size.tcl] frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u -out $folder/frontend]
    regexp -line {^set size\(rf\) (\S+)$} [offset_study::read_text $folder/frontend/size.tcl] - rf
    set results [offset_study::study -netlist $folder/frontend/cocap_frontend.spice \
        -size $folder/frontend/size.tcl -corners mos_tt -sensors 1p -samples 0 \
        -contributors {{input sinks} {OTA pair}} -out $folder/study -label test]
    set entry [dict get $results corners mos_tt 1p contributors]
    list [expr {abs(abs([dict get $entry "input sinks" sensitivity]) / $rf - 1) < 0.03}] \
        [expr {abs([dict get $entry "OTA pair" sensitivity] - 1) < 0.05}]
} -result {1 1}

cleanupTests
