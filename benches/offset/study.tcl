namespace eval offset_study {
    variable here [file dirname [file normalize [info script]]]

    # The locked corners as signoff's header gives them
    variable corners {
        mos_tt {process tt vdd 3.3 temp 27 res typ cap typ diode tt}
        mos_ss {process ss vdd 2.97 temp 85 res wcs cap wcs diode ss}
        mos_ff {process ff vdd 3.63 temp -40 res bcs cap bcs diode ff}
    }

    # Forcing of each contributor, plus and minus this value. A current is
    # the difference of the two sides' currents, a voltage is in series with
    # one gate and a resistance is relative to the whole chain. The CMFB,
    # loop and switch forcings are larger than their sigma, as 1 mV moved
    # the output by under 0.1 uV there at mos_tt, and no larger, as 0.2 V
    # left their half-steps unequal at mos_ss. Rf takes 0.2 %, as 2 % gave
    # twice the slope of 0.2 % at mos_ff and 1.2 pF.
    variable forcing {
        "input sinks" 20e-9 "OTA loads" 20e-9 "OTA pair" 1e-3 "CMFB pairs" 20e-3
        "loop sensing pair" 20e-3 "preset switches" 20e-3 "Rf sides" 0.002
    }

    # These reach the output only through the common modes. Their change
    # may lie below the resolution at a corner, and their sigma is then
    # given as the bound that the resolution sets. At mos_ss their half-steps
    # differed by 5 to 100 % at 20 mV. The difference of plus and minus
    # cancels the even part of that curve, so their half-steps are shown and
    # not judged. A change below the resolution or unequal half-steps fail
    # for the others.
    variable second_order {"CMFB pairs" "loop sensing pair" "preset switches"}

    # Outputs of one run at forcings of 5 and 20 mV scattered by up to
    # 50 nV about a straight line in a probe at mos_ff, so a change below
    # this is no change.
    variable resolution 100e-9

    # Above this change the two half-steps must agree within linearity.
    variable linear_above 10e-6
    variable linearity 0.1

    # Sensor step that gives the slope of the output against Cm
    variable step 20e-15

    # A forced run or a sample whose operating point fails runs again with
    # its forcing or its sensor steps scaled by each of these in turn. The
    # block's operating point failed at mos_tt for a forcing of exactly
    # 20 mV on the preset switch and converged at 19 and 21 mV, and no
    # option of ngspice's that we tried helped.
    variable retries {1.05 0.95}

    # Instants of the output and of the switch's current in reset
    variable read 1.998e-6
    variable reset_end 0.49e-6
}

# FILES
proc offset_study::read_text {path} {
    if {![file isfile $path]} {
        error "offset study: $path is missing" {} {OFFSET MISSING}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc offset_study::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# BLOCK NETLIST
# The subcircuit line, its comments and its instances, each a name, its
# pins and its leaf
proc offset_study::block {path} {
    set comments {}
    set header ""
    set instances {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        switch -glob -- [lindex $words 0] {
            "\\**" {
                lappend comments $line
            }
            .subckt {
                set header $line
            }
            .ends {
            }
            x* {
                lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
            }
            default {
                error "offset study: $path has a line that is not an instance: $line" {} {OFFSET NETLIST}
            }
        }
    }
    if {$header eq "" || ![llength $instances]} {
        error "offset study: $path holds no subcircuit with instances" {} {OFFSET NETLIST}
    }
    return [dict create comments $comments header $header instances $instances]
}

# The block again, with instance pins changed and lines added
proc offset_study::netlist_text {block {changes {}} {added {}}} {
    set lines [dict get $block comments]
    lappend lines "" [dict get $block header]
    foreach instance [dict get $block instances] {
        lassign $instance name pins leaf
        if {[dict exists $changes $name]} {
            set pins [dict get $changes $name]
        }
        lappend lines "$name [join $pins] $leaf"
    }
    lappend lines {*}$added .ends
    return [join $lines \n]\n
}

# LEAVES
# The ports of a leaf and its transistors, each a name, its drain and its
# device
proc offset_study::leaf {cells name} {
    set ports ""
    set devices {}
    foreach line [split [read_text [file join $cells $name.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
        } elseif {[string match x* [lindex $words 0]] && [string match sg13_hv_* [lindex $words 5]]} {
            lappend devices [list [lindex $words 0] [lindex $words 1] [lindex $words 5]]
        }
    }
    if {$ports eq ""} {
        error "offset study: [file join $cells $name.spice] defines no $name" {} {OFFSET NETLIST}
    }
    return [dict create ports $ports devices $devices]
}

proc offset_study::pin {cells instance port} {
    lassign $instance name pins leaf
    set index [lsearch -exact [dict get [leaf $cells $leaf] ports] $port]
    if {$index < 0} {
        error "offset study: $leaf has no port $port" {} {OFFSET NETLIST}
    }
    return [lindex $pins $index]
}

proc offset_study::with_pin {cells instance port net} {
    lassign $instance name pins leaf
    set index [lsearch -exact [dict get [leaf $cells $leaf] ports] $port]
    return [lreplace $pins $index $index $net]
}

# Instances whose names match PATTERN, in the order of their number
proc offset_study::find {block pattern} {
    set found {}
    foreach instance [dict get $block instances] {
        if {[regexp "^$pattern\$" [lindex $instance 0]]} {
            lappend found $instance
        }
    }
    return [lsort -dictionary -index 0 $found]
}

proc offset_study::need {block pattern what} {
    set found [find $block $pattern]
    if {![llength $found]} {
        error "offset study: the block has no $what (instances $pattern)" {} {OFFSET NETLIST}
    }
    return $found
}

# The current of one side of INSTANCE, the sum of its transistors whose
# drains are on PORTS, read at TIME
proc offset_study::probe {cells instance ports time} {
    lassign $instance name pins leaf
    set terms {}
    foreach device [dict get [leaf $cells $leaf] devices] {
        lassign $device device_name drain model
        if {$drain in $ports} {
            lappend terms "@n.xdut.$name.$device_name.n$model\[ids\]"
        }
    }
    if {![llength $terms]} {
        error "offset study: $leaf has no transistor with its drain on [join $ports {, }]" {} {OFFSET NETLIST}
    }
    return [dict create terms $terms time $time]
}

# CONTRIBUTORS
# Each matched pair that reaches the zero-signal output, with the element
# that forces it, the pin changes that element needs, the table row of its
# mismatch and the probe of its operating point. Instances are found by
# name and net, so the counts of sink stacks, load units and pair leaves
# may change.
proc offset_study::contributors {block cells} {
    variable read
    variable reset_end
    set list {}

    # Input sinks
    # One mirror unit with its sides on the two inputs, or two stacks of
    # units with both sides of each unit in parallel
    set single [find $block xsink]
    set sense_stack [find $block {xsink_sense_[0-9]+}]
    set reference_stack [find $block {xsink_reference_[0-9]+}]
    if {[llength $single] == 1} {
        set unit [lindex $single 0]
        set first [pin $cells $unit da]
        set second [pin $cells $unit db]
        set table [dict create leaf mirror stack 1 units 1]
        set probe [probe $cells $unit da $read]
    } elseif {[llength $sense_stack] && [llength $sense_stack] == [llength $reference_stack]} {
        set first [stack_top $cells $sense_stack]
        set second [stack_top $cells $reference_stack]
        set table [dict create leaf sink stack [llength $sense_stack] units 1]
        foreach unit $sense_stack {
            if {[pin $cells $unit da] eq $first} {
                set probe [probe $cells $unit {da db} $read]
            }
        }
    } else {
        error "offset study: the block has neither one xsink nor equal stacks xsink_sense_N and xsink_reference_N" {} {OFFSET NETLIST}
    }
    lappend list [dict create name "input sinks" kind current \
        element "iforce $first $second {force / 2}" changes {} \
        table $table probe $probe multiplicity 1]

    # OTA loads
    # The units in parallel must share their two drains.
    set loads [need $block {xload[0-9]*} "OTA loads"]
    set first [pin $cells [lindex $loads 0] da]
    set second [pin $cells [lindex $loads 0] db]
    foreach unit $loads {
        if {[pin $cells $unit da] ne $first || [pin $cells $unit db] ne $second} {
            error "offset study: the load unit [lindex $unit 0] does not share the drains $first and $second" {} {OFFSET NETLIST}
        }
    }
    lappend list [dict create name "OTA loads" kind current \
        element "iforce $first $second {force / 2}" changes {} \
        table [dict create leaf mirror stack 1 units [llength $loads]] \
        probe [probe $cells [lindex $loads 0] da $read] multiplicity 1]

    # OTA pair
    # One source moves the inp pin of every pair leaf.
    set pairs [need $block {xpair[0-9]*} "OTA pair"]
    lappend list [gate_forcing $cells "OTA pair" $pairs inp pair [llength $pairs] \
        [probe $cells [lindex $pairs 0] dp $read] 1]

    # Output CMFB
    # xcmfb_m is the mirror image of xcmfb_p and is counted as its equal.
    set cmfb [need $block xcmfb_p "CMFB pair"]
    lappend list [gate_forcing $cells "CMFB pairs" $cmfb inp pair 1 \
        [probe $cells [lindex $cmfb 0] dp $read] 2]

    # Input common-mode loop
    set loop [need $block xloop_sense "loop sensing pair"]
    lappend list [gate_forcing $cells "loop sensing pair" $loop inp pair 1 \
        [probe $cells [lindex $loop 0] dp $read] 1]

    # Preset switches
    # The switch carries the sink current in reset, so its current is read
    # at the end of reset.
    set preset [need $block xpreset_sense "preset switch"]
    lappend list [gate_forcing $cells "preset switches" $preset en switch 1 \
        [probe $cells [lindex $preset 0] a $reset_end] 1]

    # Rf sides
    # One more resistor at the input end of the chain of one side
    set chain [need $block {xrf_p[0-9]+} "Rf chain"]
    set last [lindex $chain end]
    set end [pin $cells $last b]
    lappend list [dict create name "Rf sides" kind resistance \
        element "rforce rf_forced $end" \
        changes [dict create [lindex $last 0] [with_pin $cells $last b rf_forced]] \
        table [dict create leaf rppd stack 1 units [llength $chain]] \
        probe {} multiplicity 1]
    return $list
}

# A voltage source in series with PORT of every instance given
proc offset_study::gate_forcing {cells name instances port leaf units probe multiplicity} {
    set net [pin $cells [lindex $instances 0] $port]
    set changes [dict create]
    foreach instance $instances {
        if {[pin $cells $instance $port] ne $net} {
            error "offset study: [lindex $instance 0] does not share the net $net on $port" {} {OFFSET NETLIST}
        }
        dict set changes [lindex $instance 0] [with_pin $cells $instance $port ${net}_forced]
    }
    return [dict create name $name kind voltage \
        element "vforce ${net}_forced $net {force}" changes $changes \
        table [dict create leaf $leaf stack 1 units $units] probe $probe \
        multiplicity $multiplicity]
}

# The net at the top of a stack of mirror units, whose two drains are the
# one net that no other unit of the stack has as its source
proc offset_study::stack_top {cells units} {
    set sources {}
    foreach unit $units {
        lappend sources [pin $cells $unit s]
    }
    set tops {}
    foreach unit $units {
        set drain [pin $cells $unit da]
        if {$drain ne [pin $cells $unit db]} {
            error "offset study: the stack unit [lindex $unit 0] has its sides apart" {} {OFFSET NETLIST}
        }
        if {$drain ni $sources} {
            lappend tops $drain
        }
    }
    if {[llength $tops] != 1} {
        error "offset study: the stack of [lindex $units 0 0] has [llength $tops] tops" {} {OFFSET NETLIST}
    }
    return [lindex $tops 0]
}

# The block with the contributor's forcing element added. A resistance is
# relative to the chain of CHAIN ohms.
proc offset_study::forced {block contributor chain} {
    set element [dict get $contributor element]
    if {[dict get $contributor kind] eq "resistance"} {
        append element " {force * $chain}"
    }
    return [netlist_text $block [dict get $contributor changes] [list $element]]
}

# RUN FOLDERS
# The simulator options of signoff's configuration of the tree, from the
# options line of its [spice] table, or none
proc offset_study::spice_options {root} {
    set path [file join $root signoff frontend.toml]
    set table ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\[([^\]]*)\]\s*$} $line -> table]} {
            continue
        }
        if {$table eq "spice" && [regexp {^\s*options\s*=\s*"([^"]*)"\s*$} $line -> options]} {
            return $options
        }
    }
    return ""
}

# The header as signoff writes it, with its options, the kit's mismatch
# sections and the seed for a sample
proc offset_study::header {corner options {seed ""}} {
    variable corners
    global env
    dict with corners $corner {}
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set suffix [expr {$seed eq "" ? "" : "_mismatch"}]
    set lines [list "* $corner[expr {$seed eq "" ? "" : " sample $seed"}]"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process$suffix"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process$suffix"
    lappend lines ".lib [file join $models cornerRES.lib] res_$res$suffix"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap$suffix"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_typ$suffix"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_$diode"
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines [string trim ".option seed=[expr {$seed eq "" ? 1 : $seed}] $options"]
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

# The control lines of one point, with its probes
proc offset_study::point {sensor code delta force probes} {
    variable read
    set lines {}
    foreach name {sensor delta force} {
        lappend lines "alterparam $name=[set $name]"
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "alterparam code$bit=[expr {($code >> $bit) & 1}]"
    }
    # The operating point goes straight to gmin stepping, as the plain
    # Newton start failed at mos_ff for one forcing and then source stepping
    # failed too. The transient stops before the reset edge at 1.999 us, on
    # which one run at mos_ff stopped with a time step too small.
    lappend lines reset "option noopiter"
    set saved {outp outm}
    dict for {name probe} $probes {
        lappend saved {*}[dict get $probe terms]
    }
    lappend lines "save [join $saved]" "tran 10n 1.999u" \
        "let vout = v(outp) - v(outm)" \
        "meas tran out find vout at=$read" \
        "echo \"point $sensor $code $delta $force \$&out\""
    dict for {name probe} $probes {
        lappend lines "let side = abs([join [dict get $probe terms] { + }])" \
            "meas tran side_value find side at=[dict get $probe time]" \
            "echo \"probe $sensor [string map {{ } _} $name] \$&side_value\""
    }
    lappend lines "destroy all"
    return $lines
}

proc offset_study::run_folder {folder deck header cells block points} {
    file delete -force $folder
    file mkdir $folder
    global env
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write_text [file join $folder header.spice] $header
    write_text [file join $folder cells.spice] $cells$block
    write_text [file join $folder points.ngspice] "*ng_script\n.control\n[join $points \n]\n.endc\n"
    set lines [split [read_text $deck] \n]
    set text [lindex $lines 0]\n
    append text ".include header.spice\n.include cells.spice\n"
    append text [join [lrange $lines 1 end] \n]
    write_text [file join $folder run.sp] $text
}

# The leaf subcircuits that the block uses, in one text
proc offset_study::leaves_text {cells block} {
    set names {}
    foreach instance [dict get $block instances] {
        set leaf [lindex $instance 2]
        if {$leaf ni $names} {
            lappend names $leaf
        }
    }
    set text ""
    foreach name [lsort $names] {
        append text [read_text [file join $cells $name.spice]] \n
    }
    return $text
}

# RUNS
# Each folder runs ngspice on its run.sp, at most JOBS at once, each on one
# thread. Returns the folders whose run failed or whose log reports an
# error.
proc offset_study::run_all {folders jobs} {
    variable queue $folders
    variable running 0
    variable failures {}
    variable done 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue folder]
            set channel [open |[list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b run.sp > run.log 2>&1} sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list offset_study::finished $channel $folder]
            incr running
        }
        vwait offset_study::done
    }
    return $failures
}

proc offset_study::finished {channel folder} {
    variable running
    variable failures
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}] || [catch {log [file join $folder run.log]}]} {
        lappend failures $folder
    }
    incr running -1
    incr done
}

# A failed run named with the first error of its log
proc offset_study::failure {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        return "$folder: no log"
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {error} $line]} {
            return "$folder: $line"
        }
    }
    return "$folder: ngspice failed"
}

# LOGS
# The points and probes of a run. A missing log, an error in it, a point
# line that does not parse or a log without points fails.
proc offset_study::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc offset_study::log {path} {
    set points {}
    set probes [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {error} $line]} {
            error "offset study: $path reports an error: $line" {} {OFFSET LOG}
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            point {
                if {[llength $words] != 6} {
                    error "offset study: $path has a garbled point: $line" {} {OFFSET LOG}
                }
                foreach value [lrange $words 1 end] {
                    if {![number $value]} {
                        error "offset study: $path has a garbled point: $line" {} {OFFSET LOG}
                    }
                }
                lappend points [lrange $words 1 end]
            }
            probe {
                if {[llength $words] != 4 || ![number [lindex $words 1]] || ![number [lindex $words 3]]} {
                    error "offset study: $path has a garbled probe: $line" {} {OFFSET LOG}
                }
                dict set probes [list [format %.4g [lindex $words 1]] [lindex $words 2]] [lindex $words 3]
            }
        }
    }
    if {![llength $points]} {
        error "offset study: $path holds no points" {} {OFFSET LOG}
    }
    return [dict create points $points probes $probes]
}

# The output at a sensor, code, sensor step and forcing
proc offset_study::output {log sensor delta force} {
    foreach point [dict get $log points] {
        lassign $point point_sensor code point_delta point_force value
        if {abs($point_sensor - $sensor) <= 1e-6 * $sensor && abs($point_delta - $delta) <= 1e-21
            && abs($point_force - $force) <= 1e-9 * abs($force) + 1e-30} {
            return $value
        }
    }
    error "offset study: no point at [format %g $sensor] F, step [format %g $delta] F and forcing [format %g $force]" {} {OFFSET LOG}
}

# The outputs of a forced run at a sensor, at plus and minus its forcing,
# with the forcing's size
proc offset_study::forced_outputs {log sensor} {
    set found {}
    foreach point [dict get $log points] {
        lassign $point point_sensor code delta force value
        if {abs($point_sensor - $sensor) <= 1e-6 * $sensor && $delta == 0 && $force != 0} {
            dict set found [expr {$force > 0 ? "plus" : "minus"}] [list $force $value]
        }
    }
    if {![dict exists $found plus] || ![dict exists $found minus]} {
        error "offset study: the forced run lacks a point at plus or minus its forcing at [format %g $sensor] F" {} {OFFSET LOG}
    }
    lassign [dict get $found plus] plus_force plus
    lassign [dict get $found minus] minus_force minus
    if {abs($plus_force + $minus_force) > 1e-9 * $plus_force} {
        error "offset study: the forced run's forcings [format %g $plus_force] and [format %g $minus_force] are not opposite" {} {OFFSET LOG}
    }
    return [list $plus $plus_force $minus]
}

# The two points of a sample at a sensor, one below and one above it, as
# their steps and outputs
proc offset_study::straddle {log sensor} {
    set found {}
    foreach point [dict get $log points] {
        lassign $point point_sensor code delta force value
        if {abs($point_sensor - $sensor) <= 1e-6 * $sensor && $force == 0 && $delta != 0} {
            dict set found [expr {$delta > 0 ? "above" : "below"}] [list $delta $value]
        }
    }
    if {![dict exists $found below] || ![dict exists $found above]} {
        error "offset study: the sample lacks a point below or above [format %g $sensor] F" {} {OFFSET LOG}
    }
    return [concat [dict get $found below] [dict get $found above]]
}

# A sample's null in F of Cm, its output at the sensor, interpolated
# between the points below and above it, over the slope between them
proc offset_study::null {log sensor} {
    lassign [straddle $log $sensor] below lower above upper
    set slope [expr {($upper - $lower) / ($above - $below)}]
    set output [expr {$lower - $slope * $below}]
    return [expr {-$output / $slope}]
}

proc offset_study::probe_value {log sensor name} {
    set key [list [format %.4g $sensor] [string map {{ } _} $name]]
    if {![dict exists $log probes $key]} {
        error "offset study: no probe $name at [format %g $sensor] F" {} {OFFSET LOG}
    }
    return [dict get $log probes $key]
}

# SENSITIVITY
# The change of output over the forcing from plus and minus FORCE about
# BASE. The two half-steps must agree within linearity where the change
# is well above the bench's resolution, and a change below the resolution
# fails. For a second-order pair the half-steps are not judged and a change
# below the resolution gives the resolution's bound.
proc offset_study::sensitivity {base plus minus force {second 0}} {
    variable resolution
    variable linear_above
    variable linearity
    set change [expr {$plus - $minus}]
    if {abs($change) < $resolution} {
        if {!$second} {
            error "offset study: a forcing of [format %g $force] changes the output by [format %.3g $change] V, below the resolution of [format %g $resolution] V" {} {OFFSET FLAT}
        }
        return [dict create sensitivity [expr {$resolution / (2.0 * $force)}] linearity 0.0 \
            change $change judged 0 bound 1]
    }
    set upper [expr {$plus - $base}]
    set lower [expr {$base - $minus}]
    set error [expr {2 * abs($upper - $lower) / abs($upper + $lower)}]
    set judged [expr {!$second && abs($change) > $linear_above}]
    if {$judged && $error > $linearity} {
        error "offset study: the half-steps of a forcing of [format %g $force] differ by [format %.1f [expr {100 * $error}]] %, more than [expr {100 * $linearity}] %" {} {OFFSET NONLINEAR}
    }
    return [dict create sensitivity [expr {$change / (2.0 * $force)}] linearity $error \
        change $change judged $judged bound 0]
}

# MISMATCH TABLE
# One column of the table at a current per side, interpolated on a log
# scale between the two rows around it and never beyond the table
proc offset_study::mismatch {path temp leaf stack current column} {
    set lines [split [string trim [read_text $path]] \n]
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact $columns $column]
    if {$columns ne {temp leaf stack current sigma_i gm_id sigma_v} || $index < 0} {
        error "offset study: $path has no mismatch header" {} {OFFSET TABLE}
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} {
            error "offset study: $path has a garbled row: $line" {} {OFFSET TABLE}
        }
        lassign $words row_temp row_leaf row_stack row_current
        if {$row_leaf eq $leaf && $row_temp == $temp && $row_stack == $stack} {
            lappend rows [list $row_current [lindex $words $index]]
        }
    }
    if {![llength $rows]} {
        error "offset study: $path has no $leaf of stack $stack at $temp C" {} {OFFSET TABLE}
    }
    if {$leaf eq "rppd"} {
        return [lindex $rows 0 1]
    }
    set rows [lsort -real -index 0 $rows]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {$current < $low * (1 - 1e-9) || $current > $high * (1 + 1e-9)} {
        error "offset study: a $leaf of stack $stack at [format %.3g $current] A lies outside the table's [format %g $low] to [format %g $high] A at $temp C" {} {OFFSET TABLE}
    }
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        lassign $below x0 y0
        lassign $above x1 y1
        if {$current <= $x1 * (1 + 1e-9)} {
            set weight [expr {max(0.0, min(1.0, log($current / $x0) / log($x1 / $x0)))}]
            return [expr {$y0 + $weight * ($y1 - $y0)}]
        }
    }
    return [lindex $rows end 1]
}

# The spread of a contributor's forcing variable: a current difference in
# A, an input voltage in V, or a relative resistance. Units in parallel
# share the current and average as independent draws, and the segments of
# a chain in series do likewise.
proc offset_study::spread {table_path temp contributor side_current} {
    set table [dict get $contributor table]
    dict with table {}
    switch -- [dict get $contributor kind] {
        current {
            set sigma [mismatch $table_path $temp $leaf $stack $side_current sigma_i]
            return [expr {$sigma / sqrt($units) * $side_current * $units}]
        }
        voltage {
            return [expr {[mismatch $table_path $temp $leaf $stack $side_current sigma_v] / sqrt($units)}]
        }
        resistance {
            return [expr {[mismatch $table_path $temp rppd 1 0 sigma_i] / sqrt($units)}]
        }
    }
}

# SHARES
# The root sum of squares of the contributors and each one's share of it,
# for a dict of name to sigma
proc offset_study::shares {sigmas} {
    set sum 0.0
    dict for {name sigma} $sigmas {
        set sum [expr {$sum + $sigma * $sigma}]
    }
    if {$sum <= 0} {
        error "offset study: no contributor has a spread" {} {OFFSET SHARE}
    }
    set result [dict create]
    dict for {name sigma} $sigmas {
        dict set result $name [expr {$sigma * $sigma / $sum}]
    }
    return [dict create total [expr {sqrt($sum)}] shares $result]
}

# The name of the largest, the first of equal ones
proc offset_study::largest {sigmas} {
    set chosen ""
    dict for {name sigma} $sigmas {
        if {$chosen eq "" || $sigma > $best} {
            set chosen $name
            set best $sigma
        }
    }
    if {$chosen eq ""} {
        error "offset study: no contributors" {} {OFFSET SHARE}
    }
    return $chosen
}

# STANDARD DEVIATION
proc offset_study::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "offset study: a spread needs two values, not $count" {} {OFFSET SHARE}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# TRIM CODES
# The tool of the tree under study gives the code of each sensor at a
# corner, from its own sizes and tables.
proc offset_study::codes {root size tables corner sensors out} {
    set script "lappend auto_path [list [file join $root tool]]\npackage require cocap\n"
    foreach sensor $sensors {
        append script "set result \[cocap::trim -cm $sensor -corner $corner -size [list $size] -tables [list $tables] -out [list $out]\]\n"
        append script "puts \"code $sensor \[dict get \$result code\]\"\n"
    }
    set output [exec tclsh << $script]
    set codes [dict create]
    foreach {- sensor code} [regexp -all -inline -line {^code (\S+) (\d+)$} $output] {
        dict set codes $sensor $code
    }
    if {[dict size $codes] != [llength $sensors]} {
        error "offset study: the trim model gave no code for every sensor at $corner: $output" {} {OFFSET CODES}
    }
    return $codes
}

# One rppd segment at a resistor corner and temperature, from passives.tbl
proc offset_study::segment {tables res temp} {
    foreach line [split [read_text [file join $tables passives.tbl]] \n] {
        lassign $line kind corner celsius ohms
        if {$kind eq "rppd" && $corner eq $res && $celsius == $temp} {
            return $ohms
        }
    }
    error "offset study: passives.tbl has no rppd at $res and $temp C" {} {OFFSET TABLE}
}

# The points of a forced run, plus and minus SIZE times SCALE at every
# sensor
proc offset_study::forced_points {codes size scale} {
    set points {}
    dict for {sensor code} $codes {
        foreach force [list [expr {$scale * $size}] [expr {-$scale * $size}]] {
            lappend points {*}[point [farads $sensor] $code 0 $force {}]
        }
    }
    return $points
}

# The points of a whole-block sample, half a sensor step times SCALE below
# and above the sensor, so that no point sits on the sensor itself
proc offset_study::sample_points {sensor code step scale} {
    set half [expr {$scale * $step / 2}]
    set points [point [farads $sensor] $code [expr {-$half}] 0 {}]
    lappend points {*}[point [farads $sensor] $code $half 0 {}]
    return $points
}

# STUDY
# Writes and runs every folder, then reads them back. Returns the results
# as a dict.
proc offset_study::study {args} {
    variable here
    variable corners
    variable forcing
    variable step
    variable retries
    set repository [file dirname [file dirname $here]]
    set options [dict create -root $repository -netlist "" -size "" -trim_tables "" \
        -tables [file join $repository build gmid] -cells [file join $repository cells] \
        -corners {mos_tt mos_ss mos_ff} -sensors {0.8p 1p 1.2p} -samples 40 -jobs 3 \
        -out [file join $repository build offset] -label "" -contributors "" -run 1]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "offset study: no option $name, only [join [dict keys $options] {, }]" {} {OFFSET OPTION}
        }
        dict set options $name $value
    }
    dict with options {}
    set root [file normalize ${-root}]
    foreach {name default} [list -netlist build/frontend/cocap_frontend.spice \
        -size build/frontend/size.tcl -trim_tables build/gmid] {
        if {[set $name] eq ""} {
            set $name [file join $root $default]
        }
    }
    if {${-label} eq "" && [catch {exec git -C $root rev-parse --short HEAD} -label]} {
        error "offset study: $root is no git tree, so -label must name its commit" {} {OFFSET OPTION}
    }
    set out [file normalize ${-out}]
    set block [block ${-netlist}]
    set contributors [contributors $block ${-cells}]
    if {${-contributors} ne ""} {
        set names [lmap contributor $contributors {dict get $contributor name}]
        foreach name ${-contributors} {
            if {$name ni $names} {
                error "offset study: no contributor '$name', only [join $names {, }]" {} {OFFSET OPTION}
            }
        }
        set contributors [lmap contributor $contributors {
            expr {[dict get $contributor name] in ${-contributors} ? $contributor : [continue]}
        }]
    }
    set leaves [leaves_text ${-cells} $block]
    set simulator [spice_options $root]
    set deck [file join $here study.sp]
    set plain [netlist_text $block]

    # Folders of the corners
    set folders {}
    set retry [dict create]
    set plan [dict create]
    foreach corner ${-corners} {
        if {![dict exists $corners $corner]} {
            error "offset study: no corner $corner, only [join [dict keys $corners] {, }]" {} {OFFSET OPTION}
        }
        set temp [dict get $corners $corner temp]
        set codes [codes $root ${-size} ${-trim_tables} $corner ${-sensors} [file join $out trim]]
        set chain [expr {[llength [find $block {xrf_p[0-9]+}]] * [segment ${-tables} [dict get $corners $corner res] $temp]}]
        dict set plan $corner [dict create codes $codes chain $chain]

        set probes [dict create]
        foreach contributor $contributors {
            if {[dict get $contributor probe] ne ""} {
                dict set probes [dict get $contributor name] [dict get $contributor probe]
            }
        }
        set points {}
        dict for {sensor code} $codes {
            set capacitance [farads $sensor]
            lappend points {*}[point $capacitance $code 0 0 $probes]
            lappend points {*}[point $capacitance $code $step 0 {}]
        }
        set folder [file join $out $corner nominal]
        if {${-run}} {
            run_folder $folder $deck [header $corner $simulator] $leaves $plain $points
        }
        lappend folders $folder

        foreach contributor $contributors {
            set name [dict get $contributor name]
            set folder [file join $out $corner [string map {{ } _} $name]]
            set text [forced $block $contributor $chain]
            set points [list forced_points $codes [dict get $forcing $name]]
            if {${-run}} {
                run_folder $folder $deck [header $corner $simulator] $leaves $text [{*}$points 1]
            }
            lappend folders $folder
            dict set retry $folder [list [header $corner $simulator] $text $points]
        }
    }

    # Folders of the whole-block samples
    # At mos_tt and the middle sensor, with the kit's mismatch sections
    set middle [lindex ${-sensors} [expr {[llength ${-sensors}] / 2}]]
    if {${-samples} > 0} {
        if {"mos_tt" ni ${-corners}} {
            error "offset study: the whole-block samples run at mos_tt, which is not among the corners" {} {OFFSET OPTION}
        }
        set code [dict get $plan mos_tt codes $middle]
        for {set seed 1} {$seed <= ${-samples}} {incr seed} {
            set folder [file join $out mos_tt sample_$seed]
            set points [list sample_points $middle $code $step]
            if {${-run}} {
                run_folder $folder $deck [header mos_tt $simulator $seed] $leaves $plain [{*}$points 1]
            }
            lappend folders $folder
            dict set retry $folder [list [header mos_tt $simulator $seed] $plain $points]
        }
    }

    # With -run 0 the folders of an earlier run with the same options are
    # read again, for a change of the analysis alone.
    if {${-run}} {
        set failed [run_all $folders ${-jobs}]
        foreach scale $retries {
            set again {}
            foreach folder $failed {
                if {[dict exists $retry $folder]} {
                    lassign [dict get $retry $folder] header text points
                    run_folder $folder $deck $header $leaves $text [{*}$points $scale]
                    lappend again $folder
                }
            }
            if {![llength $again]} {
                break
            }
            set failed [concat [lmap folder $failed {expr {$folder in $again ? [continue] : $folder}}] \
                [run_all $again ${-jobs}]]
        }
        if {[llength $failed]} {
            error "offset study: [llength $failed] runs failed: [join [lmap folder $failed {failure $folder}] {; }]" {} {OFFSET RUN}
        }
    }
    set results [analyse $out $plan $contributors ${-tables} ${-sensors} $middle ${-samples}]
    dict set results label ${-label}
    dict set options -netlist [file normalize ${-netlist}]
    dict set options -size [file normalize ${-size}]
    dict set options -out $out
    dict set results options $options
    return $results
}

# A capacitance in SPICE notation such as 1.2p, in farads
proc offset_study::farads {text} {
    if {![regexp {^([0-9.eE+-]+)([fpnu]?)$} $text -> number suffix]} {
        error "offset study: '$text' is not a capacitance" {} {OFFSET OPTION}
    }
    return [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $suffix]}]
}

# ANALYSIS
proc offset_study::analyse {out plan contributors tables sensors middle samples} {
    variable corners
    variable second_order
    variable step
    set results [dict create]
    dict for {corner entry} $plan {
        set temp [dict get $corners $corner temp]
        set table [file join $tables mismatch_$corner.tbl]
        set nominal [log [file join $out $corner nominal run.log]]
        foreach sensor $sensors {
            set capacitance [farads $sensor]
            set base [output $nominal $capacitance 0 0]
            set slope [expr {([output $nominal $capacitance $step 0] - $base) / $step}]
            set sigmas [dict create]
            foreach contributor $contributors {
                set name [dict get $contributor name]
                set run [log [file join $out $corner [string map {{ } _} $name] run.log]]
                lassign [forced_outputs $run $capacitance] plus size minus
                set found [sensitivity $base $plus $minus $size [expr {$name in $second_order}]]
                set current ""
                if {[dict get $contributor probe] ne ""} {
                    set current [probe_value $nominal $capacitance $name]
                }
                set spread [spread $table $temp $contributor $current]
                set sigma [expr {abs([dict get $found sensitivity]) * $spread / abs($slope)
                    * sqrt([dict get $contributor multiplicity])}]
                dict set sigmas $name $sigma
                dict set results corners $corner $sensor contributors $name \
                    [dict merge $found [dict create current $current spread $spread sigma $sigma \
                        forcing $size kind [dict get $contributor kind]]]
            }
            dict set results corners $corner $sensor output $base
            dict set results corners $corner $sensor slope $slope
            dict set results corners $corner $sensor code [dict get $entry codes $sensor]
            dict set results corners $corner $sensor sum [shares $sigmas]
            dict set results corners $corner $sensor largest [largest $sigmas]
        }
    }

    # Whole-block samples
    # Each sample's null in F is its output over its own slope.
    if {$samples > 0} {
        set nulls {}
        set capacitance [farads $middle]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend nulls [null [log [file join $out mos_tt sample_$seed run.log]] $capacitance]
        }
        set sigma [deviation $nulls]
        set predicted [dict get $results corners mos_tt $middle sum total]
        dict set results samples [dict create sensor $middle nulls $nulls sigma $sigma \
            predicted $predicted ratio [expr {$sigma / $predicted}]]
    }
    return $results
}

# REPORT
# The results as Markdown tables, one for each corner
proc offset_study::report {results} {
    set sensors [dict get $results options -sensors]
    set first [lindex $sensors 0]
    set last [lindex $sensors end]
    set middle [lindex $sensors [expr {[llength $sensors] / 2}]]
    set lines [list "Offset study of [dict get $results label], [dict get $results options -netlist]" ""]
    dict for {corner entry} [dict get $results corners] {
        lappend lines "## $corner" ""
        set codes {}
        foreach sensor $sensors {
            lappend codes "$sensor at code [dict get $entry $sensor code], output [format %.3f [expr {1e3 * [dict get $entry $sensor output]}]] mV, slope [format %.4f [expr {1e-12 * [dict get $entry $sensor slope]}]] mV/fF"
        }
        lappend lines "[join $codes {; }]." ""
        lappend lines "Output change, half-steps and sensitivity at $middle. The half-steps of the first-order pairs are judged where the change is above [format %g [expr {1e6 * $offset_study::linear_above}]] uV. A change below [format %g [expr {1e6 * $offset_study::resolution}]] uV of a second-order pair gives a bound, marked <, which the root sum of squares takes as it is." ""
        set header "| Contributor | Forcing | Output change | Half-steps differ | Sensitivity | Side current | Sigma of the pair |"
        set rule "|---|---|---|---|---|---|---|"
        foreach sensor $sensors {
            append header " $sensor (fF) |"
            append rule "---|"
        }
        append header " Share at $first | Share at $last |"
        append rule "---|---|"
        lappend lines $header $rule
        dict for {name values} [dict get $entry $middle contributors] {
            set kind [dict get $values kind]
            set linearity "[format %.1f [expr {100 * [dict get $values linearity]}]] %"
            if {![dict get $values judged]} {
                append linearity ", not judged"
            }
            if {[dict get $values bound]} {
                set linearity "below resolution"
            }
            set below [expr {[dict get $values bound] ? "< " : ""}]
            set row "| $name | [quantity $kind [dict get $values forcing] 1] | [change_text [dict get $values change]] | $linearity | $below[sensitivity_text $kind [dict get $values sensitivity]] | [current_text [dict get $values current]] | [quantity $kind [dict get $values spread] 0] |"
            foreach sensor $sensors {
                set values [dict get $entry $sensor contributors $name]
                append row " [expr {[dict get $values bound] ? "< " : ""}][format %.3g [expr {1e15 * [dict get $values sigma]}]] |"
            }
            foreach sensor [list $first $last] {
                append row " [format %.1f [expr {100 * [dict get $entry $sensor sum shares $name]}]] % |"
            }
            lappend lines $row
        }
        set row "| root sum of squares | | | | | | |"
        foreach sensor $sensors {
            append row " [format %.2f [expr {1e15 * [dict get $entry $sensor sum total]}]] |"
        }
        lappend lines "$row | |" ""
        lappend lines "Largest: [join [lmap sensor $sensors {string cat "[dict get $entry $sensor largest] at $sensor"}] {, }]." ""
    }
    if {[dict exists $results samples]} {
        dict with results samples {
            lappend lines "## Whole-block samples" ""
            lappend lines "[llength $nulls] samples at mos_tt and $sensor: sigma [format %.2f [expr {1e15 * $sigma}]] fF against [format %.2f [expr {1e15 * $predicted}]] fF from the contributors, a ratio of [format %.3f $ratio]." ""
            lappend lines "Nulls (fF): [join [lmap null $nulls {format %.1f [expr {1e15 * $null}]}] { }]" ""
        }
    }
    return [join $lines \n]\n
}

proc offset_study::quantity {kind value signed} {
    set sign [expr {$signed ? "±" : ""}]
    switch -- $kind {
        current {return "$sign[format %.3g [expr {1e9 * $value}]] nA"}
        voltage {return "$sign[format %.3g [expr {1e3 * $value}]] mV"}
        resistance {return "$sign[format %.3g [expr {100 * $value}]] % of Rf"}
    }
}

proc offset_study::sensitivity_text {kind value} {
    switch -- $kind {
        current {return "[format %.1f [expr {1e-3 * $value}]] kOhm"}
        voltage {return "[format %.3g $value] V/V"}
        resistance {return "[format %.3g [expr {10 * $value}]] mV per % of Rf"}
    }
}

proc offset_study::change_text {value} {
    if {abs($value) >= 1e-3} {
        return "[format %.2f [expr {1e3 * $value}]] mV"
    }
    return "[format %.2f [expr {1e6 * $value}]] uV"
}

proc offset_study::current_text {value} {
    if {$value eq ""} {
        return ""
    }
    return "[format %.3f [expr {1e6 * $value}]] uA"
}
