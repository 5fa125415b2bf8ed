namespace eval cocap::trim {
    # Fields of size.tcl that the trim model reads
    variable fields {cm span fixed_units bank_units bits large_count stray}
}

# SIZE FILE
# size.tcl is read in a safe interpreter, where it can set its array and
# do nothing else. fixed_units may be fractional, as a half-size unit of
# two units in series counts as half a unit.
proc cocap::trim::read_size {path} {
    variable fields
    if {![file isfile $path]} {
        error "cocap::trim: no size file $path, run cocap::size frontend first" {} {COCAP INPUT}
    }
    set size [read_array $path size]
    foreach name $fields {
        if {![dict exists $size $name]} {
            error "cocap::trim: $path has no size($name)" {} {COCAP INPUT}
        }
        if {![string is double -strict [dict get $size $name]]} {
            error "cocap::trim: size($name) in $path is '[dict get $size $name]', not a number" {} {COCAP INPUT}
        }
    }
    set bits [dict get $size bits]
    if {$bits < 1 || $bits != int($bits) || [dict get $size bank_units] != (1 << int($bits)) - 1} {
        error "cocap::trim: $path gives a bank of [dict get $size bank_units] units for $bits bits" {} {COCAP INPUT}
    }
    if {[dict get $size fixed_units] <= 0} {
        error "cocap::trim: $path gives a fixed part of [dict get $size fixed_units] units, not above zero" {} {COCAP INPUT}
    }
    return $size
}

# The array NAME that the Tcl file PATH sets, as a dict, read in a safe
# interpreter
proc cocap::trim::read_array {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            error "cocap::trim: $path cannot be read: $message" {} {COCAP INPUT}
        }
        if {[catch {$interp eval [list array get $name]} pairs] || ![llength $pairs]} {
            error "cocap::trim: $path sets no $name array" {} {COCAP INPUT}
        }
    } finally {
        interp delete $interp
    }
    return [dict create {*}$pairs]
}

# MODEL
# The zero-signal output is Rf Ib (Cm - Cr) / a, with a the whole
# capacitance on the drive node. The model gives it in units of Rf Ib,
# which cancel in the residual.
proc cocap::trim::model {size cap} {
    set leaves $cocap::frontend::leaves
    set unit [cocap::table::cmim $cap [dict get $leaves cocap_cmim_unit plate]]
    set large [cocap::table::cmim $cap [dict get $leaves cocap_cmim_large plate]]
    return [dict create unit $unit fixed [dict get $size fixed_units] top [dict get $size bank_units] \
        other [expr {[dict get $size large_count] * $large + [dict get $size stray]}] \
        nominal [dict get $size cm] span [dict get $size span]]
}

proc cocap::trim::output {model cm code} {
    set cr [expr {([dict get $model fixed] + $code) * [dict get $model unit]}]
    return [expr {($cm - $cr) / ($cm + $cr + [dict get $model other])}]
}

# Code of the smallest model output, the lower code on a tie
proc cocap::trim::nearest {model cm} {
    set best 0
    set smallest [expr {abs([output $model $cm 0])}]
    for {set code 1} {$code <= [dict get $model top]} {incr code} {
        set magnitude [expr {abs([output $model $cm $code])}]
        if {$magnitude < $smallest} {
            set best $code
            set smallest $magnitude
        }
    }
    return $best
}

# The model's full scale, at the nominal baseline and its code
proc cocap::trim::full_scale {model} {
    set cm [dict get $model nominal]
    set code [nearest $model $cm]
    return [output $model [expr {$cm + [dict get $model span]}] $code]
}

# WALK
# The output falls as the code rises and is positive for Cm above Cr. From
# START the walk measures the neighbour towards the null, up while the
# output is at least zero and down while it is below, and steps on while
# the sign holds. It ends on a pair of adjacent codes: the first sign
# change, or code 0 or the top code with the sign still pointing out of
# the bank and that end's one neighbour, which is measured if the walk
# started on the end. MEASURE is called with a code and returns the output
# there. Each code is measured once. benches/trim_walk.ngspice is the same
# walk.
proc cocap::trim::walk {measure start top} {
    set outputs [dict create]
    set code $start
    probe $measure $code outputs
    set pair ""
    for {set step 0} {$step <= $top + 1} {incr step} {
        set next [expr {[dict get $outputs $code] < 0 ? $code - 1 : $code + 1}]
        if {$next < 0 || $next > $top} {
            set pair [expr {$code == 0 ? 1 : $top - 1}]
            probe $measure $pair outputs
            break
        }
        probe $measure $next outputs
        if {[dict get $outputs $code] * [dict get $outputs $next] <= 0} {
            set pair $next
            break
        }
        set code $next
    }
    if {$pair eq ""} {
        error "cocap::trim: the walk from code $start did not stop within [expr {$top + 2}] steps" {} {COCAP TRIM}
    }
    return [list [pick $code $pair $outputs] $outputs]
}

proc cocap::trim::probe {measure code variable} {
    upvar 1 $variable outputs
    if {[dict exists $outputs $code]} {
        return
    }
    set value [{*}$measure $code]
    if {![string is double -strict $value] || $value != $value} {
        error "cocap::trim: the simulator gave '$value' at code $code, not a number" {} {COCAP TRIM}
    }
    dict set outputs $code $value
}

# The code that a walk ending on CODE and PAIR finds. Across a sign change
# it is the one with the smaller output, the lower code on a tie, and
# without one it is CODE, the end of the bank.
proc cocap::trim::pick {code pair outputs} {
    set here [dict get $outputs $code]
    set there [dict get $outputs $pair]
    if {$here * $there > 0} {
        return $code
    }
    if {abs($there) < abs($here) || (abs($there) == abs($here) && $pair < $code)} {
        return $pair
    }
    return $code
}

# BANK ENDS
# A code at either end of the bank whose output has the same sign as its
# one neighbour's leaves the null outside the bank. Gives where the null
# lies then, and nothing otherwise. OUTPUTS must hold the neighbour.
proc cocap::trim::outside {outputs code top} {
    if {$code != 0 && $code != $top} {
        return ""
    }
    set neighbour [expr {$code == 0 ? 1 : $top - 1}]
    if {[dict get $outputs $code] * [dict get $outputs $neighbour] <= 0} {
        return ""
    }
    return [expr {$code == 0 ? "below code 0" : "above code $top"}]
}

# A null outside the bank leaves the end code's output. Within the limit
# that is a warning, beyond it an error.
namespace eval cocap::trim {
    variable residual_limit 2
}

proc cocap::trim::end_rule {result where} {
    variable residual_limit
    if {$where eq ""} {
        return $result
    }
    dict with result {}
    set text "the null of Cm = [cocap::spice $cm]F at $corner lies $where, outside the bank, and code $code leaves [format %.3f $residual_pct] % FS"
    if {$residual_pct > $residual_limit} {
        error "cocap::trim: $text, more than $residual_limit %" {} {COCAP TRIM}
    }
    dict set result warning "$text, within $residual_limit %"
    return $result
}

# COMMAND
proc cocap::trim::trim {args} {
    set options [cocap::options cocap::trim $args {
        cm         {F ""}
        corner     {"" mos_tt}
        size       {"" ""}
        tables     {"" ""}
        out        {"" ""}
        simulate   {"" ""}
        full_scale {V ""}
    }]
    dict with options {}
    if {$cm eq ""} {
        error "cocap::trim: -cm is required" {} {COCAP OPTION}
    }
    if {$cm <= 0} {
        error "cocap::trim: -cm must be above zero" {} {COCAP OPTION}
    }
    if {![dict exists $cocap::frontend::cases $corner]} {
        error "cocap::trim: no case '$corner', only [join [dict keys $cocap::frontend::cases] {, }]" {} {COCAP OPTION}
    }
    if {$simulate ne "" && ($full_scale eq "" || $full_scale <= 0)} {
        error "cocap::trim: -simulate needs the measured -full_scale above zero" {} {COCAP OPTION}
    }
    foreach {name default} [list size [file join $cocap::root build frontend size.tcl] \
        tables [file join $cocap::root build gmid] out [file join $cocap::root build trim]] {
        if {[set $name] eq ""} {
            set $name $default
        }
    }
    cocap::table::use [file normalize $tables]

    set sizes [read_size $size]
    set top [dict get $sizes bank_units]
    set result [predict $sizes $corner $cm]
    if {$simulate eq ""} {
        set code [dict get $result code]
        set model [model $sizes [dict get $cocap::frontend::cases $corner cap]]
        set outputs [dict create]
        foreach step [list $code [expr {$code == 0 ? 1 : $code - 1}]] {
            dict set outputs $step [output $model $cm $step]
        }
    } else {
        lassign [walk $simulate [dict get $result predicted] $top] code outputs
        dict set result code $code
        dict set result source simulation
        dict set result outputs $outputs
        dict set result residual_pct [expr {100 * abs([dict get $outputs $code]) / $full_scale}]
    }
    set result [end_rule $result [outside $outputs $code $top]]
    write $out $result
    puts [report $result]
    if {[dict exists $result warning]} {
        puts "warning: [dict get $result warning]"
    }
    return $result
}

# The model's code and residual for CM at CORNER, from the sizes that
# read_size gives
proc cocap::trim::predict {sizes corner cm} {
    set model [model $sizes [dict get $cocap::frontend::cases $corner cap]]
    set code [nearest $model $cm]
    set residual [expr {100 * abs([output $model $cm $code]) / [full_scale $model]}]
    return [dict create cm $cm corner $corner predicted $code code $code source model residual_pct $residual]
}

proc cocap::trim::report {result} {
    dict with result {}
    set line "Cm [cocap::spice $cm]F at $corner: code $code, residual [format %.3f $residual_pct] % FS"
    if {$source eq "model"} {
        return "$line (model)"
    }
    set steps {}
    foreach step [lsort -integer [dict keys $outputs]] {
        lappend steps "$step [cocap::spice [dict get $outputs $step]]V"
    }
    return "$line (walk from predicted code $predicted over [join $steps {, }])"
}

# The result goes to OUT as a Tcl array, written to a temporary name first
proc cocap::trim::write {folder result} {
    file mkdir $folder
    set name [file join $folder [dict get $result corner]_[cocap::spice [dict get $result cm]].tcl]
    set text "# Written by cocap::trim, do not edit\n"
    dict for {key value} $result {
        append text [list set trim($key) $value] \n
    }
    cocap::write_text $name.partial $text
    file rename -force $name.partial $name
    return $name
}

proc cocap::trim {args} {
    return [trim::trim {*}$args]
}

# TRIM TESTBENCH
# signoff runs the trim bench as a command once for each corner and
# sample. This writes the tool's predicted codes into the run folder, puts
# the bench deck behind signoff's header and netlist, runs ngspice once
# and gives the figure lines. ENVIRONMENT holds the SIGNOFF_ variables.
namespace eval cocap::trim {
    # The plan's sensor baselines, of which the third is the nominal
    variable sensors {0.8p 0.9p 1p 1.1p 1.2p}
    variable nominal 3
}

proc cocap::trim::bench {environment args} {
    variable sensors
    variable nominal
    set options [cocap::options "cocap::trim::bench" $args [list \
        deck   [list "" [file join $cocap::root benches trim.sp]] \
        size   [list "" [file join $cocap::root build frontend size.tcl]] \
        tables [list "" [file join $cocap::root build gmid]]]]
    dict with options {}
    cocap::bench_inputs trim $environment {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} [list $deck]
    set folder [dict get $environment SIGNOFF_DIR]
    set corner [dict get $environment SIGNOFF_CORNER]
    if {![dict exists $cocap::frontend::cases $corner]} {
        error "trim bench: the tool has no case '$corner'" {} {COCAP BENCH}
    }

    # Predicted codes
    # The bench starts the first sensor's walk at its predicted code and
    # each later one at the code found there plus the tool's step.
    cocap::table::use [file normalize $tables]
    set sizes [read_size $size]
    set model [model $sizes [dict get $cocap::frontend::cases $corner cap]]
    set predicted {}
    foreach sensor $sensors {
        lappend predicted [nearest $model [cocap::value $sensor F]]
    }
    file delete [file join $folder nulls.txt]
    set text "*ng_script\n* Written by cocap::trim::bench, the tool's codes at $corner\n.control\n"
    append text "set sensors = ( $sensors )\n"
    append text "set predicted = ( $predicted )\n"
    append text "set top = [dict get $model top]\n"
    append text "set nominal = $nominal\n.endc\n"
    cocap::write_text [file join $folder trim_start.ngspice] $text

    # Operating point, then one ngspice run
    # Both run in the run folder, where the deck finds trim_start.ngspice.
    set nodeset [cocap::operating_point trim $folder $deck $environment $cocap::code_nodes]
    set log [cocap::run_deck trim $folder $deck $environment [list ".include $nodeset"]]
    set values {}
    foreach sensor $sensors {
        lappend values [cocap::value $sensor F]
    }
    set figures [cocap::measure::trim_figures [cocap::measure::trim_log $log] $values $predicted $model]
    dict set figures reset_split_mv [cocap::measure::reset_split [file join $folder operating_point.raw]]

    # Nulls and codes, for the spread and code checks
    # The code check runs after signoff, so that a run whose code strays
    # still gives the trim rows their figures.
    set text ""
    set codes ""
    foreach sensor $sensors value $values tool $predicted {
        set name [cocap::measure::sensor_name $value]
        append text "null $sensor [format %.6g [dict get $figures null_${name}_ff]]\n"
        append codes "code $sensor [dict get $figures code_$name] $tool\n"
    }
    cocap::write_text [file join $folder nulls.txt] $text
    cocap::write_text [file join $folder codes.txt] $codes

    set printed {}
    dict for {name value} $figures {
        lappend printed "$name = [format %.6g $value]"
    }
    return [join $printed \n]
}

# CODE CHECK
# The tool's code must be within one LSB of the bench's at mos_tt, in the
# run without mismatch. Each trim run writes the code that its walk found
# and the tool's for each sensor to codes.txt in its run folder.
namespace eval cocap::trim {
    variable code_tolerance 1
}

# The codes of one run folder, as a dict of sensor and the pair of the
# bench's code and the tool's
proc cocap::trim::read_codes {folder} {
    variable sensors
    set path [file join $folder codes.txt]
    if {[catch {cocap::measure::lines $path} lines]} {
        error "code check: $path is missing" {} {COCAP INPUT}
    }
    set codes [dict create]
    foreach {number line} $lines {
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind sensor bench tool
        if {[llength $words] != 4 || $kind ne "code" || $sensor ni $sensors
            || ![string is digit -strict $bench] || ![string is digit -strict $tool]} {
            error "code check: $path line $number is not 'code SENSOR BENCH TOOL' with a sensor of [join $sensors {, }]: '$line'" {} {COCAP INPUT}
        }
        if {[dict exists $codes $sensor]} {
            error "code check: $path line $number gives the sensor $sensor twice" {} {COCAP INPUT}
        }
        dict set codes $sensor [list [scan $bench %d] [scan $tool %d]]
    }
    foreach sensor $sensors {
        if {![dict exists $codes $sensor]} {
            error "code check: $path has no code for the sensor $sensor" {} {COCAP INPUT}
        }
    }
    return $codes
}

# The largest difference between the bench's code and the tool's in the
# run folder FOLDER. Gives a dict of sensor, bench, tool, error and within.
proc cocap::trim::code_check {folder} {
    variable sensors
    variable code_tolerance
    set codes [read_codes $folder]
    set worst {}
    foreach sensor $sensors {
        lassign [dict get $codes $sensor] bench tool
        set error [expr {abs($bench - $tool)}]
        if {$worst eq "" || $error > [dict get $worst error]} {
            set worst [dict create sensor $sensor bench $bench tool $tool error $error]
        }
    }
    dict set worst within [expr {[dict get $worst error] <= $code_tolerance}]
    return $worst
}

# The line of a result of code_check
proc cocap::trim::code_text {result} {
    variable code_tolerance
    dict with result {}
    set text "trim code: the tool's code is $error LSB from the bench's at mos_tt, at Cm = $sensor (bench $bench, tool $tool)"
    if {!$within} {
        append text ", more than $code_tolerance"
    }
    return $text
}

# The command of scripts/trim_code.tcl
proc cocap::trim::trim_code {args} {
    set options [cocap::options "trim_code" $args {
        run {"" ""}
    }]
    dict with options {}
    if {$run eq ""} {
        set run [file join $cocap::root build signoff frontend spec trim mos_tt]
    }
    return [code_check $run]
}

# NULL SPREAD
# Each trim run writes the null of each sensor, as the offset of Cr at the
# null from Cm in fF, to nulls.txt in its run folder. A mismatch sample's
# null less the null of its corner's run without mismatch, over the tool's
# predicted offset sigma for that corner and sensor, is one z. The spread
# is the root mean square of every z of every sample, and it must lie
# within the bounds: a factor of about 2 either way from the prediction.
namespace eval cocap::trim {
    variable spread_bounds {0.6 1.5}
}

# The nulls of one run folder, as a dict of sensor and offset in fF
proc cocap::trim::read_nulls {folder} {
    variable sensors
    set path [file join $folder nulls.txt]
    set nulls [dict create]
    if {[catch {cocap::measure::lines $path} lines]} {
        error "null spread: $path is missing" {} {COCAP INPUT}
    }
    foreach {number line} $lines {
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind sensor text
        if {[llength $words] != 3 || $kind ne "null" || $sensor ni $sensors
            || [catch {cocap::measure::number $text "$path line $number"} value]} {
            error "null spread: $path line $number is not 'null SENSOR OFFSET_FF' with a sensor of [join $sensors {, }]: '$line'" {} {COCAP INPUT}
        }
        if {[dict exists $nulls $sensor]} {
            error "null spread: $path line $number gives the sensor $sensor twice" {} {COCAP INPUT}
        }
        dict set nulls $sensor $value
    }
    foreach sensor $sensors {
        if {![dict exists $nulls $sensor]} {
            error "null spread: $path has no null for the sensor $sensor" {} {COCAP INPUT}
        }
    }
    return $nulls
}

# The spread of the nulls under SPEC, the trim bench's folder of run
# folders CORNER and CORNER_sample_N, against the sigmas that OFFSET sets
# as sigma(CASE,SENSOR) in farads. Gives a dict of rows (corner, sensor,
# rms of z, count), spread, samples and within.
proc cocap::trim::spread {spec offset} {
    variable sensors
    variable spread_bounds
    if {![file isdirectory $spec]} {
        error "null spread: no run folder $spec" {} {COCAP INPUT}
    }
    if {![file isfile $offset]} {
        error "null spread: no offset file $offset, run cocap::size frontend first" {} {COCAP INPUT}
    }
    set sigma [read_array $offset sigma]

    # Runs
    set corners [dict create]
    set samples [dict create]
    foreach folder [lsort -dictionary [glob -nocomplain -type d -directory $spec *]] {
        set name [file tail $folder]
        if {[regexp {^(.+)_sample_([0-9]+)$} $name -> corner number]} {
            dict lappend samples $corner $folder
        } else {
            dict set corners $name [read_nulls $folder]
        }
    }
    if {![dict size $samples]} {
        error "null spread: $spec holds no mismatch sample" {} {COCAP INPUT}
    }

    # z of every sample, in the tool's order of the corners
    set order [dict keys $cocap::frontend::cases]
    foreach corner [lsort [dict keys $samples]] {
        if {$corner ni $order} {
            lappend order $corner
        }
    }
    set rows {}
    set sum 0.0
    set count 0
    set runs 0
    foreach corner $order {
        if {![dict exists $samples $corner]} {
            continue
        }
        if {![dict exists $corners $corner]} {
            error "null spread: $spec has samples of $corner and no run $corner without mismatch" {} {COCAP INPUT}
        }
        set squares [dict create]
        foreach folder [dict get $samples $corner] {
            incr runs
            set nulls [read_nulls $folder]
            foreach sensor $sensors {
                if {![dict exists $sigma $corner,$sensor]} {
                    error "null spread: $offset has no sigma($corner,$sensor)" {} {COCAP INPUT}
                }
                set deviation [dict get $sigma $corner,$sensor]
                if {![string is double -strict $deviation] || $deviation <= 0} {
                    error "null spread: sigma($corner,$sensor) in $offset is '$deviation', not a number above zero" {} {COCAP INPUT}
                }
                set z [expr {1e-15 * ([dict get $nulls $sensor] - [dict get $corners $corner $sensor]) / $deviation}]
                dict lappend squares $sensor [expr {$z * $z}]
            }
        }
        foreach sensor $sensors {
            set values [dict get $squares $sensor]
            set total [tcl::mathop::+ {*}$values]
            lappend rows [list $corner $sensor [expr {sqrt($total / [llength $values])}] [llength $values]]
            set sum [expr {$sum + $total}]
            incr count [llength $values]
        }
    }
    set spread [expr {sqrt($sum / $count)}]
    lassign $spread_bounds low high
    return [dict create rows $rows spread $spread samples $runs \
        within [expr {$spread >= $low && $spread <= $high}]]
}

# The table and the spread line of a result of spread
proc cocap::trim::spread_text {result} {
    variable spread_bounds
    set lines [list [format "%-12s %-7s %8s %6s" corner sensor "rms z" count]]
    foreach row [dict get $result rows] {
        lassign $row corner sensor rms count
        lappend lines [format "%-12s %-7s %8.3f %6d" $corner $sensor $rms $count]
    }
    set spread [dict get $result spread]
    lappend lines [format "null spread = %.3f of the prediction (%d samples)" $spread [dict get $result samples]]
    if {![dict get $result within]} {
        lappend lines [format "null spread: %.3f lies outside %s to %s" $spread {*}$spread_bounds]
    }
    return [join $lines \n]
}

# The command of scripts/null_spread.tcl
proc cocap::trim::null_spread {args} {
    set options [cocap::options "null_spread" $args {
        spec   {"" ""}
        offset {"" ""}
    }]
    dict with options {}
    if {$spec eq ""} {
        set spec [file join $cocap::root build signoff frontend spec trim]
    }
    if {$offset eq ""} {
        set offset [file join $cocap::root build frontend offset.tcl]
    }
    return [spread $spec $offset]
}

# WALK STEPS
# A code step is the output at the lower of two adjacent codes less that
# at the higher, at one Cm. Each walk line of a trim run gives one, and
# the carries at 1 pF three more. The plan holds every step of a run to
# the band about the run's mean step, wider than the bench's 0.95 to 1.05
# for one Cm, as the step also shrinks by about 4 % from 0.8 to 1.2 pF at
# mos_ss and the cap units' mismatch moves it by a few %.
namespace eval cocap::trim {
    variable step_band {0.92 1.08}
}

# The steps of the run folder FOLDER, whose log the bench's run of its
# deck writes as run.log. Gives a dict of run, steps (each low code, high
# code, sensor or carry, and size in volts, the walks in the order of the
# sensors and then the carries), mean, largest and smallest (each a dict
# of ratio to the mean and the step) and within.
proc cocap::trim::run_steps {folder} {
    variable sensors
    variable step_band
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "walk steps: $path is missing" {} {COCAP INPUT}
    }
    if {[catch {cocap::measure::trim_log $path} log]} {
        error "walk steps: $log" {} {COCAP INPUT}
    }

    # One walk for each sensor
    set walks [dict create]
    foreach walk [dict get $log walks] {
        lassign $walk value first code output pair other
        set name ""
        foreach sensor $sensors {
            if {abs($value - [cocap::value $sensor F]) <= 1e-6 * $value} {
                set name $sensor
            }
        }
        if {$name eq ""} {
            error "walk steps: $path has a walk at Cm = [cocap::spice $value]F, which is none of [join $sensors {, }]" {} {COCAP INPUT}
        }
        if {[dict exists $walks $name]} {
            error "walk steps: $path has two walks at Cm = $name" {} {COCAP INPUT}
        }
        if {abs($pair - $code) != 1} {
            error "walk steps: $path has the walk at Cm = $name end on codes $code and $pair, which are not adjacent" {} {COCAP INPUT}
        }
        dict set walks $name [dict create $code $output $pair $other]
    }
    foreach sensor $sensors {
        if {![dict exists $walks $sensor]} {
            error "walk steps: $path has no walk at Cm = $sensor, too few steps to judge" {} {COCAP INPUT}
        }
    }

    # Steps and their mean
    set steps {}
    foreach sensor $sensors {
        set outputs [dict get $walks $sensor]
        lassign [lsort -integer [dict keys $outputs]] low high
        lappend steps [list $low $high $sensor [expr {[dict get $outputs $low] - [dict get $outputs $high]}]]
    }
    set carries [dict get $log carries]
    foreach {low high} $cocap::measure::carries {
        lappend steps [list $low $high carry [expr {[dict get $carries $low] - [dict get $carries $high]}]]
    }
    set mean [expr {[tcl::mathop::+ {*}[lmap step $steps {lindex $step 3}]] / [llength $steps]}]
    if {$mean <= 0} {
        error "walk steps: $path gives a mean step of [format %.3f [expr {1e3 * $mean}]] mV, not above zero" {} {COCAP INPUT}
    }

    # Largest and smallest, the first of equal ones
    set largest ""
    set smallest ""
    foreach step $steps {
        set ratio [expr {[lindex $step 3] / $mean}]
        if {$largest eq "" || $ratio > [dict get $largest ratio]} {
            set largest [dict create ratio $ratio step $step]
        }
        if {$smallest eq "" || $ratio < [dict get $smallest ratio]} {
            set smallest [dict create ratio $ratio step $step]
        }
    }
    lassign $step_band low high
    return [dict create run [file tail $folder] steps $steps mean $mean largest $largest smallest $smallest \
        within [expr {[dict get $smallest ratio] >= $low && [dict get $largest ratio] <= $high}]]
}

# The steps of every run folder under SPEC, the trim bench's folder of
# runs. Gives a dict of runs (each a result of run_steps), largest and
# smallest over all runs (each with its run), outside (the runs outside
# the band) and within.
proc cocap::trim::walk_steps {spec} {
    if {![file isdirectory $spec]} {
        error "walk steps: no run folder $spec" {} {COCAP INPUT}
    }
    set folders [lsort -dictionary [glob -nocomplain -type d -directory $spec *]]
    if {![llength $folders]} {
        error "walk steps: $spec holds no run" {} {COCAP INPUT}
    }
    set runs {}
    set largest ""
    set smallest ""
    set outside {}
    foreach folder $folders {
        set result [run_steps $folder]
        lappend runs $result
        set run [dict get $result run]
        if {$largest eq "" || [dict get $result largest ratio] > [dict get $largest ratio]} {
            set largest [dict merge [dict get $result largest] [list run $run]]
        }
        if {$smallest eq "" || [dict get $result smallest ratio] < [dict get $smallest ratio]} {
            set smallest [dict merge [dict get $result smallest] [list run $run]]
        }
        if {![dict get $result within]} {
            lappend outside $run
        }
    }
    return [dict create runs $runs largest $largest smallest $smallest outside $outside \
        within [expr {![llength $outside]}]]
}

# A step as its codes and its sensor, or carry
proc cocap::trim::step_name {step} {
    lassign $step low high sensor
    if {$sensor eq "carry"} {
        return "$low to $high carry"
    }
    return "$low to $high at $sensor"
}

# The table and the last line of a result of walk_steps
proc cocap::trim::steps_text {result} {
    variable step_band
    set lines [list [string trimright [format "%-20s %5s %9s %8s %-16s %8s %-16s" run steps "mean mV" largest step smallest step]]]
    foreach run [dict get $result runs] {
        set largest [dict get $run largest]
        set smallest [dict get $run smallest]
        set line [format "%-20s %5d %9.3f %8.4f %-16s %8.4f %-16s" [dict get $run run] \
            [llength [dict get $run steps]] [expr {1e3 * [dict get $run mean]}] \
            [dict get $largest ratio] [step_name [dict get $largest step]] \
            [dict get $smallest ratio] [step_name [dict get $smallest step]]]
        if {![dict get $run within]} {
            append line " outside"
        }
        lappend lines [string trimright $line]
    }
    set largest [dict get $result largest]
    set smallest [dict get $result smallest]
    set count [llength [dict get $result runs]]
    set text [format "walk steps: %.4f to %.4f of the run's mean step over %d runs, smallest in %s (%s), largest in %s (%s)" \
        [dict get $smallest ratio] [dict get $largest ratio] $count \
        [dict get $smallest run] [step_name [dict get $smallest step]] \
        [dict get $largest run] [step_name [dict get $largest step]]]
    if {![dict get $result within]} {
        append text ", [llength [dict get $result outside]] of $count outside [join $step_band { to }]"
    }
    lappend lines $text
    return [join $lines \n]
}

# The command of scripts/trim_steps.tcl
proc cocap::trim::trim_steps {args} {
    set options [cocap::options "trim_steps" $args {
        spec {"" ""}
    }]
    dict with options {}
    if {$spec eq ""} {
        set spec [file join $cocap::root build signoff frontend spec trim]
    }
    return [walk_steps $spec]
}
