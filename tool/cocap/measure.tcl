namespace eval cocap::measure {
    # The benches that run as deck commands
    variable benches {supply sweep startup noise weights}

    # SWEEP GRID
    # The sweep deck steps dC from 0 to 0.75 pF in 16 points. Its echo
    # rounds dC, so a point may lie up to 1e-18 F off the grid.
    variable points 16
    variable step 50e-15
    variable rounding 1e-18

    # Start-up settles within 1 % of the sweep's full-scale output
    variable band 0.01

    # Bits of the trim bank, for the bit-weight bench
    variable bits 5
}

proc cocap::measure::fail {message} {
    error $message {} {COCAP MEASURE}
}

# NUMBERS
# A number as ngspice echo prints it, in plain or exponent notation. Tcl
# would read a leading zero as octal, so scan converts the text.
proc cocap::measure::number {text where} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: '$text' is not a number"
    }
    set value [scan $text %g]
    if {abs($value) == Inf} {
        fail "$where: '$text' is out of range"
    }
    return $value
}

# The number and text of each line of PATH that is not blank
proc cocap::measure::lines {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend result $number $line
        }
    }
    return $result
}

# TABLES
# A header of COLUMNS, then one or more rows of numbers. Returns a dict of
# each column's values.
proc cocap::measure::table {path columns} {
    set rows [lines $path]
    if {![llength $rows]} {
        fail "$path is empty"
    }
    set rows [lassign $rows number header]
    set header [regexp -all -inline {\S+} $header]
    if {[join $header] ne [join $columns]} {
        fail "$path line $number: the header is '[join $header]', not '[join $columns]'"
    }
    if {![llength $rows]} {
        fail "$path has a header but no rows"
    }
    set result [dict create]
    foreach column $columns {
        dict set result $column {}
    }
    foreach {number line} $rows {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            fail "$path line $number is not a row of [llength $columns] numbers"
        }
        foreach column $columns word $words {
            dict lappend result $column [number $word "$path line $number"]
        }
    }
    return $result
}

# PAIRS
# Lines of a name and a number, one for each of KEYS and no others
proc cocap::measure::pairs {path keys} {
    set result [dict create]
    foreach {number line} [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$path line $number is not a name and a number"
        }
        lassign $words key text
        if {$key ni $keys} {
            fail "$path line $number: no key '$key' is expected, only [join $keys {, }]"
        }
        if {[dict exists $result $key]} {
            fail "$path line $number: '$key' is given twice"
        }
        dict set result $key [number $text "$path line $number"]
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            fail "$path has no '$key'"
        }
    }
    return $result
}

# PREDICTION
# The sizing tool writes a line set prediction(CASE) {DICT} for each case.
# The lines are read as lists and nothing in the file is run, so a stray
# command cannot act and a loop cannot hang the measurement.
proc cocap::measure::predicted_full_scale {path corner} {
    set cases [dict create]
    foreach {number line} [lines $path] {
        if {[string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "set"
            || ![regexp {^prediction\(([^()]+)\)$} [lindex $line 1] -> name]} {
            fail "$path line $number is not a line set prediction(CASE) {DICT}"
        }
        if {[dict exists $cases $name]} {
            fail "$path line $number: the case $name is given twice"
        }
        dict set cases $name [lindex $line 2]
    }
    if {![dict exists $cases $corner]} {
        fail "$path holds no prediction for $corner, only [join [dict keys $cases] {, }]"
    }
    set values [dict get $cases $corner]
    if {[catch {dict exists $values full_scale} found] || !$found} {
        fail "$path: the prediction for $corner has no full_scale"
    }
    set full_scale [number [dict get $values full_scale] "$path: full_scale of $corner"]
    if {$full_scale <= 0} {
        fail "$path: the predicted full scale of $corner is $full_scale mV, not above zero"
    }
    return $full_scale
}

# SWEEP
proc cocap::measure::sweep {folder corner prediction} {
    variable points
    variable step
    variable rounding
    set path [file join $folder sweep.dat]
    set table [table $path {dc vout vcm}]

    # Grid
    set dcs [dict get $table dc]
    if {[llength $dcs] != $points} {
        fail "$path has [llength $dcs] rows, the sweep has $points"
    }
    set row 0
    foreach dc $dcs {
        set grid [expr {$row * $step}]
        incr row
        if {abs($dc - $grid) > $rounding} {
            fail "$path row $row: dc is $dc F where the sweep steps to $grid F"
        }
    }

    # Full scale
    # The output at the last point is given with its sign. An output that
    # falls as Cm rises is a block with its inputs swapped, and the full
    # scale row's minimum is what must refuse it.
    set vouts [dict get $table vout]
    set full_scale [expr {1e3 * [lindex $vouts end]}]
    set predicted [predicted_full_scale $prediction $corner]

    # Line
    lassign [cocap::frontend::fit $dcs $vouts] slope intercept percent

    set vcms [dict get $table vcm]
    return [list \
        sweep.fs_mv $full_scale \
        sweep.inl_pct $percent \
        sweep.slope_mv_per_ff [expr {1e-12 * $slope}] \
        sweep.fs_error_pct [expr {100.0 * ($full_scale - $predicted) / $predicted}] \
        sweep.cm_first_v [lindex $vcms 0] \
        sweep.cm_last_v [lindex $vcms end]]
}

# SETTLING
# The time after START of the first sample from which every sample, itself
# included, lies within TOLERANCE times TARGET of TARGET. Samples before
# START are left out. An output that is outside at the last sample has not
# settled, and that fails.
proc cocap::measure::settle {times values target tolerance start} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] sample times for [llength $values] values"
    }
    if {$target <= 0} {
        fail "the target $target V is not above zero"
    }
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {
            fail "the sample times do not rise at $time s"
        }
        set previous $time
    }
    if {![llength $times] || [lindex $times end] < $start} {
        fail "no sample at or after $start s"
    }

    set band [expr {$tolerance * $target}]
    set last [lindex $values end]
    if {abs($last - $target) > $band} {
        fail [format "the output never settles, the last sample is %.6g V at %.6g s and the target %.6g V" \
            $last [lindex $times end] $target]
    }
    set index [expr {[llength $times] - 1}]
    while {$index > 0 && [lindex $times $index-1] >= $start
        && abs([lindex $values $index-1] - $target) <= $band} {
        incr index -1
    }
    return [expr {[lindex $times $index] - $start}]
}

# START-UP
# The low run holds rst low during the vdd ramp and the high run holds it
# high. Each gives one figure under the same name, low first.
proc cocap::measure::startup {folder} {
    variable band
    set path [file join $folder startup_reference.dat]
    set reference [pairs $path {target t90}]
    set target [dict get $reference target]
    if {$target <= 0} {
        fail "$path: the target $target V is not above zero"
    }

    set figures {}
    foreach run {low high} {
        set path [file join $folder startup_$run.dat]
        set table [table $path {time vout}]
        set code [catch {
            settle [dict get $table time] [dict get $table vout] $target $band [dict get $reference t90]
        } seconds options]
        if {$code && [dict get $options -errorcode] eq {COCAP MEASURE}} {
            fail "$path: $seconds"
        } elseif {$code} {
            return -options $options $seconds
        }
        lappend figures startup.settle_us [expr {1e6 * $seconds}]
    }
    return $figures
}

# SUPPLY
# The deck writes the average current of vsupply over one period, which
# flows into the source's positive node and so is negative while the
# block draws current.
proc cocap::measure::supply {folder} {
    set path [file join $folder supply.dat]
    set idd [dict get [pairs $path {idd}] idd]
    if {$idd >= 0} {
        fail "$path: the average supply current [format %.4g $idd] A does not flow into the block"
    }
    return [list supply.idd_ua [expr {-1e6 * $idd}]]
}

# NOISE
# The slope comes from the deck's own short transient, as the noise
# analysis holds V1 and carries no signal current.
proc cocap::measure::noise {folder} {
    set path [file join $folder noise.dat]
    set values [pairs $path {onoise vout_zero vout_span span}]
    set onoise [dict get $values onoise]
    set span [dict get $values span]
    if {$span <= 0} {
        fail "$path: the span $span F is not above zero"
    }
    set slope [expr {([dict get $values vout_span] - [dict get $values vout_zero]) / $span}]
    if {$slope <= 0} {
        fail "$path: the slope is [format %.4g $slope] V/F, not above zero"
    }
    if {$onoise < 0} {
        fail "$path: the output noise $onoise V is negative"
    }
    return [list \
        noise.slope_mv_per_ff [expr {1e-12 * $slope}] \
        noise.cnoise_ff [expr {1e15 * $onoise / $slope}]]
}

# The figure lines of BENCH from the files of its run in FOLDER
proc cocap::measure::figures {bench folder corner prediction} {
    switch -- $bench {
        sweep {
            set figures [sweep $folder $corner $prediction]
        }
        startup {
            set figures [startup $folder]
        }
        noise {
            set figures [noise $folder]
        }
        supply {
            set figures [supply $folder]
        }
        weights {
            set figures [weights [file join $folder run.log]]
        }
    }

    # signoff reads a bench's figures without the bench's name
    set lines {}
    foreach {name value} $figures {
        if {!(abs($value) < Inf)} {
            fail "$name is $value, not a finite number"
        }
        lappend lines "[string range $name [string length $bench.] end] = [format %.6g $value]"
    }
    return [join $lines \n]
}

# BIT WEIGHTS
# The bench's log holds the point lines of its centring, the sensor line
# with the Cm that puts the null in the middle of the bank, and then a
# point line for each code that it sets at that Cm. The mean step is the
# output from code 0 to the top code over the top code. The step of kind
# K adds bit K and drops the bits below it, from code 2^K - 1 to 2^K, and
# again from its mirror code top - 2^K to top + 1 - 2^K. Each set unit
# adds to the drive node's capacitance, so the output's step shrinks by
# about 9 % from one end of the bank to the other. Each kind is the mean
# of its two steps, which cancels a change that is linear in the code.
# Bit K's weight is its step plus the weights of the bits below it. The
# output falls as the code rises, so a working bank gives steps above zero.
proc cocap::measure::weight_codes {} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set codes [list 0 $top]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend codes [expr {(1 << $bit) - 1}] [expr {1 << $bit}] \
            [expr {$top - (1 << $bit)}] [expr {$top + 1 - (1 << $bit)}]
    }
    lsort -integer -unique $codes
}

proc cocap::measure::weights {path} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set codes [weight_codes]
    set outputs [dict create]
    set sensor ""
    foreach {number line} [lines $path] {
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^(Error|ERROR)\M} $line]} {
            fail "$where: ngspice: $line"
        }
        if {[regexp {^sensor } $line]} {
            if {[llength $words] != 2 || $sensor ne ""} {
                fail "$where: one sensor line with the Cm of the codes, not '$line'"
            }
            set sensor [number [lindex $words 1] $where]
            continue
        }
        if {![regexp {^point } $line] || $sensor eq ""} continue
        lassign [code_output $line $where point $codes codes $outputs] code value
        dict set outputs $code $value
    }
    if {$sensor eq ""} {
        fail "$path: no sensor line, so the bench did not centre the null"
    }
    foreach code $codes {
        if {![dict exists $outputs $code]} {
            fail "$path: no point line for code $code"
        }
    }

    # Mean step
    set mean [expr {([dict get $outputs 0] - [dict get $outputs $top]) / $top}]
    if {$mean <= 0} {
        fail "$path: the output does not fall from code 0 to code $top, so the bank has no mean step"
    }

    # Steps and weights
    set figures [list weights.sensor_ff [expr {1e15 * $sensor}] weights.mean_step_mv [expr {1e3 * $mean}]]
    set below 0.0
    set steps {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set low [expr {(1 << $bit) - 1}]
        set high [expr {$top - (1 << $bit)}]
        set step [expr {([dict get $outputs $low] - [dict get $outputs [expr {$low + 1}]]
            + [dict get $outputs $high] - [dict get $outputs [expr {$high + 1}]]) / 2.0 / $mean}]
        set weight [expr {$step + $below}]
        set below [expr {$below + $weight}]
        lappend steps $step
        lappend figures weights.step_bit$bit $step weights.weight_bit$bit $weight
    }
    lappend figures weights.step_max [tcl::mathfunc::max {*}$steps] weights.step_min [tcl::mathfunc::min {*}$steps]
    return $figures
}

# BIT 0 FROM THE COUPLINGS
# Bit K's weight is its 2^K units plus the coupling of its net to the
# reference input, which switches with the bit, over the mean of all the
# bits' (plan, Trim, Bit weights). The bench's weight of bit 0 at mos_tt,
# where the unit is size.tcl's at cap_typ, must agree within 0.02.
namespace eval cocap::measure {
    variable weight_tolerance 0.02
}

proc cocap::measure::weight_check {args} {
    variable bits
    variable weight_tolerance
    set options [cocap::options "weight_check" $args {
        log     {"" ""}
        netlist {"" ""}
        size    {"" ""}
    }]
    dict with options {}
    foreach {name default} [list log {build signoff frontend spec weights mos_tt run.log} \
                                netlist {build signoff frontend netlists cocap_frontend.spice} \
                                size {build frontend size.tcl}] {
        if {[set $name] eq ""} {
            set $name [file join $cocap::root {*}$default]
        }
    }
    if {[catch {weights $log} figures]} {
        fail "bit weight: $figures"
    }
    set bench [dict get $figures weights.weight_bit0]
    if {[catch {cocap::tile::coupling $netlist reference_input} sums]} {
        fail "bit weight: $sums"
    }
    if {![file isfile $size]} {
        fail "bit weight: no size file $size"
    }
    if {[catch {cocap::trim::read_array $size size} sizes]} {
        fail "bit weight: $sizes"
    }
    set unit [expr {[dict exists $sizes unit] ? [dict get $sizes unit] : ""}]
    if {![string is double -strict $unit] || $unit <= 0} {
        fail "bit weight: $size gives no unit above zero"
    }

    # Couplings of the bank nets
    set couplings {}
    set others [dict create {*}[concat {*}[dict get $sums reference_input]]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $others bank$bit]} {
            fail "bit weight: $netlist has no capacitor between reference_input and bank$bit"
        }
        lappend couplings [dict get $others bank$bit]
    }

    # Hand weight
    set top [expr {(1 << $bits) - 1}]
    set total [expr {$top * $unit + [tcl::mathop::+ {*}$couplings]}]
    set hand [expr {($unit + [lindex $couplings 0]) * $top / $total}]
    set difference [expr {$bench - $hand}]
    return [dict create bench $bench hand $hand difference $difference \
        couplings [lmap value $couplings {expr {1e15 * $value}}] unit [expr {1e15 * $unit}] \
        within [expr {abs($difference) <= $weight_tolerance}]]
}

# The line of a result of weight_check
proc cocap::measure::weight_text {result} {
    variable weight_tolerance
    dict with result {}
    set text [format "bit weight: bit 0 weighs %.4f mean steps on the bench at mos_tt and %.4f from couplings of %s fF to the reference input and a unit of %.3f fF, %.4f apart" \
        $bench $hand [join [lmap value $couplings {format %.2f $value}] {, }] $unit $difference]
    if {!$within} {
        append text ", more than $weight_tolerance"
    }
    return $text
}

# DECK BENCHES AS COMMANDS
# signoff runs the front end's decks through this command, which solves
# the operating point once and starts the deck's own operating points from
# it.
proc cocap::measure::bench {environment bench args} {
    variable benches
    if {$bench ni $benches} {
        fail "no deck bench '$bench', only [join $benches {, }]"
    }
    set options [cocap::options "cocap::measure::bench" $args [list \
        deck       [list "" [file join $cocap::root benches $bench.sp]] \
        prediction [list "" [file join $cocap::root build frontend prediction.tcl]]]]
    dict with options {}
    cocap::bench_inputs $bench $environment {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} [list $deck]
    set folder [dict get $environment SIGNOFF_DIR]
    # The noise analysis runs with hold at 1, rst low and the drive node held.
    # Its operating point under the sparse solver took 1,029 iterations of
    # gmin stepping, 186 s of factorisation, when seeded with the reset
    # state of the transients, and 13 iterations with nodesets of its own.
    set switch [expr {$bench eq "noise" ? {hold 1} : {}}]
    set nodeset [cocap::operating_point $bench $folder $deck $environment $cocap::code_nodes $switch]
    cocap::run_deck $bench $folder $deck $environment [list ".include $nodeset"]
    figures $bench $folder [dict get $environment SIGNOFF_CORNER] $prediction
}

# RESET SPLIT
# The bench's operating point is the reset state. The OTA's outputs are
# shorted there, and its first stage is held balanced only by the switch
# between its outputs. The split is the size of the difference of the
# two first-stage outputs, in mV.
proc cocap::measure::reset_split {path} {
    set nodes [dict create]
    foreach variable [cocap::raw_point $path "reset split"] {
        lassign $variable name type value
        if {$name in {v(xdut.first_p) v(xdut.first_m)}} {
            dict set nodes $name $value
        }
    }
    foreach name {v(xdut.first_p) v(xdut.first_m)} {
        if {![dict exists $nodes $name]} {
            fail "reset split: $path has no $name"
        }
    }
    return [expr {1e3 * abs([dict get $nodes v(xdut.first_p)] - [dict get $nodes v(xdut.first_m)])}]
}

# TRIM
# The trim bench's run log holds a point line for each transient, a walk
# line for each sensor, the full scale and the six carry codes. A walk line
# gives the sensor, the code where the walk started, the code it found and
# its output, and the other code of the pair that the walk ended on with
# its output. An error line of the walk or of ngspice fails the run.
namespace eval cocap::measure {
    variable carries {7 8 15 16 23 24}
}

proc cocap::measure::trim_log {path} {
    variable carries
    set walks {}
    set full_scale ""
    set carry [dict create]
    foreach {number line} [lines $path] {
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $line {
            {^trim error: } {
                fail "$where: [string range $line 12 end]"
            }
            {^(Error|ERROR)\M} {
                fail "$where: ngspice: $line"
            }
            {^walk } {
                if {[llength $words] != 7} {
                    fail "$where: a walk line has a sensor, a first code, a code and its output, and a second code and its output, not '$line'"
                }
                lassign $words - sensor first code value pair other
                lappend walks [list [number $sensor $where] [code $first $where] [code $code $where] \
                    [number $value $where] [code $pair $where] [number $other $where]]
            }
            {^full_scale } {
                if {[llength $words] != 2 || $full_scale ne ""} {
                    fail "$where: one full_scale line with one output, not '$line'"
                }
                set full_scale [number [lindex $words 1] $where]
            }
            {^carry } {
                lassign [code_output $line $where carry $carries carries $carry] code value
                dict set carry $code $value
            }
        }
    }
    if {![llength $walks]} {
        fail "$path: no walk line"
    }
    if {$full_scale eq ""} {
        fail "$path: no full_scale line"
    }
    foreach code $carries {
        if {![dict exists $carry $code]} {
            fail "$path: no carry line for code $code"
        }
    }
    return [dict create walks $walks full_scale $full_scale carries $carry]
}

# The code and output of a line KIND CODE OUTPUT, whose code must be one
# of CODES, called NAME in the message, and not yet in the dict SEEN
proc cocap::measure::code_output {line where kind codes name seen} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3} {
        fail "$where: a $kind line has a code and an output, not '$line'"
    }
    set code [code [lindex $words 1] $where]
    if {$code ni $codes || [dict exists $seen $code]} {
        fail "$where: code $code is not one of the $name [join $codes {, }] or comes twice"
    }
    list $code [number [lindex $words 2] $where]
}

proc cocap::measure::code {text where} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] > 31} {
        fail "$where: '$text' is not a trim code from 0 to 31"
    }
    return [scan $text %d]
}

# The figure name of a sensor baseline in farads, 0p8 for 0.8 pF
proc cocap::measure::sensor_name {sensor} {
    string map {. p} [format %.1f [expr {1e12 * $sensor}]]
}

# WALK ENDS
# A walk ends on two adjacent codes. Across a sign change it finds the one
# with the smaller output, the lower code on a tie. Without one it must
# stand at code 0 with the output below zero or at the top code with the
# output at least zero, as the walk steps down only while the output is
# below zero. Gives the null in codes, on the line through the two
# outputs, which extrapolates beyond the end of the bank.
proc cocap::measure::trim_null {walk top where} {
    lassign $walk sensor first code value pair other
    if {abs($pair - $code) != 1 || $code > $top || $pair > $top} {
        fail "$where ended on codes $code and $pair, which are not adjacent codes of the bank from 0 to $top"
    }
    if {$value * $other > 0} {
        if {!($code == 0 && $value < 0) && !($code == $top && $value >= 0)} {
            fail "$where ended at code $code with no sign change towards code $pair, and not at the end of the bank that its output points to"
        }
    } elseif {abs($other) < abs($value) || (abs($other) == abs($value) && $pair < $code)} {
        fail "$where ended at code $code, where code $pair has the smaller output"
    }
    if {$value == $other} {
        if {$value != 0} {
            fail "$where: codes $code and $pair give the same output, so the null has no place"
        }
        return [expr {min($code, $pair)}]
    }
    return [expr {$code + ($pair - $code) * $value / ($value - $other)}]
}

# The residual is the larger of the worst walked output and half the
# largest step at a carry, both in % of the full scale. Each Cm's walked
# output is given too, as that Cm's residual. SENSORS are the
# baselines in farads and PREDICTED the tool's codes, one for each walk in
# order. MODEL is the dict of cocap::trim::model, whose unit, fixed part
# and top code place each null as the offset of Cr at the null from Cm.
proc cocap::measure::trim_figures {log sensors predicted model} {
    variable carries
    set walks [dict get $log walks]
    set full_scale [dict get $log full_scale]
    set outputs [dict get $log carries]
    set top [dict get $model top]
    if {[llength $walks] != [llength $sensors] || [llength $predicted] != [llength $sensors]} {
        fail "the run walked [llength $walks] sensors, and the bench has [llength $sensors] with [llength $predicted] predicted codes"
    }
    if {$full_scale <= 0} {
        fail "the full scale is [expr {1e3 * $full_scale}] mV, and the output must be above zero for Cm above Cr"
    }
    set walked 0.0
    set error 0
    set figures {}
    set index 0
    foreach walk $walks sensor $sensors tool $predicted {
        lassign $walk measured first code value
        set where "the walk at Cm = [cocap::spice $measured]F"
        if {abs($measured - $sensor) > 1e-6 * $sensor} {
            fail "$where is for the bench's Cm = [cocap::spice $sensor]F"
        }

        # Start: the first sensor's predicted code, then the code found
        # there plus the tool's step
        if {[incr index] == 1} {
            set start $tool
        } else {
            set start [expr {min(max([lindex $walks 0 2] + $tool - [lindex $predicted 0], 0), $top)}]
        }
        if {$first != $start} {
            fail "$where started at code $first, where the start rule gives $start"
        }

        set null [trim_null $walk $top $where]
        set offset [expr {1e15 * (([dict get $model fixed] + $null) * [dict get $model unit] - $sensor)}]
        set walked [expr {max($walked, abs($value))}]
        set error [expr {max($error, abs($code - $tool))}]
        set name [sensor_name $sensor]
        lappend figures code_$name $code predicted_$name $tool null_${name}_ff $offset \
            residual_${name}_pct [expr {100 * abs($value) / $full_scale}]
    }
    set step 0.0
    foreach {low high} $carries {
        set step [expr {max($step, abs([dict get $outputs $low] - [dict get $outputs $high]))}]
    }
    set walk_residual [expr {100 * $walked / $full_scale}]
    set carry_residual [expr {100 * $step / 2 / $full_scale}]
    return [dict create \
        residual_pct [expr {max($walk_residual, $carry_residual)}] \
        walk_residual_pct $walk_residual carry_residual_pct $carry_residual \
        fs_mv [expr {1e3 * $full_scale}] code_error_lsb $error {*}$figures]
}
