namespace eval cocap::verify {
    # Benches whose figures mismatch moves, and those run at the corners alone
    variable sampled {trim sweep startup supply}
    variable nominal {noise}
    variable config signoff/frontend.toml
    variable limits signoff/frontend.limits.toml

    # The tool's offset sigma must lie within this band of the measured
    variable sigma_band {0.75 1.33}

    # Confidence of the sigma ratio's interval
    variable confidence 0.90

    # Seconds between two looks at the run folders while signoff runs
    variable poll 10
}

# FIGURES
# Each figure of the table is its name in the table, the bench figure, the
# specification's row that limits it, the key of its prediction and the
# key of the reference thesis's figure in cocap::frontend::thesis. A key
# of "" means that the tool predicts none or the thesis gives none. The
# trim figures of each Cm, the nulls and the area are added apart.
namespace eval cocap::verify {
    variable figures {
        {supply current (uA)} supply.idd_ua supply_current supply supply
        {full scale (mV)} sweep.fs_mv full_scale full_scale full_scale
        {nonlinearity (% FS)} sweep.inl_pct nonlinearity nonlinearity nonlinearity
        {prediction error (%)} sweep.fs_error_pct prediction {} {}
        {trim residual (% FS)} trim.residual_pct trim_residual residual {}
        {start-up (us)} startup.settle_us startup {} {}
        {noise (fF rms)} noise.cnoise_ff noise {} noise
    }
}

# The thesis's figure of KEY in the table's unit, with its condition
proc cocap::verify::thesis {key} {
    set thesis $cocap::frontend::thesis
    switch -- $key {
        "" {
            return ""
        }
        supply {
            return "[format %g [expr {1e6 * [dict get $thesis supply]}]], at 5 V without buffers"
        }
        full_scale {
            return [format %g [expr {1e3 * [dict get $thesis full_scale]}]]
        }
        nonlinearity {
            return "[dict get $thesis nonlinearity] without stray, [dict get $thesis stray_nonlinearity] with 0.25 pF"
        }
        noise {
            return "[format %g [expr {1e15 * [dict get $thesis noise]}]], simulated"
        }
    }
}

proc cocap::verify {block args} {
    if {$block ne "frontend"} {
        error "cocap::verify: no block '$block', only frontend" {} {COCAP OPTION}
    }
    return [verify::frontend {*}$args]
}

proc cocap::verify::fail {message} {
    return -code error -errorcode {COCAP VERIFY} "verify: $message"
}

# COMMAND
proc cocap::verify::frontend {args} {
    variable sampled
    variable nominal
    set options [cocap::options "cocap::verify frontend" $args [list \
        corners   {"" {mos_tt mos_ss mos_ff}} \
        mc        {"" 40} \
        seed      {"" 0} \
        jobs      {"" 2} \
        schematic {"" 0} \
        simulate  {"" 1} \
        benches   [list "" [concat $sampled $nominal]] \
        tables    [list "" [file join $cocap::root build gmid]] \
        out       [list "" [file join $cocap::root build frontend verify]]]]
    dict with options {}
    cocap::table::use [file normalize $tables]
    foreach {name value} [list mc $mc seed $seed jobs $jobs] {
        if {![string is digit -strict $value] || ($name eq "jobs" && $value < 1)} {
            fail "-$name is '$value', not a whole number[expr {$name eq "jobs" ? " from 1" : ""}]"
        }
    }
    if {$mc == 1} {
        fail "-mc is 1, and a sigma needs 0 or at least 2 samples"
    }
    foreach {name value} [list schematic $schematic simulate $simulate] {
        if {$value ni {0 1}} {
            fail "-$name is '$value', not 0 or 1"
        }
    }
    if {![llength $corners]} {
        fail "-corners names no corner"
    }
    foreach bench $benches {
        if {$bench ni [concat $sampled $nominal]} {
            fail "no bench '$bench', only [join [concat $sampled $nominal] {, }]"
        }
    }
    set limits [read_limits]
    foreach corner $corners {
        if {$corner ni [dict get $limits corners]} {
            fail "the corner '$corner' is not a locked corner, only [join [dict get $limits corners] {, }]"
        }
    }
    set size [file join $cocap::root build frontend size.tcl]
    set prediction [file join $cocap::root build frontend prediction.tcl]
    set offset [file join $cocap::root build frontend offset.tcl]
    foreach path [list $size $prediction $offset] {
        if {![file isfile $path]} {
            fail "$path is missing, run make size first"
        }
    }

    # Runs
    # The table is made from values.csv. Without simulating, a folder that
    # holds values.csv and no runs, such as a copy of a run's results, is
    # tabulated again from the file alone.
    set runs [file join $out runs]
    set path [file join $out values.csv]
    if {$simulate} {
        file mkdir $out
        simulate $runs $corners $benches $mc $seed $jobs $schematic
    }
    if {$simulate || [file isdirectory $runs]} {
        set values [collect $runs $seed]
        lappend values [list cocap_frontend - 0 {} area_um2 [area [file join $cocap::root build gds cocap_frontend.gds]]]
        cocap::write_files $out [list values.csv [values_csv $values]]
    }
    set values [read_values $path]

    # Table
    set context [dict create \
        corners $corners mc $mc benches $benches limits $limits \
        sizes [cocap::trim::read_size $size] \
        predictions [cocap::trim::read_array $prediction prediction] \
        sigma [cocap::trim::read_array $offset sigma] \
        outline [predicted_area $size]]
    set table [tabulate $values $context]
    set header [list \
        "corners [join $corners {, }], [expr {$mc ? "$mc samples a corner, seed $seed" : "no mismatch"}]" \
        "[expr {$schematic ? "schematic" : "extracted"}] netlist"]
    if {![catch {cocap::read_text [file join $runs calls.txt]} calls]} {
        lappend header {*}[split [string trim $calls] \n]
    }
    cocap::write_files $out [list \
        table.csv [table_csv $table] \
        table.md [table_markdown $table $header]]
    puts [table_text $table]
    set problems [dict get $table problems]
    if {[llength $problems]} {
        fail "[llength $problems] figure[expr {[llength $problems] == 1 ? "" : "s"}] missing or garbled:\n[join $problems \n]"
    }
    return $table
}

# The Python that has the klayout module
proc cocap::verify::python {} {
    global env
    expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}
}

# LIMITS
# The locked limits file through Python's TOML reader, as a dict of
# corners and of rows by name, each a dict of figure, min, max and
# stretch. A limit that the row does not set is "".
proc cocap::verify::read_limits {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path [file join $cocap::root $limits]
    }
    if {![file isfile $path]} {
        fail "no limits file $path"
    }
    if {[catch {exec [python] [file join $cocap::root scripts limits.py] $path 2>@1} text]} {
        fail "the limits file $path could not be read: [lindex [split $text \n] end]"
    }
    if {[catch {json::json2dict $text} parsed]} {
        fail "the limits reader gave no JSON for $path"
    }
    set rows [dict create]
    foreach row [dict get $parsed rows] {
        dict set rows [dict get $row name] $row
    }
    return [dict create corners [dict get $parsed corners] rows $rows]
}

# SIMULATION
# One signoff sim for the benches that take samples and one for those run
# at the corners alone, each into its own folder under RUNS. signoff
# prints only when a call ends, so the folders are looked at while it runs
# and each finished run is printed with the count left.
proc cocap::verify::simulate {runs corners benches mc seed jobs schematic} {
    variable sampled
    variable nominal
    variable config
    file delete -force $runs
    file mkdir $runs
    set calls {}
    set with {}
    set without {}
    foreach bench $benches {
        lappend [expr {$bench in $sampled ? "with" : "without"}] $bench
    }
    if {[llength $with]} {
        lappend calls mismatch $with [list --samples $mc] [expr {$mc + 1}]
    }
    if {[llength $without]} {
        lappend calls nominal $without {--samples 0} 1
    }
    set total 0
    foreach {name names extra each} $calls {
        incr total [expr {[llength $names] * [llength $corners] * $each}]
    }
    set finished 0
    # Magic's interpreter has no clock command, so the time comes from date.
    set started [exec date +%s]
    set record {}
    foreach {name names extra each} $calls {
        set command [list signoff sim $config {*}$names --corner [join $corners ,] {*}$extra \
            -j $jobs --out [file join $runs $name]]
        if {$seed} {
            lappend command --seed $seed
        }
        if {$schematic} {
            lappend command --schematic
        }
        puts "verify: [join $command]"
        set finished [run $command [file join $runs $name] [file join $runs $name.log] $finished $total]
        lappend record [join $command]
    }
    lappend record [format "%.1f min" [expr {([exec date +%s] - $started) / 60.0}]]
    cocap::write_text [file join $runs calls.txt] [join $record \n]\n
}

# One signoff sim in the project's root, logged to LOG. Gives the count of
# finished runs.
proc cocap::verify::run {command folder log finished total} {
    variable poll
    variable state
    set here [pwd]
    cd $cocap::root
    try {
        set channel [open |[list {*}$command 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set state(log) [open $log w]
    set state(ended) 0
    fileevent $channel readable [list cocap::verify::drain $channel]
    set seen [dict create]
    while {1} {
        set timer [after [expr {1000 * $poll}] [list set cocap::verify::state(tick) 1]]
        vwait cocap::verify::state(tick)
        after cancel $timer
        foreach run [finished_runs $folder] {
            if {![dict exists $seen $run]} {
                dict set seen $run 1
                incr finished
                lassign $run bench corner drawn
                set left [expr {$total - $finished}]
                puts "verify: $bench $corner [expr {$drawn ? "seed $drawn" : "without mismatch"}] done,\
                    $left run[expr {$left == 1 ? "" : "s"}] left"
            }
        }
        if {$state(ended)} {
            break
        }
    }
    close $state(log)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        fail "[join [lrange $command 0 2]] failed: [lindex [split [string trim $message] \n] end], see $log"
    }
    return $finished
}

proc cocap::verify::drain {channel} {
    variable state
    while {[gets $channel line] >= 0} {
        puts $state(log) $line
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        set state(ended) 1
        set state(tick) 1
    }
}

# Runs of FOLDER whose command has written its figures, each as bench,
# corner and seed
proc cocap::verify::finished_runs {folder} {
    set runs {}
    foreach path [glob -nocomplain -type d -directory [file join $folder spec] */*] {
        set log [file join $path command.log]
        if {[file isfile $log] && [file size $log] > 0} {
            lappend runs [run_name $path]
        }
    }
    return [lsort -dictionary $runs]
}

# Bench, corner and seed of a run folder BENCH/CORNER or
# BENCH/CORNER_sample_SEED, seed 0 without mismatch
proc cocap::verify::run_name {path} {
    set bench [file tail [file dirname $path]]
    set name [file tail $path]
    if {[regexp {^(.+)_sample_([0-9]+)$} $name -> corner seed]} {
        return [list $bench $corner [scan $seed %d]]
    }
    return [list $bench $name 0]
}

# VALUES
# Every figure line of every run under RUNS, as records of bench, corner,
# sample, seed, name and value. signoff draws sample K of seed 0 with seed
# K, and of seed S with seed 10000 S + K, and names the run folder after
# the seed. A line of a run's command.log that is not NAME = NUMBER fails,
# as does a run without any figure or with a seed of another draw.
proc cocap::verify::collect {runs seed} {
    set values {}
    set folders [glob -nocomplain -type d -directory $runs */spec/*/*]
    if {![llength $folders]} {
        fail "no run folder under $runs"
    }
    foreach path [lsort -dictionary $folders] {
        lassign [run_name $path] bench corner drawn
        set sample [expr {$drawn - 10000 * $seed}]
        if {$drawn == 0} {
            set sample 0
            set drawn ""
        } elseif {$sample < 1 || $sample >= 10000} {
            fail "$path is a run of seed $drawn, not of the draw of seed $seed"
        }
        set log [file join $path command.log]
        if {![file isfile $log]} {
            fail "$path has no command.log"
        }
        set count 0
        set number 0
        foreach line [split [cocap::read_text $log] \n] {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name text]
                || ![string is double -strict $text] || !(abs($text) < Inf)} {
                fail "$log line $number is not NAME = NUMBER: '$line'"
            }
            lappend values [list $bench $corner $sample $drawn $name $text]
            incr count
        }
        if {!$count} {
            fail "$log gives no figure"
        }
    }
    return $values
}

proc cocap::verify::values_csv {values} {
    set lines [list bench,corner,sample,seed,figure,value]
    foreach record $values {
        lappend lines [join $record ,]
    }
    return [join $lines \n]\n
}

# The records of a values.csv that values_csv wrote
proc cocap::verify::read_values {path} {
    if {[catch {cocap::read_text $path} text]} {
        fail "no values file $path"
    }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "bench,corner,sample,seed,figure,value"} {
        fail "$path does not begin with the header bench,corner,sample,seed,figure,value"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields bench corner sample seed name value
        if {[llength $fields] != 6 || ![string is digit -strict $sample]
            || ($seed ne "" && ![string is digit -strict $seed])
            || ![string is double -strict $value] || $bench eq "" || $name eq ""} {
            fail "$path line $number is not bench,corner,sample,seed,figure,value: '$line'"
        }
        lappend values [list $bench $corner [scan $sample %d] $seed $name $value]
    }
    return $values
}

# AREA
# The bounding box of the block's GDS, from KLayout's reader
proc cocap::verify::area {path} {
    if {![file isfile $path]} {
        fail "no GDS $path, run make gds first"
    }
    if {[catch {exec [python] [file join $cocap::root scripts area.py] $path 2>@1} text]
        || ![regexp {^area_um2 = (\S+)$} [string trim $text] -> area] || ![string is double -strict $area]} {
        fail "the area of $path could not be read: [lindex [split [string trim $text] \n] end]"
    }
    return $area
}

# The tool's outline of the block, from the tiler's plan of SIZE
proc cocap::verify::predicted_area {size} {
    set plan [cocap::tile::plan $size [file join $cocap::root layout floorplan.tcl] [file join $cocap::root layout]]
    lassign [dict get $plan outline] x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# TABLE
# VALUES are the records of collect and CONTEXT a dict of corners, mc,
# benches, limits, sizes, predictions, sigma and outline. Gives a dict of
# rows, misses (each sample that misses a row) and problems (each figure,
# limit or prediction that is missing or garbled).
proc cocap::verify::tabulate {values context} {
    variable figures
    variable sampled
    dict with context {}
    set index [dict create]
    set seeds [dict create]
    foreach record $values {
        lassign $record bench corner sample seed name value
        dict lappend index [list $bench.$name $corner $sample] $value
        dict set seeds [list $bench.$name $corner $sample] $seed
    }
    set state [dict create index $index seeds $seeds rows {} misses {} problems {} \
        corners $corners mc $mc limits $limits]

    # Figures of the benches
    foreach {label figure row key thesis} $figures {
        set bench [lindex [split $figure .] 0]
        if {$bench ni $benches} {
            continue
        }
        set samples [expr {$bench in $sampled ? $mc : 0}]
        foreach corner $corners {
            set predicted [prediction $predictions $corner $key $sizes state]
            figure_row state $label $figure $row $corner $samples $predicted [thesis $thesis]
        }
        if {$bench eq "trim"} {
            trim_rows state $sizes $sigma $predictions
        }
    }

    # Area
    figure_row state {area (um2)} cocap_frontend.area_um2 area - 0 $outline {}
    return [dict create rows [dict get $state rows] misses [dict get $state misses] \
        problems [dict get $state problems]]
}

# The tool's prediction of KEY at CORNER, "" where KEY is "". The trim
# residual is the largest of the model's over the sensors.
proc cocap::verify::prediction {predictions corner key sizes stateName} {
    upvar 1 $stateName state
    if {$key eq ""} {
        return ""
    }
    if {$key eq "residual"} {
        set largest 0.0
        foreach sensor $cocap::trim::sensors {
            set largest [expr {max($largest, [dict get [cocap::trim::predict $sizes $corner [cocap::value $sensor F]] residual_pct])}]
        }
        return $largest
    }
    if {![dict exists $predictions $corner] || [catch {dict exists [dict get $predictions $corner] $key} found] || !$found} {
        dict lappend state problems "the prediction of $key at $corner is missing"
        return ""
    }
    set value [dict get $predictions $corner $key]
    if {![string is double -strict $value]} {
        dict lappend state problems "the prediction of $key at $corner is '$value', not a number"
        return ""
    }
    return $value
}

# The values of FIGURE at CORNER: the run without mismatch and SAMPLES
# samples, each one value. A run that gives a figure twice keeps the
# worst against ROW. Gives the nominal value and the samples' list, with
# "" for each that is missing, which is a problem.
proc cocap::verify::gather {stateName figure row corner samples} {
    upvar 1 $stateName state
    set found {}
    for {set sample 0} {$sample <= $samples} {incr sample} {
        set key [list $figure $corner $sample]
        if {![dict exists $state index $key]} {
            dict lappend state problems "$figure at $corner [expr {$sample ? "sample $sample" : "without mismatch"}] is missing"
            lappend found ""
            continue
        }
        set list [dict get $state index $key]
        if {[llength $list] > 1 && $row eq ""} {
            dict lappend state problems "$figure at $corner [expr {$sample ? "sample $sample" : "without mismatch"}] is given [llength $list] times"
            lappend found ""
            continue
        }
        lappend found [worst $list [limit_of $state $row]]
    }
    return $found
}

# The row's min and max, each "" where it sets none, and its stretch flag
proc cocap::verify::limit_of {state row} {
    if {$row eq ""} {
        return {"" "" 0}
    }
    set rows [dict get $state limits rows]
    if {![dict exists $rows $row]} {
        return {"" "" 0}
    }
    set fields [dict get $rows $row]
    return [list [dict get $fields min] [dict get $fields max] [dict get $fields stretch]]
}

# The margin of VALUE to LIMIT, the least of its margins to each bound
proc cocap::verify::margin {value limit} {
    lassign $limit low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The value of VALUES with the least margin to LIMIT, the first of equal
# ones, or the first value where LIMIT has no bound
proc cocap::verify::worst {values limit} {
    set chosen [lindex $values 0]
    set least [margin $chosen $limit]
    foreach value [lrange $values 1 end] {
        set this [margin $value $limit]
        if {$this ne "" && $this < $least} {
            set chosen $value
            set least $this
        }
    }
    return $chosen
}

proc cocap::verify::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        return {"" ""}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# One row of the table for FIGURE at CORNER, judged against ROW
proc cocap::verify::figure_row {stateName label figure row corner samples predicted thesis} {
    upvar 1 $stateName state
    if {$row ne "" && ![dict exists $state limits rows $row]} {
        dict lappend state problems "the limits have no row $row for $figure"
    }
    set limit [limit_of $state $row]
    lassign $limit low high stretch
    set found [gather state $figure $row $corner $samples]
    set nominal [lindex $found 0]
    set drawn [lsearch -all -inline -not -exact [lrange $found 1 end] ""]
    lassign [statistics $drawn] mean sigma
    set all [lsearch -all -inline -not -exact $found ""]
    set worst [expr {[llength $all] && ($low ne "" || $high ne "") ? [worst $all $limit] : ""}]
    set least [expr {$worst eq "" ? "" : [margin $worst $limit]}]

    # Misses
    set failed 0
    set sample 0
    foreach value $found {
        if {$value ne "" && $least ne "" && [margin $value $limit] < 0} {
            incr failed
            if {$sample} {
                dict lappend state misses [dict create figure $figure row $row corner $corner sample $sample \
                    seed [dict get $state seeds [list $figure $corner $sample]] value $value limit [limit_text $low $high]]
            }
        }
        incr sample
    }
    if {$least eq ""} {
        set verdict ""
    } elseif {$failed} {
        set verdict "fail, [llength $all] runs, $failed outside"
    } else {
        set verdict pass
    }
    if {$stretch && $verdict ne ""} {
        append verdict ", stretch"
    }
    dict lappend state rows [dict create figure $label corner $corner nominal $nominal mean $mean sigma $sigma \
        worst $worst prediction $predicted limit [limit_text $low $high] margin $least verdict $verdict thesis $thesis]
}

proc cocap::verify::limit_text {low high} {
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return ""
}

# TRIM ROWS
# The residual and the code at each sensor, and the null. A sample's null
# less the null without mismatch is its offset, whose sigma stands against
# the tool's sigma for the corner and sensor.
proc cocap::verify::trim_rows {stateName sizes sigma predictions} {
    upvar 1 $stateName state
    set mc [dict get $state mc]
    foreach corner [dict get $state corners] {
        set squares {}
        set counts {}
        foreach sensor $cocap::trim::sensors {
            set farads [cocap::value $sensor F]
            set name [cocap::measure::sensor_name $farads]
            set model [cocap::trim::predict $sizes $corner $farads]
            set pF [format %.1f [expr {1e12 * $farads}]]
            figure_row state "trim residual at $pF pF (% FS)" trim.residual_${name}_pct trim_residual $corner $mc \
                [dict get $model residual_pct] {}
            figure_row state "trim code at $pF pF" trim.code_$name "" $corner $mc [dict get $model code] {}
            if {!$mc} {
                continue
            }
            if {![dict exists $sigma $corner,$sensor] || ![string is double -strict [dict get $sigma $corner,$sensor]]
                || [dict get $sigma $corner,$sensor] <= 0} {
                dict lappend state problems "the tool's offset sigma at $corner and $sensor is missing"
                continue
            }
            set predicted [expr {1e15 * [dict get $sigma $corner,$sensor]}]
            set row [null_row state $corner $sensor trim.null_${name}_ff $predicted $mc]
            if {$row ne ""} {
                lappend squares [expr {[dict get $row ratio] ** 2}]
                lappend counts [dict get $row count]
            }
        }
        if {[llength $squares] == [llength $cocap::trim::sensors]} {
            set ratio [expr {sqrt([tcl::mathop::+ {*}$squares] / [llength $squares])}]
            sigma_row state "null sigma over the five Cm" $corner "" "" "" "" $ratio [tcl::mathfunc::min {*}$counts]
        }
    }
}

# The null of SENSOR at CORNER, a row of its offset's sigma against the
# tool's PREDICTED sigma in fF. Gives a dict of ratio and count, or "".
proc cocap::verify::null_row {stateName corner sensor figure predicted mc} {
    upvar 1 $stateName state
    set found [gather state $figure "" $corner $mc]
    set nominal [lindex $found 0]
    set drawn [lsearch -all -inline -not -exact [lrange $found 1 end] ""]
    if {$nominal eq "" || [llength $drawn] < 2} {
        return ""
    }
    set offsets [lmap value $drawn {expr {$value - $nominal}}]
    lassign [statistics $offsets] mean measured
    if {$measured <= 0} {
        dict lappend state problems "$figure at $corner: every sample has the same null"
        return ""
    }
    set far 0.0
    foreach offset $offsets {
        if {abs($offset) > abs($far)} {
            set far $offset
        }
    }
    set ratio [expr {$measured / $predicted}]
    set pF [format %.1f [expr {1e12 * [cocap::value $sensor F]}]]
    sigma_row state "null at $pF pF (fF)" $corner $nominal $mean $measured $far $ratio [llength $drawn] $predicted
    return [dict create ratio $ratio count [llength $drawn]]
}

# A row of a sigma RATIO, measured over predicted, from COUNT samples,
# with its interval and its verdict against the band
proc cocap::verify::sigma_row {stateName label corner nominal mean measured far ratio count {predicted ""}} {
    upvar 1 $stateName state
    variable sigma_band
    variable confidence
    lassign [ratio_interval $ratio $count $confidence] low high
    lassign $sigma_band bottom top
    set within [expr {$ratio >= $bottom && $ratio <= $top}]
    dict lappend state rows [dict create figure $label corner $corner nominal $nominal mean $mean sigma $measured \
        worst $far prediction [expr {$predicted eq "" ? "" : "sigma $predicted"}] \
        limit "sigma ratio $bottom to $top" \
        margin [format "ratio %.3f, %.0f %% %.3f to %.3f" $ratio [expr {100 * $confidence}] $low $high] \
        verdict [expr {$within ? "within" : "outside"}] thesis ""]
}

# SIGMA RATIO
# A sigma s from N samples about their mean has (N - 1) s^2 / sigma^2
# chi-square with N - 1 degrees of freedom. The interval of the true
# ratio at CONFIDENCE is RATIO sqrt((N - 1) / q) for the chi-square
# quantiles q at the two tails.
proc cocap::verify::ratio_interval {ratio count confidence} {
    set degrees [expr {$count - 1}]
    if {$degrees < 1} {
        fail "a sigma ratio needs 2 samples or more, not $count"
    }
    set tail [expr {(1 - $confidence) / 2}]
    set upper [chi_square_quantile $degrees [expr {1 - $tail}]]
    set lower [chi_square_quantile $degrees $tail]
    return [list [expr {$ratio * sqrt($degrees / $upper)}] [expr {$ratio * sqrt($degrees / $lower)}]]
}

# The chi-square quantile of PROBABILITY, by bisection of tcllib's
# distribution
proc cocap::verify::chi_square_quantile {degrees probability} {
    set low 0.0
    set high [expr {$degrees + 20 * sqrt(2.0 * $degrees) + 50}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[math::statistics::cdf-chisquare $degrees $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# OUTPUT
namespace eval cocap::verify {
    variable columns {figure corner nominal mean sigma worst prediction limit margin verdict thesis}
}

# A sigma of equal samples comes out as rounding noise, such as 4.5e-16 us,
# so a value below 1e-9 in the table's units is printed as 0.
proc cocap::verify::number {value} {
    if {$value eq "" || ![string is double -strict $value]} {
        return $value
    }
    if {abs($value) < 1e-9} {
        return 0
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc cocap::verify::cells {row} {
    variable columns
    set cells {}
    foreach column $columns {
        set value [dict get $row $column]
        if {$column eq "prediction" && [string match "sigma *" $value]} {
            set value "sigma [number [lindex $value 1]]"
        }
        lappend cells [number $value]
    }
    return $cells
}

proc cocap::verify::table_csv {table} {
    variable columns
    set lines [list [join $columns ,]]
    foreach row [dict get $table rows] {
        lappend lines [join [lmap cell [cells $row] {
            expr {[regexp {[,"]} $cell] ? "\"[string map {\" \"\"} $cell]\"" : $cell}
        }] ,]
    }
    return [join $lines \n]\n
}

proc cocap::verify::table_text {table} {
    table_markdown $table {}
}

proc cocap::verify::table_markdown {table header} {
    variable columns
    set lines {}
    foreach line $header {
        lappend lines "- $line"
    }
    if {[llength $header]} {
        lappend lines ""
    }
    lappend lines "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"
    foreach row [dict get $table rows] {
        lappend lines "| [join [cells $row] { | }] |"
    }
    set misses [dict get $table misses]
    lappend lines "" "Samples that miss a row: [llength $misses]"
    foreach miss $misses {
        dict with miss {}
        lappend lines "- $figure at $corner sample $sample (seed $seed): [number $value], limit $limit"
    }
    set problems [dict get $table problems]
    if {[llength $problems]} {
        lappend lines "" "Missing or garbled: [llength $problems]"
        foreach problem $problems {
            lappend lines "- $problem"
        }
    }
    return [join $lines \n]\n
}
