package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

cocap::table::use [file join $root build gmid]
set cases [file join $root tests cases verify]
set limits [cocap::verify::read_limits [file join $root signoff frontend.limits.toml]]

# STAND-IN RUNS
# Records of one figure at one corner: the run without mismatch and one
# sample for each further value, with seeds 1, 2 and so on
proc records {figure corner nominal args} {
    lassign [split $figure .] bench name
    set list [list [list $bench $corner 0 "" $name $nominal]]
    set sample 0
    foreach value $args {
        incr sample
        lappend list [list $bench $corner $sample $sample $name $value]
    }
    return $list
}

# Figures of the supply, sweep and start-up benches that pass every row,
# with three samples, and the noise bench without mismatch
proc passing {corner} {
    concat \
        [records supply.idd_ua $corner 88 87 89 88.5] \
        [records sweep.fs_mv $corner 150 149 151 150.5] \
        [records sweep.inl_pct $corner 0.6 0.59 0.61 0.6] \
        [records sweep.fs_error_pct $corner 1 0.5 1.5 1] \
        [records startup.settle_us $corner 3.1 3.1 3.1 3.1] \
        [records noise.cnoise_ff $corner 0.7]
}

set predictions [dict create \
    mos_tt {supply 87.8 full_scale 158.5 nonlinearity 0.58} \
    mos_ss {supply 79.2 full_scale 145.2 nonlinearity 0.53}]

proc context {args} {
    dict merge [dict create corners {mos_tt mos_ss} mc 3 benches {supply sweep startup noise} \
        limits $::limits sizes [cocap::trim::read_size [file join $::root tests cases trim_size.tcl]] \
        predictions $::predictions sigma {} outline 47000] [dict create {*}$args]
}

# The rows of FIGURE in TABLE, each with the fields NAMES
proc rows {table figure names} {
    set found {}
    foreach row [dict get $table rows] {
        if {[dict get $row figure] eq $figure} {
            lappend found [lmap name $names {dict get $row $name}]
        }
    }
    return $found
}

# Run folders of signoff's layout in a scratch folder, each given as its
# path under spec and the text of its command.log. The logs are written
# here, as the project commits no log.
proc run_folders {name runs} {
    set folder [scratch $name]
    foreach {path text} $runs {
        file mkdir [file join $folder mismatch spec $path]
        cocap::write_text [file join $folder mismatch spec $path command.log] $text
    }
    return $folder
}

proc area_record {value} {
    list cocap_frontend - 0 {} area_um2 $value
}

# LIMITS
test verify-limits-read "the locked limits come through the TOML reader" -body {
    list [dict get $limits corners] [dict get $limits rows supply_current max] \
        [dict get $limits rows prediction min] [dict get $limits rows noise stretch]
} -result {{mos_tt mos_ss mos_ff} 200 -15 1}

test verify-limits-garbled "a limits file that TOML refuses fails" -body {
    cocap::verify::read_limits [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {verify: the limits file * could not be read*}

test verify-limits-missing "a missing limits file fails" -body {
    cocap::verify::read_limits [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {verify: no limits file *}

# JUST INSIDE AND JUST PAST EACH LIMIT
# One sample of the second corner carries the value, and the rest pass.
proc one_sample {figure value} {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]]
    lassign [split $figure .] bench name
    set index [lsearch -exact $values [lindex [records $figure mos_ss 0 0] 1]]
    set values [lreplace $values $index $index [list $bench mos_ss 1 1 $name $value]]
    set table [cocap::verify::tabulate $values [context]]
    list [llength [dict get $table misses]] [llength [dict get $table problems]]
}

foreach {figure inside past} {
    supply.idd_ua 199.99 200.01
    sweep.fs_mv 100.01 99.99
    sweep.inl_pct 0.999 1.001
    sweep.fs_error_pct 14.99 15.01
    sweep.fs_error_pct -14.99 -15.01
    startup.settle_us 19.99 20.01
} {
    test verify-limit-$figure-$inside "$figure at $inside passes its row" -body {
        one_sample $figure $inside
    } -result {0 0}
    test verify-limit-$figure-$past "$figure at $past misses its row as a listed sample" -body {
        one_sample $figure $past
    } -result {1 0}
}

test verify-limit-area "an area just past 50,000 um2 fails and one just inside passes" -body {
    set verdicts {}
    foreach area {49999.9 50000.1} {
        set values [concat [passing mos_tt] [passing mos_ss] [list [area_record $area]]]
        lappend verdicts [lindex [rows [cocap::verify::tabulate $values [context]] {area (um2)} verdict] 0 0]
    }
    set verdicts
} -result {pass {fail, 1 runs, 1 outside}}

test verify-miss-seed "a missing sample is listed with its seed and its figure" -body {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]]
    set index [lsearch -exact $values {supply mos_ss 2 2 idd_ua 89}]
    set values [lreplace $values $index $index {supply mos_ss 2 10002 idd_ua 201.5}]
    set miss [lindex [dict get [cocap::verify::tabulate $values [context]] misses] 0]
    list [dict get $miss figure] [dict get $miss corner] [dict get $miss sample] [dict get $miss seed] \
        [dict get $miss value] [dict get $miss limit]
} -result {supply.idd_ua mos_ss 2 10002 201.5 {at most 200}}

# WORST OF UNEQUAL SAMPLES
foreach {figure label first second worst} {
    supply.idd_ua {supply current (uA)} 90 95 95
    sweep.fs_mv {full scale (mV)} 150 120 120
    sweep.fs_error_pct {prediction error (%)} -9 12 12
} {
    foreach order {forward backward} {
        test verify-worst-$figure-$order "the worst of $figure picks $worst from $first and $second, $order" -body {
            set pair [expr {$order eq "forward" ? [list $first $second] : [list $second $first]}]
            set table [cocap::verify::tabulate [records $figure mos_tt [lindex $pair 0] [lindex $pair 1] [lindex $pair 0]] \
                [context corners mos_tt benches [lindex [split $figure .] 0] mc 2]]
            lindex [rows $table $label worst] 0 0
        } -result $worst
    }
}

test verify-statistics "the samples' mean and sigma, about their mean" -body {
    set table [cocap::verify::tabulate [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]] [context]]
    lmap value [lindex [rows $table {supply current (uA)} {nominal mean sigma prediction margin}] 0] {format %.4f $value}
} -result {88.0000 88.1667 1.0408 87.8000 111.0000}

# MISSING AND GARBLED
test verify-missing-corner "a corner without runs is a problem for every figure" -body {
    set table [cocap::verify::tabulate [concat [passing mos_tt] [list [area_record 47000]]] [context]]
    set problems [dict get $table problems]
    list [llength $problems] [lindex $problems 0]
} -result {21 {supply.idd_ua at mos_ss without mismatch is missing}}

test verify-missing-sample "a sample without a figure is a problem" -body {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]]
    set index [lsearch -exact $values {startup mos_tt 3 3 settle_us 3.1}]
    dict get [cocap::verify::tabulate [lreplace $values $index $index] [context]] problems
} -result {{startup.settle_us at mos_tt sample 3 is missing}}

test verify-missing-prediction "a prediction that the tool does not give is a problem" -body {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]]
    set table [cocap::verify::tabulate $values [context predictions \
        [dict create mos_tt {supply 87.8 full_scale 158.5 nonlinearity 0.58} mos_ss {supply 79.2 nonlinearity 0.53}]]]
    dict get $table problems
} -result {{the prediction of full_scale at mos_ss is missing}}

test verify-twice "a figure without a row given twice in one run is a problem" -body {
    set values [concat [records sweep.cm_first_v mos_tt 1.2] [records sweep.cm_first_v mos_tt 1.3]]
    set state [dict create index [dict create {sweep.cm_first_v mos_tt 0} {1.2 1.3}] problems {}]
    cocap::verify::gather state sweep.cm_first_v "" mos_tt 0
    dict get $state problems
} -result {{sweep.cm_first_v at mos_tt without mismatch is given 2 times}}

test verify-start-up-worst "the start-up run's later settling of its two is kept" -body {
    set state [dict create index [dict create {startup.settle_us mos_tt 0} {3.1 4.2}] problems {} \
        limits $limits]
    cocap::verify::gather state startup.settle_us startup mos_tt 0
} -result 4.2

set default_draw {
    supply/mos_tt "idd_ua = 88.3\n"
    supply/mos_tt_sample_1 "idd_ua = 87.9\n"
    supply/mos_tt_sample_2 "idd_ua = 88.6\n"
}

test verify-collect "the command logs give one record a figure line, with the seed of each sample" -body {
    cocap::verify::collect [run_folders verify_collect $default_draw] 0
} -result {{supply mos_tt 0 {} idd_ua 88.3} {supply mos_tt 1 1 idd_ua 87.9} {supply mos_tt 2 2 idd_ua 88.6}}

test verify-collect-seed "the runs of seed 2 are samples 1 and 2 of that draw" -body {
    cocap::verify::collect [run_folders verify_collect_seed {
        supply/mos_tt "idd_ua = 88.3\n"
        supply/mos_tt_sample_20001 "idd_ua = 87.9\n"
        supply/mos_tt_sample_20002 "idd_ua = 88.6\n"
    }] 2
} -result {{supply mos_tt 0 {} idd_ua 88.3} {supply mos_tt 1 20001 idd_ua 87.9} {supply mos_tt 2 20002 idd_ua 88.6}}

test verify-collect-other-draw "runs of the default draw are not samples of seed 2" -body {
    cocap::verify::collect [run_folders verify_collect_other $default_draw] 2
} -returnCodes error -match glob -result {verify: *mos_tt_sample_1 is a run of seed 1, not of the draw of seed 2}

test verify-collect-garbled "a line of a command log that is not NAME = NUMBER fails" -body {
    cocap::verify::collect [run_folders verify_collect_garbled {supply/mos_tt "idd_ua = 88.3\nidd_ua is 88\n"}] 0
} -returnCodes error -match glob -result {verify: *command.log line 2 is not NAME = NUMBER: 'idd_ua is 88'}

test verify-collect-empty "a run that gives no figure fails" -body {
    cocap::verify::collect [run_folders verify_collect_empty {supply/mos_tt ""}] 0
} -returnCodes error -match glob -result {verify: *command.log gives no figure}

test verify-collect-none "a folder without runs fails" -body {
    cocap::verify::collect [file join $cases no_such_runs] 0
} -returnCodes error -match glob -result {verify: no run folder *}

test verify-values-garbled "a values file with a value that is not a number fails" -body {
    cocap::verify::read_values [file join $cases values_garbled.csv]
} -returnCodes error -result "verify: [file join $cases values_garbled.csv] line 3 is not bench,corner,sample,seed,figure,value: 'supply,mos_tt,1,1,idd_ua,eighty'"

test verify-values-round-trip "a values file reads back the records that it was written from" -body {
    set folder [scratch verify_values]
    set values [concat [records supply.idd_ua mos_tt 88 87 89] [list [area_record 47000]]]
    cocap::write_text [file join $folder values.csv] [cocap::verify::values_csv $values]
    expr {[cocap::verify::read_values [file join $folder values.csv]] eq $values}
} -result 1

test verify-options "a single sample, an unknown bench and a corner that is not locked fail" -body {
    lmap arguments {{-mc 1} {-benches {trim weights}} {-corners {mos_tt nokit_corner}}} {
        catch {cocap::verify frontend -simulate 0 {*}$arguments} message
        set message
    }
} -result {{verify: -mc is 1, and a sigma needs 0 or at least 2 samples} {verify: no bench 'weights', only trim, sweep, startup, supply, noise} {verify: the corner 'nokit_corner' is not a locked corner, only mos_tt, mos_ss, mos_ff}}

# AREA
# A top cell of one box from (0, 0) to (12.5, 40) um: 500 um2 by hand
test verify-area "the area is the top cell's bounding box" -body {
    set folder [scratch verify_area]
    set gds [file join $folder box.gds]
    exec $python -c "import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('box')
top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 12500, 40000))
layout.write('$gds')"
    cocap::verify::area $gds
} -result 500.000

test verify-area-garbled "a file that is not GDS fails" -body {
    cocap::verify::area [file join $cases garbled_stream.txt]
} -returnCodes error -match glob -result {verify: the area of * could not be read*}

test verify-area-missing "a missing GDS fails" -body {
    cocap::verify::area [file join $cases no_such.gds]
} -returnCodes error -match glob -result {verify: no GDS *, run make gds first}

# SIGMA RATIO
# Hand calculation from the chi-square table for 39 degrees of freedom:
# the 5 % point is 25.695 and the 95 % point 54.572, so the true ratio
# lies between sqrt(39 / 54.572) = 0.8454 and sqrt(39 / 25.695) = 1.2320
# times the measured.
test verify-ratio-interval "the 90 % interval of a sigma ratio from 40 samples" -body {
    lmap value [cocap::verify::ratio_interval 1.0 40 0.90] {format %.4f $value}
} -result {0.8454 1.2320}

# Ten samples: 3.325 and 16.919 for 9 degrees of freedom give 0.7294 and
# 1.6452 at a ratio of 1.
test verify-ratio-interval-ten "the 90 % interval of a sigma ratio from 10 samples" -body {
    lmap value [cocap::verify::ratio_interval 1.0 10 0.90] {format %.3f $value}
} -result {0.729 1.645}

test verify-ratio-one "one sample gives no interval" -body {
    cocap::verify::ratio_interval 1.0 1 0.90
} -returnCodes error -result {verify: a sigma ratio needs 2 samples or more, not 1}

# NULLS
# Offsets of +13 and -13 fF about a nominal null of -12 fF, four samples:
# mean 0, sigma sqrt(4 x 169 / 3) = 15.01 fF, against the tool's 11.6 fF a
# ratio of 1.294, just inside the band. A tool's sigma of 11.2 fF gives
# 1.340, just outside.
foreach {predicted verdict} {11.6 within 11.2 outside} {
    test verify-null-$predicted "a null sigma of 15.01 fF against the tool's $predicted fF is $verdict the band" -body {
        set values [records trim.null_1p0_ff mos_tt -12 1 -25 1 -25]
        set index [dict create]
        foreach record $values {
            lassign $record bench corner sample seed name value
            dict lappend index [list $bench.$name $corner $sample] $value
        }
        set state [dict create index $index problems {} rows {}]
        set result [cocap::verify::null_row state mos_tt 1p trim.null_1p0_ff $predicted 4]
        set row [lindex [dict get $state rows] 0]
        list [format %.3f [dict get $result ratio]] [format %.2f [dict get $row sigma]] \
            [format %.2f [dict get $row mean]] [dict get $row verdict]
    } -result [list [format %.3f [expr {15.011 / $predicted}]] 15.01 0.00 $verdict]
}

test verify-null-far "the farthest offset is kept with its sign, in both orders" -body {
    lmap nulls {{-5 -30 -12} {-12 -30 -5}} {
        set index [dict create {trim.null_1p0_ff mos_tt 0} -12]
        set sample 0
        foreach value $nulls {
            dict set index [list trim.null_1p0_ff mos_tt [incr sample]] $value
        }
        set state [dict create index $index problems {} rows {}]
        cocap::verify::null_row state mos_tt 1p trim.null_1p0_ff 10 3
        dict get [lindex [dict get $state rows] 0] worst
    }
} -result {-18 -18}

# TRIM ROWS
# Each sensor's residual, code and null at one corner, three samples. The
# nulls lie 6, 0 and -6 fF from the nominal, a sigma of 6 fF against the
# tool's 5 fF at every sensor, so the five Cm together give 1.2 as well.
# Its interval takes the fewest samples, 2 degrees of freedom, whose 5 %
# and 95 % points are 0.1026 and 5.991: 1.2 sqrt(2 / 5.991) = 0.693 and
# 1.2 sqrt(2 / 0.1026) = 5.298.
proc trim_records {corner} {
    set values [records trim.residual_pct $corner 1.5 1.6 1.7 1.6]
    foreach name {0p8 0p9 1p0 1p1 1p2} {
        lappend values {*}[records trim.residual_${name}_pct $corner 1.0 1.1 1.2 1.1] \
            {*}[records trim.code_$name $corner 10 10 11 9] \
            {*}[records trim.null_${name}_ff $corner -12 -6 -12 -18]
    }
    return $values
}

test verify-trim-rows "the trim rows give each sensor's residual, code and null, and the five together" -body {
    set sigma [dict create]
    foreach sensor {0.8p 0.9p 1p 1.1p 1.2p} {
        dict set sigma mos_tt,$sensor 5e-15
    }
    set table [cocap::verify::tabulate [concat [trim_records mos_tt] [list [area_record 47000]]] \
        [context corners mos_tt benches trim sigma $sigma]]
    list [llength [dict get $table rows]] [dict get $table problems] \
        [lindex [rows $table {trim residual at 0.8 pF (% FS)} {worst verdict}] 0] \
        [lindex [rows $table {null at 1.2 pF (fF)} {nominal sigma verdict}] 0] \
        [lindex [rows $table {null sigma over the five Cm} margin] 0 0]
} -result {18 {} {1.2 pass} {-12 6.0 within} {ratio 1.200, 90 % 0.693 to 5.298}}

test verify-trim-no-sigma "a sensor without the tool's sigma is a problem" -body {
    set table [cocap::verify::tabulate [concat [trim_records mos_tt] [list [area_record 47000]]] \
        [context corners mos_tt benches trim sigma {mos_tt,0.8p 5e-15}]]
    lindex [dict get $table problems] 0
} -result {the tool's offset sigma at mos_tt and 0.9p is missing}

# OUTPUT
test verify-number "numbers of the table, with rounding noise printed as 0" -body {
    lmap value {4.497e-16 0.004462 88.302 47848.29 10 -6.738 ""} {cocap::verify::number $value}
} -result {0 0.004462 88.3 47848 10 -6.738 {}}

test verify-markdown "the table and the misses go to table.md" -body {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 50000.1]]]
    set text [cocap::verify::table_markdown [cocap::verify::tabulate $values [context]] {}]
    list [lindex [split $text \n] 0] [lindex [split [string trim $text] \n] end]
} -result {{| figure | corner | nominal | mean | sigma | worst | prediction | limit | margin | verdict | thesis |} {Samples that miss a row: 0}}

test verify-csv "a cell with a comma is quoted in table.csv" -body {
    set values [concat [passing mos_tt] [passing mos_ss] [list [area_record 47000]]]
    lindex [split [cocap::verify::table_csv [cocap::verify::tabulate $values [context]]] \n] 1
} -result {supply current (uA),mos_tt,88,88.17,1.041,89,87.8,at most 200,111,pass,"145, at 5 V without buffers"}

cleanupTests
