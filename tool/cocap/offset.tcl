namespace eval cocap::offset {
    variable loaded
    array set loaded {}
    variable rows
    array set rows {}
    variable columns {temp leaf stack current sigma_i gm_id sigma_v}
    variable leaves {mirror sink mirror_p pair rppd switch}

    # OPTIONS OF THE OFFSET-CRITICAL PAIRS
    # Sink stacks are the heights that the mismatch table holds. The search
    # takes the design of least leaf area that keeps three sigma inside the
    # bank.
    variable stacks {1 2 4 8 12 16}
    variable load_choices {1 2 3 4 6 8}
    variable pair_choices {1 2 3 4}

    # Nulls held inside the bank by this many sigma
    variable sigmas 3

    # The sink stack's mirror pole must lie this far above the input
    # common-mode loop's unity gain, for about 60 degrees of phase margin.
    variable pole_ratio 0.5

    # Gate length of one mirror level and width of both its sides
    variable level_length 2e-6
    variable level_width 8e-6
}

# MISMATCH TABLE
# build/gmid/mismatch_CORNER.tbl holds, per temperature, leaf, stack height
# and current per side, the relative current mismatch of side A against
# side B, the mean gm/ID and the input-referred offset, each from a
# fixed-seed Monte Carlo of the leaf in the kit's mismatch models.
proc cocap::offset::load {corner} {
    variable loaded
    variable rows
    variable columns
    variable leaves
    set folder $cocap::table::folder
    if {[info exists loaded($corner)] && $loaded($corner) eq $folder} {
        return
    }
    if {$corner ni $cocap::table::corners} {
        cocap::table::fail corner "no mismatch table for the corner '$corner', only [join $cocap::table::corners {, }]"
    }
    set path [file join $folder mismatch_$corner.tbl]
    set number 0
    unset -nocomplain loaded($corner)
    array unset rows [list $corner *]
    set count 0
    foreach line [cocap::table::lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || $words eq $columns} {
            continue
        }
        lassign $words temp leaf stack current sigma_i gm_id sigma_v
        set good [expr {[llength $words] == [llength $columns] && $leaf in $leaves}]
        foreach value [list $temp $stack $current $sigma_i $gm_id $sigma_v] {
            if {![string is double -strict $value]} {
                set good 0
            }
        }
        if {$good && ($sigma_i <= 0 || ($leaf ne "rppd" && ($current <= 0 || $gm_id <= 0 || $sigma_v <= 0)))} {
            set good 0
        }
        if {!$good} {
            return -code error -errorcode {COCAP TABLE garbled} \
                "$path line $number is not a row of $columns: $line"
        }
        lappend rows([list $corner [expr {round($temp)}] $leaf [expr {round($stack)}]]) \
            [list $current $sigma_i $gm_id $sigma_v]
        incr count
    }
    if {!$count} {
        return -code error -errorcode {COCAP TABLE garbled} "$path holds no rows"
    }
    foreach key [array names rows [list $corner *]] {
        set rows($key) [lsort -real -index 0 $rows($key)]
    }
    set loaded($corner) $folder
}

# Mismatch of LEAF at CURRENT per side, a dict of sigma_i, gm_id and
# sigma_v. Currents interpolate on a log scale and are never extrapolated.
proc cocap::offset::mismatch {corner temp leaf stack current} {
    variable rows
    load $corner
    set key [list $corner [expr {round($temp)}] $leaf $stack]
    if {![info exists rows($key)]} {
        cocap::table::fail leaf "the mismatch table of $corner has no $leaf of stack $stack at $temp C"
    }
    set curve $rows($key)
    if {$leaf eq "rppd"} {
        lassign [lindex $curve 0] - sigma_i
        return [dict create sigma_i $sigma_i gm_id 0.0 sigma_v 0.0]
    }
    set currents {}
    foreach row $curve {
        lappend currents [expr {log([lindex $row 0])}]
    }
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    if {$current < $low * (1 - 1e-9) || $current > $high * (1 + 1e-9)} {
        cocap::table::fail current "a $leaf of stack $stack at [cocap::spice $current]A per side is outside the mismatch table's [cocap::spice $low]A to [cocap::spice $high]A at $corner, $temp C"
    }
    set result {0.0 0.0 0.0}
    foreach {point weight} [cocap::table::bracket $currents [expr {log($current)}] "current of $leaf" "(log A)"] {
        set row [lindex $curve [lsearch -real $currents $point]]
        set next {}
        foreach total $result value [lrange $row 1 end] {
            lappend next [expr {$total + $weight * $value}]
        }
        set result $next
    }
    lassign $result sigma_i gm_id sigma_v
    return [dict create sigma_i $sigma_i gm_id $gm_id sigma_v $sigma_v]
}

# CONTRIBUTORS AT ONE CASE
# Each matched pair's sigma at the zero-signal output, in F of Cm. The
# output moves by Rf Ib / a per F of Cm, so a current imbalance at the
# inputs counts as a / Ib and an input-referred voltage as a / (Rf Ib).
# VALUES is the case's prediction and COUNTS the sink stack, load units
# and pair leaves. Returns a list of name and sigma pairs.
proc cocap::offset::contributors {values counts cm} {
    foreach name {corner temp a rf ib ibias cd} {
        set $name [dict get $values $name]
    }
    dict with counts {}
    set a [expr {$a - 2 * [dict get $values cm] + 2 * $cm}]
    set volts [expr {$a / ($rf * $ib)}]

    # Input sinks
    # The loop sets each sink to the inputs' common-mode current.
    set sink [expr {$ib * $cm / $a}]
    set sinks [dict get [mismatch $corner $temp sink $sink_stack $sink] sigma_i]

    # OTA pair and loads
    # Load units and pair leaves in parallel each see a share of the
    # current and average as independent draws.
    set half [expr {$ibias / 2}]
    set pair [mismatch $corner $temp pair 1 [expr {$half / $pair_units}]]
    set input [expr {[dict get $pair sigma_v] / sqrt($pair_units)}]
    set gm1 [expr {[dict get $pair gm_id] * $half}]
    set load [dict get [mismatch $corner $temp mirror 1 [expr {$half / $load_units}]] sigma_i]
    set loads [expr {$load / sqrt($load_units) * $half / $gm1}]

    # Preset switches
    # The charge that the two switches leave on the inputs differs by the
    # gate charge times their threshold mismatch. It leaves the output
    # through Rf Cd before the read.
    set measure [dict get $cocap::frontend::target measure]
    set switch [dict get [mismatch $corner $temp switch 1 1e-6] sigma_v]
    set gate [expr {[dict get [cocap::table::sat nmos $corner $temp 0.45e-6 0 vgs 1.8] cgg_w] * 2e-6}]
    set charge [expr {$gate * $switch / $cd * exp(-$measure / ($rf * $cd))}]

    return [list \
        "input sinks" [expr {$sinks * $sink * $a / $ib}] \
        "OTA pair" [expr {$input * $volts}] \
        "OTA loads" [expr {$loads * $volts}] \
        "preset switches" [expr {$charge * $volts}] \
        "CMFB pairs" 0.0 \
        "loop sensing pair" 0.0 \
        "Rf sides" 0.0]
}

proc cocap::offset::total {contributors} {
    set sum 0.0
    foreach {name sigma} $contributors {
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum)}]
}

# The largest contributor, the first of equal ones
proc cocap::offset::largest {contributors} {
    set chosen ""
    foreach {name sigma} $contributors {
        if {$chosen eq "" || $sigma > $best} {
            set chosen $name
            set best $sigma
        }
    }
    return $chosen
}

# SINK MIRROR POLE
# The diode stack's gm over the gates of three stacks, against the loop's
# unity gain, the loop's gm over an input's common-mode capacitance.
proc cocap::offset::pole {values sink_stack} {
    variable level_length
    variable level_width
    foreach name {corner temp sink loop input_capacitance} {
        set $name [dict get $values $name]
    }
    set current $sink
    set gm [expr {[dict get [mismatch $corner $temp sink $sink_stack $current] gm_id] * $current}]
    set density [expr {$current / $level_width}]
    set cgg [dict get [cocap::table::sat nmos $corner $temp $level_length 0 id_w $density] cgg_w]
    set gates [expr {3 * $sink_stack * $cgg * $level_width}]
    set pole [expr {$gm / (2 * acos(-1) * $gates)}]
    set unity [expr {$loop / (2 * acos(-1) * $input_capacitance)}]
    return [list $pole $unity]
}

# ROOM IN THE BANK
# The null of Cm lies at code Cm / unit - fixed. The bottom room is that of
# the lowest baseline at each case and the top room that of the highest,
# each less SIGMAS times the offset, in F.
proc cocap::offset::room {predictions sigma fixed top low high} {
    variable sigmas
    set result [dict create]
    dict for {name values} $predictions {
        set unit [dict get $values unit]
        set bottom [expr {$low - $fixed * $unit - $sigmas * [dict get $sigma $name $low]}]
        set above [expr {($fixed + $top) * $unit - $high - $sigmas * [dict get $sigma $name $high]}]
        dict set result $name [dict create bottom $bottom top $above unit $unit]
    }
    return $result
}

# The least room at any case and end, and where it is
proc cocap::offset::least {room} {
    set chosen ""
    dict for {name ends} $room {
        foreach end {bottom top} {
            set value [dict get $ends $end]
            if {$chosen eq "" || $value < $best} {
                set chosen [list $name $end]
                set best $value
            }
        }
    }
    return [list {*}$chosen $best]
}

# Cr0 in half units that leaves the most room at both ends. Between two
# equal rooms the smaller Cr0 is taken.
proc cocap::offset::centre {predictions sigma top low high} {
    set first [expr {int(floor(2 * $low / [dict get [lindex [dict values $predictions] 0] unit]))}]
    set chosen ""
    for {set halves [expr {$first + 8}]} {$halves >= max(2, $first - 24)} {incr halves -1} {
        set fixed [expr {$halves / 2.0}]
        set margin [lindex [least [room $predictions $sigma $fixed $top $low $high]] 2]
        if {$chosen eq "" || $margin >= $best} {
            set chosen $fixed
            set best $margin
        }
    }
    return $chosen
}

# SIGMA AT EVERY CASE
# A dict of case to baseline to sigma in F, for the baselines given
proc cocap::offset::sigmas {predictions counts baselines} {
    set result [dict create]
    dict for {name values} $predictions {
        foreach cm $baselines {
            dict set result $name $cm [total [contributors $values $counts $cm]]
        }
    }
    return $result
}

# SEARCH
# Every combination of sink stack, load units and pair leaves whose sink
# mirror pole keeps its ratio at every case, with Cr0 centred for it. Of
# those that keep three sigma inside the bank at every case the one of
# least leaf area is taken, else the one with the most room.
proc cocap::offset::choose {predictions top low high} {
    variable stacks
    variable load_choices
    variable pair_choices
    variable pole_ratio
    set areas [dict create]
    dict for {leaf fields} $cocap::frontend::leaves {
        dict set areas $leaf [dict get $fields area]
    }
    set fits ""
    set best ""
    foreach sink_stack $stacks {
        set stable 1
        dict for {name values} $predictions {
            lassign [pole $values $sink_stack] pole unity
            if {$pole < $pole_ratio * $unity} {
                set stable 0
            }
        }
        if {!$stable} {
            continue
        }
        foreach load_units $load_choices {
            foreach pair_units $pair_choices {
                set counts [dict create sink_stack $sink_stack load_units $load_units pair_units $pair_units]
                try {
                    set sigma [sigmas $predictions $counts [list $low $high]]
                } trap {COCAP RANGE current} {} {
                    # A leaf share whose current the table does not reach
                    continue
                }
                set fixed [centre $predictions $sigma $top $low $high]
                set margin [lindex [least [room $predictions $sigma $fixed $top $low $high]] 2]
                set area [expr {(3 * $sink_stack + 2 * $load_units) * [dict get $areas cocap_mirror]
                    + $pair_units * [dict get $areas cocap_hv_pair]}]
                set candidate [dict merge $counts [dict create fixed_units $fixed margin $margin area $area]]
                if {$margin >= 0 && ($fits eq "" || $area < [dict get $fits area])} {
                    set fits $candidate
                }
                if {$best eq "" || $margin > [dict get $best margin]} {
                    set best $candidate
                }
            }
        }
    }
    if {$best eq ""} {
        error "offset: no combination of sink stack, load units and pair leaves lies inside the mismatch table with its sink mirror pole at least $pole_ratio times the input common-mode loop's unity gain at every case" {} {COCAP SPEC}
    }
    return [expr {$fits ne "" ? $fits : $best}]
}

# BUDGET OF THE DESIGN
# The contributors at each case and baseline, the room and the shortfall,
# for the counts and Cr0 that the design holds.
proc cocap::offset::budget {design predictions baselines} {
    set sizes [dict get $design sizes]
    set counts [dict create]
    foreach name {sink_stack load_units pair_units} {
        dict set counts $name [dict get $sizes $name]
    }
    set low [lindex $baselines 0]
    set high [lindex $baselines end]
    set table [dict create]
    dict for {name values} $predictions {
        foreach cm $baselines {
            dict set table $name $cm [contributors $values $counts $cm]
        }
    }
    set sigma [sigmas $predictions $counts $baselines]
    set room [room $predictions $sigma [dict get $sizes fixed_units] [dict get $sizes bank_units] $low $high]
    lassign [least $room] where end margin
    set poles [dict create]
    dict for {name values} $predictions {
        dict set poles $name [pole $values [dict get $sizes sink_stack]]
    }
    return [dict create contributors $table sigma $sigma room $room \
        least [list $where $end $margin] \
        shortfall [expr {max(0.0, -$margin)}] \
        shortfall_codes [expr {max(0.0, -$margin) / [dict get $room $where unit]}] \
        poles $poles]
}
