namespace eval cocap::frontend {
    # LEAVES
    # Widths are per side (A or B) of a mirror unit and per device of the
    # pair. Areas are the leaves' signed-off area_um2. The large cap_cmim is
    # the planned 30 um leaf for Cl, not drawn yet, so its area is the
    # plate with the kit's 0.6 um enclosure.
    variable leaves {
        cocap_hv_pair      {device pmos width 20e-6 length 1e-6 area 290.4}
        cocap_mirror       {device nmos width 4e-6 length 2e-6 area 91.52}
        cocap_mirror_p     {device pmos width 4e-6 length 2e-6 area 91.52}
        cocap_rppd_segment {area 55.40}
        cocap_cmim_unit    {plate 3.82e-6 area 25.20}
        cocap_cmim_large   {plate 30e-6 area 973.4}
        cocap_switch       {area 37.17}
    }

    # DESIGN TARGETS
    # Targets are the plan's budget figures at mos_tt. Floors hold at every
    # case, and a design that misses one is refused.
    variable target {
        reset 0.5e-6
        measure 1.5e-6
        v1_swing 1.2
        reference 1.2
        full_scale 0.160
        nonlinearity 0.6
        gbw 5e6
        transimpedance_bandwidth 0.8e6
        second_pole 2.5
        full_scale_floor 0.115
        nonlinearity_limit 1.0
        headroom 1.0
        loop_floor 10e-6
        load 1e-12
        drive_stray 0.25e-12
        block_stray 0.1e-12
        input_stray 0.05e-12
        trim_range 0.2
        bits 5
        points 16
        charging_sides 4
        area 5e-8
    }

    # CASES
    # The three locked corners, then the crossings that they do not cover.
    # supply scales -vdd and baseline scales -cm.
    variable cases {
        mos_tt       {corner mos_tt temp 27  supply 1.0 res typ cap typ baseline 1.0 locked 1}
        mos_ss       {corner mos_ss temp 85  supply 0.9 res wcs cap wcs baseline 1.0 locked 1}
        mos_ff       {corner mos_ff temp -40 supply 1.1 res bcs cap bcs baseline 1.0 locked 1}
        mos_sf       {corner mos_sf temp 27  supply 1.0 res typ cap typ baseline 1.0 locked 0}
        mos_fs       {corner mos_fs temp 27  supply 1.0 res typ cap typ baseline 1.0 locked 0}
        slow_cold    {corner mos_ss temp -40 supply 0.9 res wcs cap wcs baseline 1.0 locked 0}
        fast_hot_low {corner mos_ff temp 85  supply 0.9 res wcs cap wcs baseline 1.2 locked 0}
        high_v1_hot  {corner mos_ss temp 85  supply 0.9 res bcs cap bcs baseline 0.8 locked 0}
        high_v1_cold {corner mos_ss temp -40 supply 0.9 res bcs cap bcs baseline 0.8 locked 0}
    }

    # Ports in the plan's order
    variable ports {vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0}

    # The reference thesis, Table 7.1 and section 7.4
    variable thesis {
        cm 1e-12 span 0.75e-12 ib 2.5e-6 rf 200e3
        full_scale 136.4e-3 nonlinearity 0.17 stray_nonlinearity 0.67 supply 145e-6
        noise 1.13e-15
    }
}

# DEVICE LOOK-UP
# A device of WIDTH at CURRENT, from the saturation table
proc cocap::frontend::device {type corner temp length vsb current width} {
    set point [cocap::table::sat $type $corner $temp $length $vsb id_w [expr {$current / $width}]]
    dict with point {
        return [dict create vgs $vgs gm_id $gm_id \
            gm [expr {$gm_id * $current}] gds [expr {$gds_id * $current}] \
            cgg [expr {$cgg_w * $width}] vdsat [expr {2.0 / $gm_id}]]
    }
}

# BIAS CORE
# The Vth-referenced core holds the gate-source voltage of M1 across Rb, so
# Ibias = Vgs(Ibias) / Rb. Bisection on Vgs finds the one crossing.
proc cocap::frontend::bias_current {corner temp rb width length} {
    set low 0.2
    set high 3.3
    for {set step 0} {$step < 50} {incr step} {
        set vgs [expr {($low + $high) / 2}]
        set point [cocap::table::sat nmos $corner $temp $length 0 vgs $vgs]
        set current [expr {[dict get $point id_w] * $width}]
        if {$vgs / $rb > $current} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    return [expr {$vgs / $rb}]
}

# LEAST-SQUARES LINE
# Returns the slope, the intercept and the largest deviation from the line
# in percent of the line's span over the points.
proc cocap::frontend::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points with one value each" {} {COCAP FIT}
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line needs two or more distinct points" {} {COCAP FIT}
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set span [expr {abs($slope * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]))}]
    set deviation 0.0
    foreach x $xs y $ys {
        set deviation [expr {max($deviation, abs($y - $slope * $x - $intercept))}]
    }
    set percent [expr {$span > 0 ? 100.0 * $deviation / $span : Inf}]
    return [list $slope $intercept $percent]
}

# Sweep points from 0 to SPAN
proc cocap::frontend::points {span count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$span * $index / ($count - 1)}]
    }
    return $result
}

# CL BEND
# The nonlinearity of (Cm + dC - Cr) / (Cm + dC + Cr + FIXED) alone, where
# FIXED is Cl and the stray on the drive node
proc cocap::frontend::bend {cm cr fixed xs} {
    set ys {}
    foreach x $xs {
        lappend ys [expr {($cm + $x - $cr) / ($cm + $x + $cr + $fixed)}]
    }
    return [lindex [fit $xs $ys] 2]
}

# The command line that gives DESIGN
proc cocap::frontend::command {design} {
    set words {cocap::size frontend}
    foreach option {cm span vdd ibudget} {
        lappend words -$option [cocap::spice [dict get $design $option]]
    }
    return [join $words]
}

# WORST CASE
# The case whose FIGURE is least (min) or greatest (max). Equal figures keep
# the first case in the order given.
proc cocap::frontend::worst {predictions figure sense} {
    set chosen ""
    dict for {name values} $predictions {
        if {![dict exists $values $figure]} {
            error "the case $name has no figure $figure" {} {COCAP FIGURE}
        }
        set value [dict get $values $figure]
        if {$chosen eq ""
            || ($sense eq "min" && $value < $best)
            || ($sense eq "max" && $value > $best)} {
            set chosen $name
            set best $value
        }
    }
    if {$chosen eq ""} {
        error "no case to pick the worst $figure from" {} {COCAP FIGURE}
    }
    return $chosen
}

# Trim code whose Cr is nearest CM, with the bank's code range
proc cocap::frontend::trim_code {cm unit fixed bits} {
    set code [expr {round($cm / $unit - $fixed)}]
    set top [expr {(1 << $bits) - 1}]
    return [expr {min(max($code, 0), $top)}]
}

# SIZING
proc cocap::frontend::size {args} {
    variable target
    set options [cocap::options "cocap::size frontend" $args {
        cm      {F 1p}
        span    {F 0.75p}
        vdd     {V 3.3}
        ibudget {A 200u}
        kit       {"" ihp-sg13g2}
        tables    {"" ""}
        out       {"" ""}
        floorplan {"" ""}
        layout    {"" ""}
    }]
    dict with options {}
    foreach {name value} [list cm $cm span $span vdd $vdd ibudget $ibudget] {
        if {$value <= 0} {
            error "cocap::size frontend: -$name must be above zero" {} {COCAP OPTION}
        }
    }
    cocap::kit $kit
    if {$tables eq ""} {
        set tables [file join $cocap::root build gmid]
    }
    if {$out eq ""} {
        set out [file join $cocap::root build frontend]
    }
    if {$floorplan eq ""} {
        set floorplan [file join $cocap::root layout floorplan.tcl]
    }
    if {$layout eq ""} {
        set layout [file join $cocap::root layout]
    }
    cocap::table::use [file normalize $tables]

    # Two passes
    # The first design gives the currents and capacitances at each case,
    # from which the offset-critical pairs and Cr0 are chosen. The second
    # is sized with them.
    set design [design $cm $span $vdd $ibudget]
    set ends [list [expr {$cm * (1 - [dict get $target trim_range])}] [expr {$cm * (1 + [dict get $target trim_range])}]]
    set choice [cocap::offset::choose [predict $design] [dict get $design sizes bank_units] {*}$ends]
    set design [design $cm $span $vdd $ibudget $choice]
    set predictions [predict $design]
    check $design $predictions
    set offset [cocap::offset::budget $design $predictions [baselines $cm]]
    set report [report $design $predictions $offset]
    write $out $design $predictions $report $offset

    # Outline
    # The tiler plans the block from the size.tcl just written, so the
    # outline is the one that cocap::tile draws.
    append report \n[outline [file join $out size.tcl] $floorplan $layout [dict get $design values leaf_area]]
    cocap::write_files $out [list report.txt $report\n]
    puts $report
    return $design
}

proc cocap::frontend::outline {size floorplan layout leaf_area {block {}}} {
    variable target
    set lines [list OUTLINE]
    if {[catch {cocap::tile::plan $size $floorplan $layout $block} plan]} {
        lappend lines "no outline, as the floorplan does not place this design: $plan"
        return [join $lines \n]
    }
    lassign [dict get $plan outline] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set area [expr {$width * $height}]
    lappend lines [format "%-26s %-12s %s" Quantity Value Source]
    lappend lines [format "%-26s %-12s %s" width "[format %.1f $width] um" "the floorplan's rows and the spine"]
    lappend lines [format "%-26s %-12s %s" height "[format %.1f $height] um" "the floorplan's rows, channels and islands"]
    lappend lines [format "%-26s %-12s %s" area "[format %.0f $area] um2" "bounding box of the tiled block"]
    lappend lines [format "%-26s %-12s %s" "leaf area" "[format %.0f [expr {1e12 * $leaf_area}]] um2" "the leaves alone"]
    set index 0
    foreach span [dict get $plan bands] {
        lassign $span bottom top
        incr index
        lappend lines [format "%-26s %-12s %s" "band $index" "[format %.1f [expr {$top - $bottom}]] um" \
            "[format %.0f [expr {($top - $bottom) * $width}]] um2 of the block's width"]
    }
    dict for {net length} [dict get $plan unshielded] {
        lappend lines [format "%-26s %-12s %s" "$net unshielded" "[format %.1f $length] um" "its wiring over no vss Metal2"]
    }
    set limit [expr {1e12 * [dict get $target area]}]
    if {$area > $limit} {
        lappend lines "warning: the predicted area of [format %.0f $area] um2 passes the specification's [format %.0f $limit] um2"
    }
    join $lines \n
}

proc cocap::frontend::design {cm span vdd ibudget {choice {}}} {
    variable target
    variable leaves
    dict with target {}
    set design [dict create cm $cm span $span vdd $vdd ibudget $ibudget]

    # Passives at mos_tt
    set unit [cocap::table::cmim typ [dict get $leaves cocap_cmim_unit plate]]
    set large [cocap::table::cmim typ [dict get $leaves cocap_cmim_large plate]]
    set segment [cocap::table::rppd typ 27]

    # Trim bank
    # Cr0 is unit caps, so that the bank and Cr0 match, and may end in one
    # half unit of two units in series. The first pass takes Cr0 as large
    # as the lowest sensor baseline allows at wcs. The offset budget then
    # centres it between both ends.
    set wcs [expr {[cocap::table::cmim wcs [dict get $leaves cocap_cmim_unit plate]] / $unit}]
    set bcs [expr {[cocap::table::cmim bcs [dict get $leaves cocap_cmim_unit plate]] / $unit}]
    set lowest [expr {$cm * (1 - $trim_range)}]
    set highest [expr {$cm * (1 + $trim_range)}]
    set fixed [expr {int(floor($lowest / ($wcs * $unit)))}]
    set bank [expr {(1 << $bits) - 1}]
    if {$fixed < 1 || ($fixed + $bank) * $bcs * $unit < $highest} {
        error "trim range: a $bits-bit bank of [cocap::spice $unit]F units cannot span [cocap::spice $lowest]F to [cocap::spice $highest]F at both capacitor corners" {} {COCAP SPEC}
    }
    set counts [dict create sink_stack 1 load_units 1 pair_units 1]
    if {[llength $choice]} {
        set fixed [dict get $choice fixed_units]
        foreach name [dict keys $counts] {
            dict set counts $name [dict get $choice $name]
        }
    }
    set code [trim_code $cm $unit $fixed $bits]
    set cr [expr {($fixed + $code) * $unit}]
    set stray [expr {$drive_stray + $block_stray}]

    # Cl from the bend
    # The smallest number of large units whose Cl bend at mos_tt is within
    # the nonlinearity target. The bend alone is a least-squares fit of
    # dC / (a + dC) over the sweep.
    set xs [points $span $points]
    set count 0
    while 1 {
        incr count
        if {[bend $cm $cr [expr {$count * $large + $stray}] $xs] <= $nonlinearity} {
            break
        }
        if {$count >= 200} {
            error "nonlinearity: no Cl up to 200 large units brings the bend within $nonlinearity %" {} {COCAP SPEC}
        }
    }
    set large_count $count
    set a [expr {$cm + $cr + $large_count * $large + $stray}]

    # Charging current from the V1 swing
    set ib_target [expr {$v1_swing * $a / $measure}]
    set ibias_target [expr {$ib_target / $charging_sides}]

    # M1 near its zero-temperature-coefficient point
    # M1 is a number of nmos mirror sides in parallel. Of one to eight, the
    # one whose Vgs moves least from -40 to 85 C at mos_tt is taken.
    set mirror [dict get $leaves cocap_mirror]
    set best ""
    foreach sides {1 2 3 4 5 6 7 8} {
        set width [expr {$sides * [dict get $mirror width]}]
        set cold [dict get [device nmos mos_tt -40 [dict get $mirror length] 0 $ibias_target $width] vgs]
        set hot [dict get [device nmos mos_tt 85 [dict get $mirror length] 0 $ibias_target $width] vgs]
        set drift [expr {abs($hot - $cold)}]
        if {$best eq "" || $drift < $best} {
            set best $drift
            set m1_sides $sides
        }
    }
    set m1_width [expr {$m1_sides * [dict get $mirror width]}]
    set vgs [dict get [device nmos mos_tt 27 [dict get $mirror length] 0 $ibias_target $m1_width] vgs]
    set rb_segments [expr {max(1, round($vgs / $ibias_target / $segment))}]
    set ibias [bias_current mos_tt 27 [expr {$rb_segments * $segment}] $m1_width [dict get $mirror length]]
    set ib [expr {$charging_sides * $ibias}]

    # Common-mode reference
    # rppd segments over nmos units as a diode, one unit and one pmos side
    # for each Ibias of feed. Two hv nmos diodes in series would give about
    # 1.6 V, which leaves the pmos pair no headroom at 2.97 V. The feed is
    # the current that would return the charge 2 Cm V1, which the inputs
    # lose when V1 falls, within half the reset phase. The preset follower
    # returns it, and its diode runs at the feed's current.
    set reference_sides [expr {int(ceil(2 * $cm * $v1_swing / ($ibias * $reset / 2)))}]

    # Preset follower bias
    # In reset the follower also carries both sinks, about half an Ibias,
    # so one Ibias less than the feed puts it within half an Ibias of its
    # diode's current.
    set follower_bias_units [expr {max(1, $reference_sides - 1)}]
    set diode [dict get [device nmos mos_tt 27 [dict get $mirror length] 0 $ibias [expr {2 * [dict get $mirror width]}]] vgs]
    set reference_segments [expr {max(0, round(($reference - $diode) / ($reference_sides * $ibias * $segment)))}]
    set reference_resistor [expr {$reference_sides * $reference_segments * $segment}]

    # Rf from the full-scale target
    set rf_target [expr {$full_scale * ($a + $span) / ($ib * $span)}]
    set rf_segments [expr {max(1, round($rf_target / $segment))}]
    set rf [expr {$rf_segments * $segment}]

    # Cd from the transimpedance bandwidth
    set cd_units [expr {max(1, round(1.0 / (2 * acos(-1) * $transimpedance_bandwidth * $rf * $unit)))}]

    # OTA first stage
    # The pmos pair is one leaf, each side at half of the tail's Ibias.
    # Cc is set for the gain-bandwidth target at mos_tt.
    set pair [dict get $leaves cocap_hv_pair]
    set ota [ota mos_tt 27 $vdd $ibias 1 1 $reference_resistor $counts]
    set gm1 [dict get $ota gm1]
    set cc_units [expr {max(1, round($gm1 / (2 * acos(-1) * $gbw * $unit)))}]

    # OTA second stage
    # Per output, the fewest pmos sides of Ibias, then the fewest nmos
    # units, whose gm puts the second pole at second_pole times the
    # gain-bandwidth over the load and Cd.
    set gm2_target [expr {2 * acos(-1) * $second_pole * $gbw * ($load + $cd_units * $unit)}]
    set found 0
    foreach sides {1 2 3 4 5 6 7 8} {
        foreach units {1 2 3 4 5 6} {
            set second [ota mos_tt 27 $vdd $ibias $sides $units $reference_resistor $counts]
            if {[dict get $second gm2] >= $gm2_target} {
                set found 1
                break
            }
        }
        if {$found} {
            break
        }
    }
    if {!$found} {
        error "OTA second stage: no size up to 8 sides and 6 units reaches gm2 of [cocap::spice $gm2_target]S" {} {COCAP SPEC}
    }


    dict set design passives [dict create unit $unit large $large segment $segment stray $stray]
    dict set design values [dict create \
        ib $ib ibias $ibias rb [expr {$rb_segments * $segment}] rf $rf \
        reference [expr {$diode + $ibias * $reference_resistor}] \
        cd [expr {$cd_units * $unit}] cl [expr {$large_count * $large}] \
        cr0 [expr {$fixed * $unit}] lsb $unit cc [expr {$cc_units * $unit}] \
        a $a vgs $vgs gm1 $gm1 gm2 [dict get $second gm2] \
        gm2_target $gm2_target gain [dict get $second gain] \
        pair_width [dict get $pair width] pair_length [dict get $pair length] \
        gm_id1 [dict get $second gm_id1] \
        second_width [expr {2 * $units * [dict get $mirror width]}] \
        second_length [dict get $mirror length] gm_id2 [dict get $second gm_id2] \
        sink [dict get $second sink] sink_width [dict get $mirror width] \
        sink_length [dict get $mirror length] loop [dict get $second loop] \
        m1_width $m1_width m1_length [dict get $mirror length]]
    dict set design sizes [dict create \
        m1_sides $m1_sides reference_sides $reference_sides follower_bias_units $follower_bias_units \
        reference_segments $reference_segments rb_segments $rb_segments rf_segments $rf_segments \
        cd_units $cd_units cc_units $cc_units large_count $large_count \
        fixed_units $fixed bank_units $bank second_sides $sides second_units $units \
        charging_sides $charging_sides bits $bits {*}$counts]
    dict set design leaves [count [dict get $design sizes]]

    # Leaf area
    # The sum of the leaves' own areas, before any channel between them
    set area 0.0
    dict for {leaf number} [dict get $design leaves] {
        set area [expr {$area + $number * [dict get $leaves $leaf area]}]
    }
    dict set design values leaf_area [expr {$area * 1e-12}]
    return $design
}

# OTA AND LOOPS AT ONE CASE
# The pair's source sits one Vsg above the common-mode reference, and its
# bulk is on vdd, so Vsb follows the reference. A few passes settle it.
proc cocap::frontend::ota {corner temp vdd ibias sides units resistor counts} {
    variable leaves
    set pair [dict get $leaves cocap_hv_pair]
    set mirror [dict get $leaves cocap_mirror]
    set mirror_p [dict get $leaves cocap_mirror_p]
    set plength [dict get $pair length]
    set pwidth [dict get $pair width]
    set pairs [dict get $counts pair_units]
    set loads [dict get $counts load_units]
    set mlength [dict get $mirror length]
    set mwidth [dict get $mirror width]

    # Common-mode reference
    set diode [device nmos $corner $temp $mlength 0 $ibias [expr {2 * $mwidth}]]
    set reference [expr {[dict get $diode vgs] + $ibias * $resistor}]

    # First stage
    set half [expr {$ibias / 2}]
    set source [expr {$reference + 1.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set vsb [expr {max(0.0, $vdd - $source)}]
        set input [device pmos $corner $temp $plength $vsb $half [expr {$pairs * $pwidth}]]
        set source [expr {$reference + [dict get $input vgs]}]
    }
    set tail [device pmos $corner $temp [dict get $mirror_p length] 0 $ibias [dict get $mirror_p width]]
    set load [device nmos $corner $temp $mlength 0 $half [expr {$loads * $mwidth}]]
    set gain1 [expr {[dict get $input gm] / ([dict get $input gds] + [dict get $load gds])}]

    # Second stage
    set current [expr {$sides * $ibias}]
    set driver [device nmos $corner $temp $mlength 0 $current [expr {2 * $units * $mwidth}]]
    set source_p [device pmos $corner $temp [dict get $mirror_p length] 0 $ibias [dict get $mirror_p width]]
    set gain2 [expr {[dict get $driver gm] / ([dict get $driver gds] + $sides * [dict get $source_p gds])}]

    # Input common-mode loop
    # The reference side of the sensing amplifier carries half its tail of
    # Ibias. A bleed of Ibias/4 leaves Ibias/4 in the diode, which the sink
    # at each input copies one to one, so the loop transconductance per
    # input is the gm of one reference-side device.
    set sense [device pmos $corner $temp $plength $vsb [expr {$ibias / 4}] $pwidth]

    return [dict create \
        reference $reference pair_source $source \
        pair_headroom [expr {$vdd - $source - [dict get $tail vdsat]}] \
        gm1 [dict get $input gm] gm_id1 [dict get $input gm_id] vsg1 [dict get $input vgs] \
        cgg1 [dict get $input cgg] \
        gm2 [dict get $driver gm] gm_id2 [dict get $driver gm_id] \
        gain [expr {$gain1 * $gain2}] \
        sink [expr {$ibias / 4}] loop [dict get $sense gm] cgg_sense [dict get $sense cgg]]
}

# PREDICTION
proc cocap::frontend::predict {design} {
    variable cases
    set predictions [dict create]
    foreach {name case} $cases {
        dict set predictions $name [evaluate $design $case]
    }
    return $predictions
}

# OVERRIDES may set loop and sink, the input common-mode loop's
# transconductance per input and its sink current, for the study of the
# plan's input common-mode variants.
proc cocap::frontend::evaluate {design case {overrides {}}} {
    variable target
    variable leaves
    dict with target {}
    set sizes [dict get $design sizes]
    set cm_nominal [dict get $design cm]
    set span [dict get $design span]
    set corner [dict get $case corner]
    set temp [dict get $case temp]
    set vdd [expr {[dict get $case supply] * [dict get $design vdd]}]
    set cm [expr {[dict get $case baseline] * $cm_nominal}]

    # Passives at the case
    set unit [cocap::table::cmim [dict get $case cap] [dict get $leaves cocap_cmim_unit plate]]
    set large [cocap::table::cmim [dict get $case cap] [dict get $leaves cocap_cmim_large plate]]
    set segment [cocap::table::rppd [dict get $case res] $temp]
    set rb [expr {[dict get $sizes rb_segments] * $segment}]
    set rf [expr {[dict get $sizes rf_segments] * $segment}]
    set cd [expr {[dict get $sizes cd_units] * $unit}]
    set cc [expr {[dict get $sizes cc_units] * $unit}]
    set cl [expr {[dict get $sizes large_count] * $large}]
    set fixed [dict get $sizes fixed_units]
    set stray [expr {$drive_stray + $block_stray}]

    # Bias
    set mirror [dict get $leaves cocap_mirror]
    set m1_width [expr {[dict get $sizes m1_sides] * [dict get $mirror width]}]
    set ibias [bias_current $corner $temp $rb $m1_width [dict get $mirror length]]
    set ib [expr {$charging_sides * $ibias}]
    set ota [ota $corner $temp $vdd $ibias [dict get $sizes second_sides] [dict get $sizes second_units] \
        [expr {[dict get $sizes reference_sides] * [dict get $sizes reference_segments] * $segment}] $sizes]
    set ota [dict merge $ota $overrides]

    # Trim
    set code [trim_code $cm $unit $fixed $bits]
    set code_nominal [trim_code $cm_nominal $unit $fixed $bits]
    set cr [expr {($fixed + $code) * $unit}]

    # Differential settling
    # The transimpedance settles with Rf Cd, slowed by the OTA's loop at
    # the feedback factor of Cd against the input's capacitance.
    set input [expr {$cm + [dict get $ota cgg1] + [dict get $ota cgg_sense] + $input_stray}]
    set beta [expr {$cd / ($cd + $input)}]
    set gbw [expr {[dict get $ota gm1] / (2 * acos(-1) * $cc)}]
    set tau [expr {$rf * $cd + 1.0 / (2 * acos(-1) * $beta * $gbw)}]
    set settling [expr {exp(-$measure / $tau)}]
    set gain [dict get $ota gain]

    # Input common mode
    # Each input's common mode x follows C dx/dt = Cavg Ib / a - Isink - g x
    # from the preset x = 0, with g the loop and Rf. Its slope s at the read
    # instant takes (Cl + Cpar) s from the differential current.
    set conductance [expr {[dict get $ota loop] + 1.0 / $rf}]
    set sink [dict get $ota sink]
    set xs [points $span $points]
    set ys {}
    set capacitances {}
    foreach x $xs {
        set cmx [expr {$cm + $x}]
        set a [expr {$cmx + $cr + $cl + $stray}]
        set average [expr {($cmx + $cr) / 2}]
        set capacitance [expr {$average + $cd + [dict get $ota cgg1] + [dict get $ota cgg_sense] + $input_stray - 2 * $average * $average / $a}]
        lappend capacitances $capacitance
        set excess [expr {$average * $ib / $a - $sink}]
        set slope [expr {$excess / $capacitance * exp(-$measure * $conductance / $capacitance)}]
        set residue [expr {($cl + $stray) * $slope / $ib}]
        lappend ys [expr {$rf * ($cmx - $cr) * $ib / $a * (1 - $residue) * (1 - $settling) * $gain / (1 + $gain)}]
    }
    lassign [fit $xs $ys] - - nonlinearity
    set bend [bend $cm $cr [expr {$cl + $stray}] $xs]
    set full_scale [lindex $ys end]
    set offset [lindex $ys 0]

    # V1 ends highest at dC = 0, where a is least
    set a0 [expr {$cm + $cr + $cl + $stray}]
    set v1 [expr {$ib * $measure / $a0}]

    # Supply
    # The pbias sides and the preset follower's bias units
    set supply [expr {([pbias_sides $sizes] + [dict get $sizes follower_bias_units]) * $ibias}]

    return [dict create \
        corner $corner temp $temp vdd $vdd res [dict get $case res] cap [dict get $case cap] \
        cm $cm locked [dict get $case locked] \
        ib $ib ibias $ibias rf $rf a $a0 unit $unit cd $cd \
        input_capacitance [lindex $capacitances 0] \
        full_scale [expr {1e3 * $full_scale}] \
        nonlinearity $nonlinearity bend $bend \
        residue [expr {$nonlinearity - $bend}] \
        settling [expr {100 * $settling}] \
        supply [expr {1e6 * $supply}] \
        v1 $v1 v1_limit [expr {$vdd - $headroom}] \
        code $code code_nominal $code_nominal \
        residual [expr {100 * abs($offset) / abs($full_scale - $offset)}] \
        loop [dict get $ota loop] sink $sink reference [dict get $ota reference] \
        pair_headroom [dict get $ota pair_headroom] gbw $gbw gain $gain]
}

# LIMITS
# Each floor is checked at every case, and the first miss names its figure.
proc cocap::frontend::check {design predictions} {
    variable target
    dict with target {}
    set ibudget [dict get $design ibudget]
    set checks [list \
        full_scale min [expr {1e3 * $full_scale_floor}] "full scale" mV \
        nonlinearity max $nonlinearity_limit "nonlinearity" % \
        supply max [expr {1e6 * $ibudget}] "supply current" uA \
        loop min $loop_floor "input common-mode loop" S \
        pair_headroom min 0 "input pair headroom" V]
    foreach {figure sense limit words unit} $checks {
        set name [worst $predictions $figure $sense]
        set value [dict get $predictions $name $figure]
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            error "$words: [format %.4g $value] $unit at $name is [expr {$sense eq {min} ? {below} : {above}}] the tool's limit of [format %.4g $limit] $unit" {} {COCAP SPEC}
        }
    }
    dict for {name values} $predictions {
        if {[dict get $values v1] > [dict get $values v1_limit]} {
            error "V1 swing: [format %.3f [dict get $values v1]] V at the end of the ramp at $name is above vdd - $headroom V = [format %.3f [dict get $values v1_limit]] V" {} {COCAP SPEC}
        }
        set top [expr {(1 << $bits) - 1}]
        set code [dict get $values code]
        if {$code == 0 || $code == $top} {
            error "trim code: the null at $name lies at the end of the bank (code $code)" {} {COCAP SPEC}
        }
    }
}

# REPORT
proc cocap::frontend::report {design predictions offset} {
    variable thesis
    set values [dict get $design values]
    set sizes [dict get $design sizes]
    set lines {}
    lappend lines [command $design] ""

    lappend lines "SIZES AT MOS_TT"
    set rows [list \
        Ib "[cocap::spice [dict get $values ib]]A" "[dict get $sizes charging_sides] pmos sides of Ibias" \
        Ibias "[cocap::spice [dict get $values ibias]]A" "M1 of [dict get $sizes m1_sides] x 4u / 2u, Vgs [format %.3f [dict get $values vgs]] V" \
        Rb "[cocap::spice [dict get $values rb]]Ohm" "[dict get $sizes rb_segments] rppd segments" \
        Rf "[cocap::spice [dict get $values rf]]Ohm" "[dict get $sizes rf_segments] rppd segments per side" \
        Cd "[cocap::spice [dict get $values cd]]F" "[dict get $sizes cd_units] unit caps per side" \
        Cl "[cocap::spice [dict get $values cl]]F" "[dict get $sizes large_count] large cap_cmim" \
        Cr0 "[cocap::spice [dict get $values cr0]]F" "[dict get $sizes fixed_units] unit caps, a half unit as two in series" \
        LSB "[cocap::spice [dict get $values lsb]]F" "one unit cap, [dict get $sizes bank_units] in the bank" \
        a "[cocap::spice [dict get $values a]]F" "drive node at Cm = [cocap::spice [dict get $design cm]]F" \
        "OTA pair" "[expr {20 * [dict get $sizes pair_units]}]u / 1u" "[dict get $sizes pair_units] pmos pair leaves, gm1 [cocap::spice [dict get $values gm1]]S" \
        "OTA Cc" "[cocap::spice [dict get $values cc]]F" "[dict get $sizes cc_units] unit caps per side" \
        "OTA second stage" "[expr {8 * [dict get $sizes second_units]}]u / 2u" "[dict get $sizes second_units] nmos units and [dict get $sizes second_sides] pmos sides per side, gm2 [cocap::spice [dict get $values gm2]]S" \
        "OTA loads" "[expr {4 * [dict get $sizes load_units]}]u / 2u" "[dict get $sizes load_units] nmos units, as many in the CMFB diode" \
        "input sinks" "[cocap::spice [dict get $predictions mos_tt sink]]A" "8u / [expr {2 * [dict get $sizes sink_stack]}]u per input, a stack of [dict get $sizes sink_stack] nmos units, loop [cocap::spice [dict get $predictions mos_tt loop]]S per input" \
        reference "[format %.3f [dict get $values reference]] V" "[dict get $sizes reference_segments] rppd segments over [dict get $sizes reference_sides] nmos units, [dict get $sizes reference_sides] pmos sides of feed" \
        "preset follower" "[dict get $sizes follower_bias_units] Ibias" "one nmos unit on a diode unit in the feed, [dict get $sizes follower_bias_units] bias units" \
        "leaf area" "[format %.0f [expr {1e12 * [dict get $values leaf_area]}]] um2" "the leaves alone, without the channels between them"]
    lappend lines [format "%-18s %-12s %s" Quantity Value Realisation]
    foreach {name value note} $rows {
        lappend lines [format "%-18s %-12s %s" $name $value $note]
    }
    lappend lines ""

    lappend lines "LEAVES"
    dict for {leaf count} [dict get $design leaves] {
        lappend lines [format "%-20s %5d" $leaf $count]
    }
    lappend lines ""

    lappend lines "PREDICTION"
    lappend lines [format "%-13s %-7s %4s %5s %3s %3s %6s %6s %7s %6s %6s %6s %7s %6s %6s %4s" \
        Case Process T vdd R C Cm Ib_uA FS_mV INL_% bend_% CM_% Idd_uA V1_V limit code]
    dict for {name p} $predictions {
        lappend lines [format "%-13s %-7s %4d %5.2f %3s %3s %6s %6.2f %7.1f %6.3f %6.3f %6.3f %7.1f %6.3f %6.3f %4d" \
            $name [dict get $p corner] [dict get $p temp] [dict get $p vdd] \
            [dict get $p res] [dict get $p cap] [cocap::spice [dict get $p cm]] \
            [expr {1e6 * [dict get $p ib]}] [dict get $p full_scale] \
            [dict get $p nonlinearity] [dict get $p bend] [dict get $p residue] [dict get $p supply] \
            [dict get $p v1] [dict get $p v1_limit] [dict get $p code_nominal]]
    }
    lappend lines "INL is the whole nonlinearity, bend the Cl bend alone and CM the rest, from the input common mode."
    lappend lines "code is the trim code at Cm = [cocap::spice [dict get $design cm]]F. limit is vdd - 1.0 V for V1 at the end of the ramp."
    foreach {figure sense words} {full_scale min "lowest full scale" nonlinearity max "highest nonlinearity" supply max "highest supply current" v1 max "highest V1"} {
        set name [worst $predictions $figure $sense]
        lappend lines "$words: $name"
    }
    lappend lines ""

    lappend lines {*}[offset_report $offset] ""

    set tt [dict get $predictions mos_tt]
    lappend lines "THESIS, Capacitive Sensor Interface Circuits, Table 7.1 (for comparison only)"
    lappend lines [format "%-22s %-14s %s" Quantity "mos_tt" Thesis]
    foreach {name ours theirs} [list \
        "Cm and Cr nominal" "[cocap::spice [dict get $design cm]]F" "[cocap::spice [dict get $thesis cm]]F" \
        "capacitance range" "[cocap::spice [dict get $design span]]F" "[cocap::spice [dict get $thesis span]]F" \
        "charging current" "[cocap::spice [dict get $tt ib]]A" "[cocap::spice [dict get $thesis ib]]A" \
        "feedback resistor" "[cocap::spice [dict get $tt rf]]Ohm" "[cocap::spice [dict get $thesis rf]]Ohm" \
        "full scale" "[format %.1f [dict get $tt full_scale]] mV" "[format %.1f [expr {1e3 * [dict get $thesis full_scale]}]] mV" \
        "nonlinearity" "[format %.2f [dict get $tt nonlinearity]] %" "[dict get $thesis nonlinearity] % without stray, [dict get $thesis stray_nonlinearity] % with 0.25 pF" \
        "supply current" "[format %.0f [dict get $tt supply]] uA" "[format %.0f [expr {1e6 * [dict get $thesis supply]}]] uA"] {
        lappend lines [format "%-22s %-14s %s" $name $ours $theirs]
    }
    return [join $lines \n]
}

# OFFSET TABLE
# The contributors at both ends of the sensor range at the locked cases,
# the share of each at the case and end of least room, then the room at
# every case.
proc cocap::frontend::offset_report {offset} {
    set contributors [dict get $offset contributors]
    lassign [dict get $offset least] where end margin
    set baselines [dict keys [dict get $contributors mos_tt]]
    set low [lindex $baselines 0]
    set high [lindex $baselines end]
    set least [expr {$end eq "bottom" ? $low : $high}]
    set total [dict get $offset sigma $where $least]
    set lines [list "OFFSET (sigma in fF of Cm)"]
    set header [format %-19s Contributor]
    foreach name {mos_tt mos_ss mos_ff} {
        foreach cm [list $low $high] {
            append header [format " %9s" "[string range $name 4 end] [cocap::spice $cm]"]
        }
    }
    lappend lines "$header [format %6s share]"
    foreach {contributor -} [dict get $contributors mos_tt $low] {
        set line [format %-19s $contributor]
        foreach name {mos_tt mos_ss mos_ff} {
            foreach cm [list $low $high] {
                append line [format " %9.2f" [expr {1e15 * [dict get $contributors $name $cm $contributor]}]]
            }
        }
        set share [dict get $contributors $where $least $contributor]
        lappend lines "$line [format %5.1f [expr {100 * $share * $share / ($total * $total)}]]%"
    }
    set line [format %-19s total]
    foreach name {mos_tt mos_ss mos_ff} {
        foreach cm [list $low $high] {
            append line [format " %9.2f" [expr {1e15 * [dict get $offset sigma $name $cm]}]]
        }
    }
    lappend lines $line
    lappend lines "share is of the variance at $where, Cm [cocap::spice $least]F, where the room is least."
    lappend lines ""
    lappend lines "ROOM (three sigma of offset inside codes 0 to 31)"
    lappend lines [format "%-13s %8s %8s %9s %7s %9s %7s %8s %8s" Case \
        sigma_lo sigma_hi bottom_fF codes top_fF codes pole_MHz loop_MHz]
    dict for {name ends} [dict get $offset room] {
        lassign [dict get $offset poles $name] pole unity
        set unit [dict get $ends unit]
        lappend lines [format "%-13s %8.2f %8.2f %9.2f %7.2f %9.2f %7.2f %8.2f %8.2f" $name \
            [expr {1e15 * [dict get $offset sigma $name $low]}] \
            [expr {1e15 * [dict get $offset sigma $name $high]}] \
            [expr {1e15 * [dict get $ends bottom]}] [expr {[dict get $ends bottom] / $unit}] \
            [expr {1e15 * [dict get $ends top]}] [expr {[dict get $ends top] / $unit}] \
            [expr {1e-6 * $pole}] [expr {1e-6 * $unity}]]
    }
    lappend lines "sigma_lo and sigma_hi are at Cm [cocap::spice $low]F and [cocap::spice $high]F. pole is the sink mirror's, loop the input common-mode loop's unity gain."
    if {[dict get $offset shortfall] > 0} {
        lappend lines "shortfall: [format %.2f [expr {1e15 * [dict get $offset shortfall]}]] fF, [format %.2f [dict get $offset shortfall_codes]] codes at $where ($end of the bank)"
    } else {
        lappend lines "least room: [format %.2f [expr {1e15 * $margin}]] fF at $where ($end of the bank)"
    }
    return $lines
}

# The sensor baselines of the trim bench, from the nominal Cm and the trim
# range
proc cocap::frontend::baselines {cm} {
    variable target
    set range [dict get $target trim_range]
    set result {}
    foreach step {-1 -0.5 0 0.5 1} {
        lappend result [expr {$cm * (1 + $step * $range)}]
    }
    return $result
}

# OUTPUT
proc cocap::frontend::write {folder design predictions report offset} {
    set command [command $design]

    set size "# Written by $command, do not edit\n"
    foreach name {cm span vdd ibudget} {
        append size "set size($name) [dict get $design $name]\n"
    }
    foreach group {values sizes passives} {
        dict for {name value} [dict get $design $group] {
            append size "set size($name) $value\n"
        }
    }
    dict for {leaf count} [dict get $design leaves] {
        append size "set count($leaf) $count\n"
    }

    set prediction "# Written by $command, do not edit\n"
    dict for {name values} $predictions {
        append prediction "set prediction($name) [list $values]\n"
    }

    set objects {}
    dict for {name values} $predictions {
        set fields {}
        dict for {key value} $values {
            lappend fields $key [expr {[string is double -strict $value] ? $value : [json::write string $value]}]
        }
        lappend objects $name [json::write object {*}$fields]
    }
    set json [json::write object {*}$objects]

    # The trim bench's null check reads sigma(CASE,BASELINE), the baseline
    # spelt as the bench's sensors are.
    set sigma "# Written by $command, do not edit\n"
    dict for {name values} [dict get $offset sigma] {
        dict for {cm value} $values {
            append sigma "set sigma($name,[format %gp [expr {$cm * 1e12}]]) $value\n"
        }
    }

    set files [list size.tcl $size prediction.tcl $prediction prediction.json $json report.txt $report\n \
        offset.tcl $sigma \
        cocap_frontend.spice [netlist $design]]
    cocap::write_files $folder $files
}
