package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set tables [file join $root build gmid]
set cases [file join $root tests cases]
cocap::table::use $tables

# Run the command and give its error code and message, or ok and the
# files that it left in OUT
proc size_result {out args} {
    file delete -force $out
    file mkdir $out
    if {[catch {cocap::size frontend -out $out {*}$args} message options]} {
        set code [lrange [dict get $options -errorcode] 0 1]
        return [list $code $message [lsort [glob -nocomplain -tails -directory $out *]]]
    }
    return [list ok [lsort [glob -nocomplain -tails -directory $out *]]]
}

# NOMINAL RUN
# One run with the issue's options, read back by the tests below
set nominal [scratch size_nominal]
set nominal_status [catch {
    cocap::size frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u -out $nominal
} design]
# The arrays are declared here, as a global of the same name that an
# earlier test file left would otherwise take the values.
namespace eval result {
    variable size
    variable count
    variable prediction
    catch {
        source [file join $::nominal size.tcl]
        source [file join $::nominal prediction.tcl]
    }
}

test size-nominal "the nominal run writes its six files" -body {
    list $nominal_status [lsort [glob -tails -directory $nominal *]]
} -result {0 {cocap_frontend.spice offset.tcl prediction.json prediction.tcl report.txt size.tcl}}

test size-outline "the nominal report predicts the tiled block's outline within the area limit, with every input shielded" -body {
    set text [cocap::read_text [file join $nominal report.txt]]
    regexp {\narea +(\d+) um2} $text -> area
    list [string match *OUTLINE* $text] [expr {$area > 30000 && $area <= 50000}] [string match *warning:* $text] \
        [regexp {sense unshielded +0\.0 um} $text] [regexp {reference_input unshielded +0\.0 um} $text]
} -result {1 1 0 1 1}

test size-leaf-counts "size.tcl names a count for every leaf" -body {
    lsort [array names result::count]
} -result {cocap_cmim_large cocap_cmim_unit cocap_hv_pair cocap_mirror cocap_mirror_p cocap_rppd_segment cocap_switch}

test size-json "prediction.json holds every case" -body {
    package require json
    lsort [dict keys [json::json2dict [read_binary [file join $nominal prediction.json]]]]
} -result [lsort {mos_tt mos_ss mos_ff mos_sf mos_fs slow_cold fast_hot_low high_v1_hot high_v1_cold}]

test size-fast-hot "full scale at the fast, hot crossing with caps at wcs is at least 115 mV" -body {
    set case [dict get $result::prediction(fast_hot_low)]
    list [dict get $case corner] [dict get $case temp] [dict get $case cap] \
        [expr {[dict get $case full_scale] >= 115}]
} -result {mos_ff 85 wcs 1}

test size-loop "the input common-mode loop gives at least 10 uS per input at every case" -body {
    set low Inf
    foreach name [array names result::prediction] {
        set low [expr {min($low, [dict get $result::prediction($name) loop])}]
    }
    expr {$low >= 10e-6}
} -result 1

# HAND CALCULATIONS AT MOS_TT
# Each predicted figure against the plan's equation with the tool's own
# component values, close enough to catch a factor of 2 or a lost sign.
test hand-full-scale "full scale is Rf Ib (Cm + dC - Cr) / (a + dC)" -body {
    set tt $result::prediction(mos_tt)
    set cr [expr {($result::size(fixed_units) + [dict get $tt code]) * $result::size(lsb)}]
    set hand [expr {1e3 * [dict get $tt rf] * [dict get $tt ib] * (1e-12 + 0.75e-12 - $cr) / ([dict get $tt a] + 0.75e-12)}]
    set error [expr {abs([dict get $tt full_scale] / $hand - 1)}]
    list [expr {$hand > 0}] [expr {$error < 0.01}]
} -result {1 1}

test hand-supply "supply current is the sum of the branches fed from vdd" -body {
    set tt $result::prediction(mos_tt)
    set ibias [dict get $tt ibias]
    # bias core 2, nbias feed 1, reference feed, charging source 4, OTA
    # tail 1, second stage 2 x sides, CMFB 2, sensing amplifier 1, preset
    # follower
    set branches [expr {2 + 1 + $result::size(reference_sides) + 4 + 1 + 2 * $result::size(second_sides) + 2 + 1 + $result::size(follower_bias_units)}]
    set hand [expr {1e6 * $branches * $ibias}]
    expr {abs([dict get $tt supply] / $hand - 1) < 0.01}
} -result 1

test hand-v1 "V1 at the end of the ramp is Ib t / a" -body {
    set tt $result::prediction(mos_tt)
    set hand [expr {[dict get $tt ib] * 1.5e-6 / [dict get $tt a]}]
    list [expr {abs([dict get $tt v1] / $hand - 1) < 0.01}] [dict get $tt v1_limit]
} -result {1 2.3}

test hand-lsb "the LSB is the unit cap of 1.5 fF/um2 over 3.82 um by 3.82 um" -body {
    set hand [expr {1.5e-15 * 3.82 * 3.82}]
    expr {abs($result::size(lsb) / $hand - 1) < 0.05}
} -result 1

test hand-trim-code "the trim code at 1 pF nulls Cm against Cr0 plus the bank" -body {
    set hand [expr {round((1e-12 - $result::size(cr0)) / $result::size(lsb))}]
    expr {[dict get $result::prediction(mos_tt) code_nominal] == $hand}
} -result 1

test hand-fit "the line fit of y = x^2 at 0, 0.5 and 1 deviates by 1/6 of its span" -body {
    lassign [cocap::frontend::fit {0 0.5 1} {0 0.25 1}] slope intercept percent
    list [format %.4f $slope] [format %.4f $intercept] [format %.3f $percent]
} -result {1.0000 -0.0833 16.667}

test hand-bend "the Cl bend at a = 20 pF is the plan's 0.58 %" -body {
    set xs [cocap::frontend::points 0.75e-12 16]
    set ys {}
    foreach x $xs {
        lappend ys [expr {$x / (20e-12 + $x)}]
    }
    format %.2f [lindex [cocap::frontend::fit $xs $ys] 2]
} -result 0.58

test fit-garbled "a fit of one point or of unequal lists fails" -body {
    list [catch {cocap::frontend::fit {1} {1}}] [catch {cocap::frontend::fit {1 2} {1}}] \
        [catch {cocap::frontend::fit {1 1} {1 2}}]
} -result {1 1 1}

# INPUT COMMON-MODE STUDY
# The plan's ideal-element ngspice model gave these nonlinearities and full
# scales at mos_tt for four ways of holding the OTA inputs. The tool's
# model is held to the loop of 10 uS, where the design works. Through Rf
# alone it finds a smaller residue than that model, which is a listed miss.
proc study {overrides} {
    set case [dict get $cocap::frontend::cases mos_tt]
    set values [cocap::frontend::evaluate $::design $case $overrides]
    list [dict get $values nonlinearity] [dict get $values full_scale]
}

test study-loop "with a loop of 10 uS per input the model gives the plan's 0.57 % and 160 mV" -body {
    lassign [study {loop 10e-6}] nonlinearity full_scale
    list [expr {abs($nonlinearity - 0.57) < 0.05}] [expr {abs($full_scale / 160 - 1) < 0.03}]
} -result {1 1}

test study-order "the residue grows as the loop weakens" -body {
    set values {}
    foreach overrides {{loop 10e-6} {loop 1e-6} {loop 0} {loop 0 sink 0}} {
        lappend values [lindex [study $overrides] 0]
    }
    expr {[lsort -real $values] eq $values}
} -result 1

miss study-rf-only "through Rf alone the model gives the plan's 1.30 % within 0.1 %" {
    lassign [study {loop 0 sink 0}] nonlinearity
    expr {abs($nonlinearity - 1.30) < 0.1}
} 1

# SIZES AGAINST HAND CALCULATIONS
test hand-bias "Ibias times Rb is the Vgs of M1 at Ibias" -body {
    set vgs [dict get [cocap::frontend::device nmos mos_tt 27 2e-6 0 $result::size(ibias) $result::size(m1_width)] vgs]
    expr {abs($result::size(ibias) * $result::size(rb) / $vgs - 1) < 0.005}
} -result 1

test hand-cd "Rf Cd is the time constant of 0.8 MHz" -body {
    set hand [expr {1 / (2 * acos(-1) * 0.8e6)}]
    expr {abs($result::size(rf) * $result::size(cd) / $hand - 1) < 0.03}
} -result 1

test hand-gbw "gm1 over Cc gives 5 MHz" -body {
    set gbw [expr {$result::size(gm1) / (2 * acos(-1) * $result::size(cc))}]
    expr {abs($gbw / 5e6 - 1) < 0.03}
} -result 1

# The sensing device carries the sink current. Below strong inversion its
# gm/ID is at most 1 / (n UT), and the nominal run's 20 uS at 1 uA is
# 1 / (1.9 UT). The bounds n = 1 and n = 2.5 leave out twice or half that.
test hand-loop "the loop transconductance is the sink current over n UT" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set current $result::size(sink)
    list [expr {$result::size(loop) < $current / $thermal}] [expr {$result::size(loop) > $current / (2.5 * $thermal)}]
} -result {1 1}

# WORST CASE PICKS
test worst-min-first "the least figure is picked when it comes first" -body {
    cocap::frontend::worst {a {fs 110} b {fs 120}} fs min
} -result a

test worst-min-second "the least figure is picked when it comes second" -body {
    cocap::frontend::worst {a {fs 120} b {fs 110}} fs min
} -result b

test worst-max-first "the greatest figure is picked when it comes first" -body {
    cocap::frontend::worst {a {v1 1.7} b {v1 1.5}} v1 max
} -result a

test worst-max-second "the greatest figure is picked when it comes second" -body {
    cocap::frontend::worst {a {v1 1.5} b {v1 1.7}} v1 max
} -result b

test worst-missing "a case without the figure fails" -body {
    cocap::frontend::worst {a {v1 1.5} b {fs 1}} v1 max
} -returnCodes error -result {the case b has no figure v1}

test worst-none "no cases fail" -body {
    cocap::frontend::worst {} v1 max
} -returnCodes error -result {no case to pick the worst v1 from}

# LIMITS
# A case just past each of the tool's limits is refused, and one just
# inside passes. The other cases keep the nominal figures.
set good {full_scale 160 nonlinearity 0.6 supply 80 loop 20e-6 pair_headroom 0.3 v1 1.2 v1_limit 2.3 code 13}

proc check_one {figure value} {
    set case [dict replace $::good $figure $value]
    set predictions [dict create mos_tt $::good worst $case]
    if {[catch {cocap::frontend::check {ibudget 200e-6} $predictions} message]} {
        return $message
    }
    return ok
}

test limit-full-scale "full scale just below 115 mV fails, just above passes" -body {
    list [check_one full_scale 114.9] [check_one full_scale 115.1]
} -result {{full scale: 114.9 mV at worst is below the tool's limit of 115 mV} ok}

test limit-nonlinearity "nonlinearity just above 1 % fails" -body {
    list [check_one nonlinearity 1.01] [check_one nonlinearity 0.99]
} -result {{nonlinearity: 1.01 % at worst is above the tool's limit of 1 %} ok}

test limit-supply "supply current just above the budget fails" -body {
    list [check_one supply 200.1] [check_one supply 199.9]
} -result {{supply current: 200.1 uA at worst is above the tool's limit of 200 uA} ok}

test limit-loop "a loop just under 10 uS per input fails" -body {
    list [check_one loop 9.9e-6] [check_one loop 10.1e-6]
} -result {{input common-mode loop: 9.9e-06 S at worst is below the tool's limit of 1e-05 S} ok}

test limit-pair-headroom "negative pair headroom fails" -body {
    list [check_one pair_headroom -0.01] [check_one pair_headroom 0.01]
} -result {{input pair headroom: -0.01 V at worst is below the tool's limit of 0 V} ok}

test limit-v1 "V1 just above vdd - 1.0 V fails" -body {
    list [check_one v1 2.31] [check_one v1 2.29]
} -result {{V1 swing: 2.310 V at the end of the ramp at worst is above vdd - 1.0 V = 2.300 V} ok}

test limit-trim-ends "a null at either end of the bank fails" -body {
    list [check_one code 0] [check_one code 31] [check_one code 1] [check_one code 30]
} -result {{trim code: the null at worst lies at the end of the bank (code 0)} {trim code: the null at worst lies at the end of the bank (code 31)} ok ok}

# TABLE AXES
# One step just past each end of each axis is refused, and a grid point
# gives the table's row.
proc sat_error {args} {
    if {[catch {cocap::table::sat {*}$args} message options]} {
        return [list [lrange [dict get $options -errorcode] 2 2] $message]
    }
    return ok
}

test table-grid-point "a grid point gives its row" -body {
    set point [cocap::table::sat nmos mos_tt 27 2e-6 0 vgs 1.0]
    set rows [split [read_binary [file join $tables nmos_mos_tt.sat]] \n]
    set row [lsearch -inline -regexp $rows {^\s*2\.70*e\+01\s+2\.0+e-06\s+0\.0+e\+00\s+1\.0+e\+00\s}]
    expr {abs([dict get $point id_w] / [lindex $row 4] - 1) < 1e-9}
} -result 1

test table-triode-grid-point "a triode grid point gives its row, and vsb past 2 V is refused" -body {
    set ron [cocap::table::triode nmos mos_tt 27 0.45e-6 0.4 3.3]
    set rows [split [read_binary [file join $tables nmos_mos_tt.tri]] \n]
    set row [lsearch -inline -regexp $rows {^\s*2\.70*e\+01\s+4\.50*e-07\s+4\.0+e-01\s+3\.30*e\+00\s}]
    list [expr {abs($ron / [lindex $row 4] - 1) < 1e-9}] \
        [catch {cocap::table::triode nmos mos_tt 27 0.45e-6 2.01 3.3}]
} -result {1 1}

test table-temperature-low "a temperature just below -40 C is refused" -body {
    sat_error nmos mos_tt -40.5 2e-6 0 vgs 1.0
} -result {temperature {temperature -40.5 C is outside the table's -40 to 85 C}}

test table-temperature-high "a temperature just above 85 C is refused" -body {
    sat_error nmos mos_tt 85.5 2e-6 0 vgs 1.0
} -result {temperature {temperature 85.5 C is outside the table's -40 to 85 C}}

test table-length-low "a length just below the shortest is refused" -body {
    sat_error nmos mos_tt 27 0.44e-6 0 vgs 1.0
} -result {length {length 0.44 um is outside the table's 0.45 to 8 um}}

test table-length-high "a length just above the longest is refused" -body {
    sat_error pmos mos_tt 27 8.1e-6 0 vgs 1.0
} -result {length {length 8.1 um is outside the table's 0.4 to 8 um}}

test table-vsb-low "a forward source-to-bulk voltage is refused" -body {
    sat_error nmos mos_tt 27 2e-6 -0.01 vgs 1.0
} -result {vsb {vsb -0.01 V is outside the table's 0 to 2 V}}

test table-vsb-high "a source-to-bulk voltage just above 2 V is refused" -body {
    sat_error nmos mos_tt 27 2e-6 2.01 vgs 1.0
} -result {vsb {vsb 2.01 V is outside the table's 0 to 2 V}}

test table-gm-id-high "a gm/ID just above the weak-inversion peak is refused" -body {
    lindex [sat_error nmos mos_tt 27 2e-6 0 gm_id 40] 0
} -result gm_id

test table-gm-id-low "a gm/ID below the strongest inversion swept is refused" -body {
    set strong [dict get [cocap::table::sat nmos mos_tt 27 2e-6 0 vgs 3.3] gm_id]
    list [lindex [sat_error nmos mos_tt 27 2e-6 0 gm_id [expr {0.99 * $strong}]] 0] \
        [expr {[lindex [sat_error nmos mos_tt 27 2e-6 0 gm_id [expr {1.01 * $strong}]] 0] eq "ok"}]
} -result {gm_id 1}

test table-gm-id-inside "gm/ID looked up at a point gives back its own gm/ID" -body {
    set point [cocap::table::sat pmos mos_ss 85 1e-6 0.8 gm_id 12.0]
    format %.3f [dict get $point gm_id]
} -result 12.000

test table-vgs-high "a gate voltage above the sweep is refused" -body {
    lindex [sat_error nmos mos_tt 27 2e-6 0 vgs 3.31] 0
} -result vgs

test table-corner "a corner that was not swept is refused" -body {
    sat_error nmos mos_xx 27 2e-6 0 vgs 1.0
} -result {corner {no table for the corner 'mos_xx', only mos_tt, mos_ss, mos_ff, mos_sf, mos_fs}}

test table-temperature-between "56 C lies halfway between 27 and 85 C" -body {
    set cold [dict get [cocap::table::sat nmos mos_tt 27 2e-6 0 vgs 0.6] id_w]
    set hot [dict get [cocap::table::sat nmos mos_tt 85 2e-6 0 vgs 0.6] id_w]
    set middle [dict get [cocap::table::sat nmos mos_tt 56 2e-6 0 vgs 0.6] id_w]
    list [expr {$hot > 1.5 * $cold}] [expr {abs($middle / (($cold + $hot) / 2) - 1) < 1e-9}]
} -result {1 1}

test table-rppd-temperature "the rppd segment refuses 86 C" -body {
    catch {cocap::table::rppd typ 86} message
    set message
} -result {temperature 86 C is outside the table's -40 to 85 C}

# SPICE NOTATION
test value-notation "SPICE scales and units read as SPICE reads them" -body {
    set values {}
    foreach {text unit} {1p F 0.75pF F 200u A 200uA A 10meg Hz 280k Ohm 1M V 3.3 V 2e-12 F} {
        lappend values [format %.4g [cocap::value $text $unit]]
    }
    set values
} -result {1e-12 7.5e-13 0.0002 0.0002 1e+07 2.8e+05 0.001 3.3 2e-12}

test value-garbled "a word, an empty value and a trailing letter fail" -body {
    list [catch {cocap::value abc F}] [catch {cocap::value "" F}] [catch {cocap::value 1x F}]
} -result {1 1 1}

# BAD INPUT
# Each fails with its message and leaves the output folder empty.
set out [scratch size_bad]

test bad-option "an unknown option fails" -body {
    size_result $out -cm 1p -gain 10
} -result {{COCAP OPTION} {cocap::size frontend: Illegal option "-gain"} {}}

test bad-missing-value "an option without its value fails" -body {
    size_result $out -span 0.75p -cm
} -result {{COCAP OPTION} {cocap::size frontend: Option "cm" requires an argument} {}}

test bad-number "a garbled number fails" -body {
    size_result $out -cm 1.0.0p
} -result {{COCAP VALUE} {cocap::size frontend -cm: '1.0.0p' is not a number in SPICE notation} {}}

test bad-unit "a value in the wrong unit fails" -body {
    size_result $out -cm 1pV
} -result {{COCAP VALUE} {cocap::size frontend -cm: '1pV' has the unit 'pV', which is not F} {}}

test bad-twice "an option given twice fails" -body {
    size_result $out -vdd 3.3 -vdd 3.0
} -result {{COCAP OPTION} {cocap::size frontend: -vdd is given twice} {}}

test bad-argument "a stray argument fails" -body {
    size_result $out -cm 1p 3.3
} -result {{COCAP OPTION} {cocap::size frontend: unexpected argument '3.3'} {}}

test bad-zero "a zero span fails" -body {
    size_result $out -span 0
} -result {{COCAP OPTION} {cocap::size frontend: -span must be above zero} {}}

test bad-kit "a kit that is not installed fails" -body {
    lrange [size_result $out -kit nokit] 0 0
} -result {{COCAP KIT}}

test bad-kit-message "the kit message names the kit" -body {
    string match "the kit 'nokit' is not installed under PDK_ROOT*" [lindex [size_result $out -kit nokit] 1]
} -result 1

test bad-block "an unknown block fails" -body {
    catch {cocap::size pumpkin} message
    set message
} -result {cocap::size: no block 'pumpkin', only frontend and pump}

test bad-table-missing "a missing table fails and writes nothing" -body {
    set empty [scratch size_no_tables]
    set result [size_result $out -tables $empty]
    cocap::table::use $tables
    list [lindex $result 0] [string match "the table */passives.tbl is missing, run 'make tables'" [lindex $result 1]] [lindex $result 2]
} -result {{COCAP TABLE} 1 {}}

test bad-table-garbled "a garbled table fails with its line" -body {
    set garbled [scratch size_garbled_tables]
    file copy [file join $tables passives.tbl] $garbled
    foreach table [glob -tails -directory $tables *.sat *.tri] {
        file link -symbolic [file join $garbled $table] [file join $tables $table]
    }
    file delete [file join $garbled nmos_mos_tt.sat]
    file copy [file join $cases garbled.sat] [file join $garbled nmos_mos_tt.sat]
    set result [size_result $out -tables $garbled]
    cocap::table::use $tables
    list [lindex $result 0] [regexp {nmos_mos_tt.sat line 3 is not a row of 8 numbers} [lindex $result 1]] [lindex $result 2]
} -result {{COCAP TABLE} 1 {}}

# SPECIFICATIONS OUT OF REACH
test spec-supply "a supply budget below the design's current fails and names the figure" -body {
    set result [size_result $out -ibudget 50u]
    list [lindex $result 0] [string match "supply current: * uA at * is above the tool's limit of 50 uA" [lindex $result 1]] [lindex $result 2]
} -result {{COCAP SPEC} 1 {}}

test spec-trim "a baseline that the bank cannot span fails and names the trim range" -body {
    set result [size_result $out -cm 3p]
    list [lindex $result 0] [string match "trim range: *" [lindex $result 1]] [lindex $result 2]
} -result {{COCAP SPEC} 1 {}}

test spec-low-supply "a 2.5 V supply leaves the pmos pair no headroom" -body {
    set result [size_result $out -vdd 2.5]
    list [lindex $result 0] [string match "input pair headroom: *" [lindex $result 1]] [lindex $result 2]
} -result {{COCAP SPEC} 1 {}}

# MAGIC
test magic-package "package require cocap works inside Magic" -body {
    set script [file join [scratch size_magic] load.tcl]
    set channel [open $script w]
    puts $channel "lappend auto_path [list [file join $root tool]]"
    puts $channel {puts "cocap [package require cocap]"}
    puts $channel {quit -noprompt}
    close $channel
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1]
    regexp -line {^cocap .*$} $output line
    set line
} -result {cocap 0.1}

cleanupTests
