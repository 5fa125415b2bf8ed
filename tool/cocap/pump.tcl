namespace eval cocap::pump {
    # LEAVES
    # Widths are per device. The switch leaves are not drawn yet, so the
    # search weighs capacitor units first and switch leaves second, and no
    # area is claimed for them.
    variable leaves {
        cocap_pump_refresh   {device nmos width 5e-6 length 0.45e-6}
        cocap_pump_transfer  {device pmos width 20e-6 length 0.45e-6}
        cocap_pump_inverter  {nmos_width 5e-6 pmos_width 20e-6 length 0.45e-6}
        cocap_pump_precharge {device nmos width 5e-6 length 0.45e-6}
        cocap_cmim_large     {plate 30e-6 area 973.4}
    }

    # DESIGN TARGETS
    # margin is the band of the droop_prediction row. The tool holds -vout
    # and -ripple with the predicted droop and ripple raised by it, so a
    # bench figure that is off by as much as the row allows still meets
    # them. The clock chain tapers by four from the last stage.
    variable target {
        margin 0.15
        taper 4
        strength_limit 16
        fly_limit 100
        out_limit 300
        passes 4
    }

    # CASES
    # The locked pump corners at their supplies, then the same process,
    # temperature and passives at -vin, where the stretch rows hold.
    variable cases {
        mos_tt         {corner mos_tt temp 27  supply 1.0 cap typ locked 1}
        mos_ss         {corner mos_ss temp 85  supply 0.9 cap wcs locked 1}
        mos_ff         {corner mos_ff temp -40 supply 1.1 cap bcs locked 1}
        mos_ss_nominal {corner mos_ss temp 85  supply 1.0 cap wcs locked 0}
        mos_ff_nominal {corner mos_ff temp -40 supply 1.0 cap bcs locked 0}
    }

    variable ports {vin vout clock vss}
}

# STEADY STATE OF THE DOUBLER
# Each flying capacitor spends one half period on vin through REFRESH and
# the next on vout through TRANSFER, with its bottom plate stepped by vin.
# With linear switches and a load of IOUT the periodic state has a closed
# form. Gives the mean droop below 2 vin, the peak-to-peak ripple and the
# droop of the same pump into a stiff output.
proc cocap::pump::steady {vin iout fclk cfly cout refresh transfer} {
    foreach {name value} [list vin $vin iout $iout fclk $fclk cfly $cfly cout $cout refresh $refresh transfer $transfer] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pump model: $name must be above zero, not '$value'" {} {COCAP OPTION}
        }
    }
    set half [expr {0.5 / $fclk}]

    # Refresh
    # The plate charges towards vin, and the charge that the transfer took
    # is put back over the half period.
    set charge [expr {$iout * $half}]
    set decay [expr {exp(-$half / ($refresh * $cfly))}]
    set start [expr {$vin - $charge / $cfly * $decay / (1 - $decay)}]

    # Transfer
    # u is the voltage across the transfer path. It settles with the series
    # of Cfly and Cout, and the charge it passes over the half period must
    # equal the load's.
    set tau [expr {$transfer * $cfly * $cout / ($cfly + $cout)}]
    set settle [expr {exp(-$half / $tau)}]
    set final [expr {$iout * $transfer * $cfly / ($cfly + $cout)}]
    set initial [expr {$final + $charge / ($cfly * (1 - $settle))}]
    set low [expr {$vin + $start - $initial}]

    # Mean and ripple
    # vout falls while the path carries less than the load, so its peak is
    # where the path current equals the load.
    set area [expr {($final * $half * $half / 2 + ($initial - $final) * $tau * ($half - $tau * (1 - $settle))) / $transfer}]
    set mean [expr {$low + ($area / $half - $charge / 2) / $cout}]
    set peak [expr {$tau * log(($initial - $final) / ($iout * $transfer - $final))}]
    set passed [expr {($final * $peak + ($initial - $final) * $tau * (1 - exp(-$peak / $tau))) / $transfer}]
    set ripple [expr {($passed - $iout * $peak) / $cout}]

    # Stiff output
    # With Cout large the droop is Iload Rssl times the coth form, here
    # with the two paths apart. With equal paths it is coth(1 / (4 fclk
    # Rsw Cfly)).
    set rssl [expr {1.0 / (2 * $fclk * $cfly)}]
    set through [expr {exp(-$half / ($transfer * $cfly))}]
    set shape [expr {$decay / (1 - $decay) + 1 / (1 - $through)}]
    set stiff [expr {$iout * $rssl * $shape}]
    return [dict create droop [expr {2 * $vin - $mean}] ripple $ripple stiff $stiff \
        rssl $rssl shape $shape]
}

# SWITCHES
# The on-resistance per width at VGS, from the triode table on the table's
# own gate-voltage grid, which holds every corner of the table's linear
# interpolation. The search asks for it many thousand times.
namespace eval cocap::pump {
    variable grids
    array set grids {}
}

proc cocap::pump::ron {device corner temp length vgs} {
    variable grids
    set key [list $device $corner $temp $length]
    if {![info exists grids($key)]} {
        set grid {}
        for {set step 0} {$step <= 155} {incr step} {
            set point [format %.2f [expr {0.2 + 0.02 * $step}]]
            lappend grid [cocap::table::triode $device $corner $temp $length 0 $point]
        }
        set grids($key) $grid
    }
    set position [expr {($vgs - 0.2) / 0.02}]
    if {$position < 0 || $position > 155} {
        error "pump: a switch's gate drive of [format %.3f $vgs] V is outside the triode table's 0.2 to 3.3 V" {} {COCAP RANGE vgs}
    }
    set index [expr {min(int($position), 154)}]
    set weight [expr {$position - $index}]
    set grid $grids($key)
    return [expr {[lindex $grid $index] + $weight * ([lindex $grid $index+1] - [lindex $grid $index])}]
}

# Gate capacitance per width at VGS, from the saturation table
proc cocap::pump::gate {device corner temp length vgs} {
    variable grids
    set key [list gate $device $corner $temp $length $vgs]
    if {![info exists grids($key)]} {
        set grids($key) [dict get [cocap::table::sat $device $corner $temp $length 0 vgs $vgs] cgg_w]
    }
    return $grids($key)
}

# ONE CASE
# The refresh nmos and the transfer pmos are driven by the other top plate,
# so both see about vin less the droop. The clock inverters swing the full
# vin. A few passes settle the droop and the gate drive together. Every
# switch of this topology has its source on its bulk: the refresh pair's
# p-well is on vin, the transfer pair's nwell on vout, so that each switch
# is looked up at a source-to-bulk voltage of zero. VIN, where given,
# takes the place of the case's supply.
proc cocap::pump::evaluate {design name {vin ""}} {
    variable cases
    variable leaves
    variable target
    set case [dict get $cases $name]
    dict with case {}
    if {$vin eq ""} {
        set vin [expr {$supply * [dict get $design vin]}]
    }
    set iout [dict get $design iload]
    set fclk [dict get $design fclk]
    set sizes [dict get $design sizes]
    set plate [dict get $leaves cocap_cmim_large plate]
    set unit [cocap::table::cmim $cap $plate]
    set cfly [expr {[dict get $sizes fly_units] * $unit}]
    set cout [expr {[dict get $sizes out_units] * $unit}]
    set strength [dict get $sizes strength]
    set inverter [dict get $leaves cocap_pump_inverter]
    set length [dict get $inverter length]

    # Clock inverter
    set nmos [ron nmos $corner $temp $length $vin]
    set pmos [ron pmos $corner $temp $length $vin]
    set inverter_n [expr {$nmos / ([dict get $inverter nmos_width] * $strength)}]
    set inverter_p [expr {$pmos / ([dict get $inverter pmos_width] * $strength)}]

    # Top-plate stray
    # Each top plate carries the gates of the other side's refresh nmos and
    # transfer pmos. Their charge is lost from the bottom plate's step. The
    # junctions are left out, as the tables hold no junction capacitance.
    set refresh_leaf [dict get $leaves cocap_pump_refresh]
    set transfer_leaf [dict get $leaves cocap_pump_transfer]
    set gate_n [gate nmos $corner $temp [dict get $refresh_leaf length] $vin]
    set gate_p [gate pmos $corner $temp [dict get $transfer_leaf length] $vin]
    set stray [expr {$strength * ($gate_n * [dict get $refresh_leaf width] + $gate_p * [dict get $transfer_leaf width])}]
    set lost [expr {$vin * $stray / ($cfly + $stray)}]

    set droop 0.0
    set transfer_p [expr {[ron pmos $corner $temp [dict get $transfer_leaf length] $vin] / ([dict get $transfer_leaf width] * $strength)}]
    set transfer [expr {$transfer_p + $inverter_p}]
    for {set pass 0} {$pass < [dict get $target passes]} {incr pass} {
        set drive [expr {$vin - $droop + $iout * $transfer}]
        if {$drive < 0.2} {
            error "pump at $name: the droop of [format %.3f $droop] V leaves the refresh switches [format %.3f $drive] V of drive, below the triode table" {} {COCAP PUMP collapse}
        }
        set refresh_n [expr {[ron nmos $corner $temp [dict get $refresh_leaf length] $drive] / ([dict get $refresh_leaf width] * $strength)}]
        set refresh [expr {$refresh_n + $inverter_n}]
        set model [steady $vin $iout $fclk $cfly $cout $refresh $transfer]

        # The droop equation
        set rout [expr {[dict get $model rssl] * [dict get $model shape]}]
        set share [expr {([dict get $model droop]) / [dict get $model stiff]}]
        set droop [expr {$iout * $rout * $share + $lost}]
    }
    return [dict create corner $corner temp $temp cap $cap vin $vin \
        cfly $cfly cout $cout refresh_n $refresh_n transfer_p $transfer_p \
        inverter_n $inverter_n inverter_p $inverter_p refresh $refresh transfer $transfer \
        rssl [dict get $model rssl] rout $rout share $share stray $stray lost $lost \
        droop $droop vout [expr {2 * $vin - $droop}] ripple [dict get $model ripple]]
}

proc cocap::pump::predict {design} {
    variable cases
    set result [dict create]
    foreach name [dict keys $cases] {
        dict set result $name [evaluate $design $name]
    }
    return $result
}

# TARGETS
# At each case at -vin the output less the droop's margin must reach
# -vout, and the ripple with the same margin must stay within -ripple.
# Gives the shortfalls in V, zero or below where met.
proc cocap::pump::shortfall {design} {
    variable cases
    variable target
    set margin [expr {1 + [dict get $target margin]}]
    set output -Inf
    set ripple -Inf
    dict for {name case} $cases {
        if {[dict get $case supply] != 1.0} {
            continue
        }
        # A pump whose droop leaves its switches no drive, or whose load
        # lifts a top plate past the triode table, falls short by vout
        try {
            set values [evaluate $design $name]
        } trap {COCAP PUMP collapse} {} {
            return [list [dict get $design vout] Inf]
        } trap {COCAP RANGE vgs} {} {
            return [list [dict get $design vout] Inf]
        }
        set output [expr {max($output, [dict get $design vout] - (2 * [dict get $values vin] - $margin * [dict get $values droop]))}]
        set ripple [expr {max($ripple, $margin * [dict get $values ripple] - [dict get $design ripple])}]
    }
    return [list $output $ripple]
}

# SEARCH
# For each switch strength and flying capacitance, the least output
# capacitance that meets the ripple. A larger Cout raises the mean droop a
# little, towards that into a stiff output, so the least Cout is also the
# best for vout. Of the designs that meet both targets the one with the
# fewest capacitor units is taken, then the fewest switch leaves. If none
# meets both, the design of least ripple shortfall that meets -vout is
# kept and the shortfall printed.
proc cocap::pump::choose {design} {
    variable target
    dict with target {}
    set best {}
    set fallback {}
    for {set strength 1} {$strength <= $strength_limit} {incr strength} {
        for {set fly 1} {$fly <= $fly_limit} {incr fly} {
            set trial [sized $design $strength $fly $out_limit]
            lassign [shortfall $trial] output ripple
            if {$output > 0} {
                continue
            }
            if {$ripple > 0} {
                set units [expr {2 * $fly + $out_limit}]
                if {$fallback eq "" || $ripple < [lindex $fallback 0]} {
                    set fallback [list $ripple $units $strength $fly $out_limit]
                }
                continue
            }

            # Least Cout by bisection
            set low 0
            set high $out_limit
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                lassign [shortfall [sized $design $strength $fly $middle]] output ripple
                if {$output <= 0 && $ripple <= 0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set units [expr {2 * $fly + $high}]
            if {$best eq "" || $units < [lindex $best 0]
                || ($units == [lindex $best 0] && $strength < [lindex $best 1])} {
                set best [list $units $strength $fly $high]
            }
        }
    }
    if {$best ne ""} {
        lassign $best - strength fly out
        return [dict create strength $strength fly $fly out $out met 1]
    }
    if {$fallback eq ""} {
        error "cocap::size pump: no design up to $fly_limit flying and $out_limit output units and $strength_limit switch leaves reaches [format %.3g [dict get $design vout]] V at [cocap::spice [dict get $design iload]]A with the droop's margin of [expr {round(100 * $margin)}] %" {} {COCAP SPEC}
    }
    lassign $fallback - - strength fly out
    return [dict create strength $strength fly $fly out $out met 0]
}

# A design with the given leaf counts
proc cocap::pump::sized {design strength fly out} {
    dict set design sizes [dict create strength $strength fly_units $fly out_units $out \
        stages [stages $strength]]
    return $design
}

# CLOCK CHAIN
# Inverter units per stage from the clock input to the bottom plate, each
# stage a quarter of the next and the first a single unit
proc cocap::pump::stages {last} {
    variable target
    set taper [dict get $target taper]
    set stages [list $last]
    while {[lindex $stages 0] > 1} {
        set stages [linsert $stages 0 [expr {([lindex $stages 0] + $taper - 1) / $taper}]]
    }
    return $stages
}

# SIZING
proc cocap::pump::size {args} {
    variable cases
    set options [cocap::options "cocap::size pump" $args {
        vin    {V ""}
        vout   {V ""}
        iload  {A ""}
        fclk   {Hz ""}
        ripple {V 30m}
        kit    {"" ihp-sg13g2}
        tables {"" ""}
        out    {"" ""}
    }]
    dict with options {}
    foreach name {vin vout iload fclk} {
        if {[set $name] eq ""} {
            error "cocap::size pump: -$name is required" {} {COCAP OPTION}
        }
    }
    foreach name {vin vout iload fclk ripple} {
        if {[set $name] <= 0} {
            error "cocap::size pump: -$name must be above zero" {} {COCAP OPTION}
        }
    }
    if {$vout >= 2 * $vin} {
        error "cocap::size pump: a doubler from [format %.3g $vin] V reaches less than [format %.3g [expr {2 * $vin}]] V, so -vout [format %.3g $vout] V is out of reach" {} {COCAP OPTION}
    }
    set highest [expr {$vin * [tcl::mathfunc::max {*}[lmap {name case} $cases {dict get $case supply}]]}]
    if {$highest > 3.3 + 1e-9} {
        error "cocap::size pump: -vin [format %.3g $vin] V rises to [format %.3g $highest] V at the high supply corner, past the 3.3 V of the hv devices and their tables" {} {COCAP OPTION}
    }
    if {$vout <= $vin} {
        error "cocap::size pump: -vout [format %.3g $vout] V is not above -vin [format %.3g $vin] V" {} {COCAP OPTION}
    }
    cocap::kit $kit
    if {$tables eq ""} {
        set tables [file join $cocap::root build gmid]
    }
    if {$out eq ""} {
        set out [file join $cocap::root build pump]
    }
    cocap::table::use [file normalize $tables]

    set design [dict create vin $vin vout $vout iload $iload fclk $fclk ripple $ripple]
    set choice [choose $design]
    set design [sized $design [dict get $choice strength] [dict get $choice fly] [dict get $choice out]]
    dict set design met [dict get $choice met]
    dict set design shortfall [shortfall $design]
    dict set design leaves [cocap::leaf_counts [instances [dict get $design sizes]]]
    set predictions [predict $design]
    set report [report $design $predictions]
    write $out $design $predictions $report
    puts $report
    return $design
}

# The command line that gives DESIGN
proc cocap::pump::command {design} {
    set words {cocap::size pump}
    foreach option {vin vout iload fclk ripple} {
        lappend words -$option [cocap::spice [dict get $design $option]]
    }
    return [join $words]
}

# INSTANCES
# The pump as a list of instances, each a name, a leaf and its pins. A
# switch of some strength is that many leaves side by side, and each
# capacitor that many large cap units.
proc cocap::pump::instances {sizes} {
    dict with sizes {}
    set list {}

    # Switches
    for {set index 1} {$index <= $strength} {incr index} {
        lappend list [list xrefresh$index cocap_pump_refresh {top_a top_b vin vss}]
    }
    for {set index 1} {$index <= $strength} {incr index} {
        lappend list [list xtransfer$index cocap_pump_transfer {top_a top_b vout}]
    }
    lappend list [list xprecharge cocap_pump_precharge {vin vout vss}]

    # Capacitors
    # The bottom plates face the clock drivers. Cout returns to vin, so that
    # it stands vout - vin and never 2 vin.
    for {set index 1} {$index <= $fly_units} {incr index} {
        lappend list [list xfly_a$index cocap_cmim_large {top_a bottom_a}]
        lappend list [list xfly_b$index cocap_cmim_large {top_b bottom_b}]
    }
    for {set index 1} {$index <= $out_units} {incr index} {
        lappend list [list xout$index cocap_cmim_large {vout vin}]
    }

    # Clock chains
    # Side b follows the clock through the chain and side a through one
    # more unit inverter, so that the bottom plates move in antiphase.
    lappend list [list xclock_invert cocap_pump_inverter {clock clock_b vin vss}]
    foreach side {a b} input {clock_b clock} {
        set node $input
        set count [llength $stages]
        for {set stage 1} {$stage <= $count} {incr stage} {
            set output [expr {$stage == $count ? "bottom_$side" : "drive_${side}_$stage"}]
            for {set index 1} {$index <= [lindex $stages $stage-1]} {incr index} {
                lappend list [list xdrive_${side}_${stage}_$index cocap_pump_inverter [list $node $output vin vss]]
            }
            set node $output
        }
    }
    return $list
}

proc cocap::pump::netlist {design} {
    variable ports
    cocap::subckt cocap_pump $ports [instances [dict get $design sizes]] [command $design]
}

# REPORT
proc cocap::pump::report {design predictions} {
    variable target
    set sizes [dict get $design sizes]
    set tt [dict get $predictions mos_tt]
    set lines [list [command $design] ""]

    lappend lines "SIZES AT MOS_TT"
    lappend lines [format "%-18s %-12s %s" Quantity Value Realisation]
    foreach {name value note} [list \
        Cfly "[cocap::spice [dict get $tt cfly]]F" "[dict get $sizes fly_units] large cap units per side" \
        Cout "[cocap::spice [dict get $tt cout]]F" "[dict get $sizes out_units] large cap units from vout to vin" \
        "refresh nmos" "[cocap::spice [dict get $tt refresh_n]]Ohm" "[dict get $sizes strength] refresh leaves, [expr {5 * [dict get $sizes strength]}]u / 0.45u a side" \
        "transfer pmos" "[cocap::spice [dict get $tt transfer_p]]Ohm" "[dict get $sizes strength] transfer leaves, [expr {20 * [dict get $sizes strength]}]u / 0.45u a side" \
        "clock inverter" "[cocap::spice [dict get $tt inverter_n]]Ohm" "[dict get $sizes strength] inverter units in the last stage, pmos [cocap::spice [dict get $tt inverter_p]]Ohm" \
        "clock chain" [join [dict get $sizes stages] -] "inverter units per stage, from the clock input" \
        "pre-charge" "1 leaf" "nmos from vin to vout, 5u / 0.45u"] {
        lappend lines [format "%-18s %-12s %s" $name $value $note]
    }
    lappend lines ""

    lappend lines "LEAVES"
    dict for {leaf count} [dict get $design leaves] {
        lappend lines [format "%-22s %5d" $leaf $count]
    }
    lappend lines ""

    lappend lines "PREDICTION AT [cocap::spice [dict get $design iload]]A"
    lappend lines [format "%-15s %-7s %4s %5s %3s %7s %7s %7s %7s %7s %6s %6s %7s %7s %7s %7s" \
        Case Process T vin C Cfly_pF Cout_pF R_ref R_tra Rssl share stray_mV droop_mV vout_V ripple_mV ratio]
    dict for {name p} $predictions {
        lappend lines [format "%-15s %-7s %4d %5.2f %3s %7.2f %7.2f %7.0f %7.0f %6.0f %6.3f %8.1f %8.1f %7.3f %9.1f %7.3f" \
            $name [dict get $p corner] [dict get $p temp] [dict get $p vin] [dict get $p cap] \
            [expr {1e12 * [dict get $p cfly]}] [expr {1e12 * [dict get $p cout]}] \
            [dict get $p refresh] [dict get $p transfer] [dict get $p rssl] [dict get $p share] \
            [expr {1e3 * [dict get $p lost]}] [expr {1e3 * [dict get $p droop]}] [dict get $p vout] \
            [expr {1e3 * [dict get $p ripple]}] [expr {4 * [dict get $design fclk] * [dict get $p transfer] * [dict get $p cfly]}]]
    }
    lappend lines "R_ref and R_tra are the refresh and transfer paths in Ohm, switch and clock inverter in series."
    lappend lines "share is the finite-Cout factor on Iload Rout, stray the loss to the top plates' gates."
    lappend lines "ratio is 4 fclk R_tra Cfly, the transfer's time constant over a quarter period."
    lassign [dict get $design shortfall] output ripple
    set margin [expr {round(100 * [dict get $target margin])}]
    if {[dict get $design met]} {
        lappend lines "targets met with a margin of $margin % on droop and ripple: vout [format %.1f [expr {-1e3 * $output}]] mV above, ripple [format %.1f [expr {-1e3 * $ripple}]] mV below"
    } else {
        lappend lines "shortfall: the ripple with a margin of $margin % is [format %.1f [expr {1e3 * $ripple}]] mV above [cocap::spice [dict get $design ripple]]V"
    }
    return [join $lines \n]
}

# OUTPUT
proc cocap::pump::write {folder design predictions report} {
    set command [command $design]
    set size "# Written by $command, do not edit\n"
    foreach name {vin vout iload fclk ripple} {
        append size "set size($name) [dict get $design $name]\n"
    }
    dict for {name value} [dict get $design sizes] {
        append size "set size($name) [list $value]\n"
    }
    dict for {leaf count} [dict get $design leaves] {
        append size "set count($leaf) $count\n"
    }
    set prediction "# Written by $command, do not edit\n"
    dict for {name values} $predictions {
        append prediction "set prediction($name) [list $values]\n"
    }
    set files [list size.tcl $size prediction.tcl $prediction report.txt $report\n \
        cocap_pump.spice [netlist $design]]
    cocap::write_files $folder $files
}

# LOAD TESTBENCH
# signoff runs the load bench as a command at each corner. This puts the
# deck behind signoff's header and netlist with the clock and load of the
# sizing run, writes the stress lines for every terminal pair of every
# device in that netlist, runs ngspice once and gives the figure lines.
# ENVIRONMENT holds the SIGNOFF_ variables.
namespace eval cocap::pump {
    # The settled cycles must agree within this, first half against second
    variable settled 2e-3
}

proc cocap::pump::bench {environment args} {
    set options [cocap::options "cocap::pump::bench" $args [list \
        deck   [list "" [file join $cocap::root benches load.sp]] \
        size   [list "" [file join $cocap::root build pump size.tcl]] \
        tables [list "" [file join $cocap::root build gmid]]]]
    dict with options {}
    cocap::bench_inputs load $environment \
        {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} [list $deck $size]
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict [dict get $environment $name]]} {
            error "load bench: $name is '[dict get $environment $name]', not a number" {} {COCAP BENCH}
        }
    }
    set folder [dict get $environment SIGNOFF_DIR]
    set vin [dict get $environment SIGNOFF_VDD]
    set sizes [cocap::trim::read_array $size size]
    foreach name {vin vout iload fclk ripple strength fly_units out_units} {
        if {![dict exists $sizes $name] || ![string is double -strict [dict get $sizes $name]]} {
            error "load bench: $size gives no number size($name)" {} {COCAP BENCH}
        }
    }

    # Prediction
    # The tool's model for the sizes of the sizing run, at the run's corner
    # and supply, with the passives of the tool's case of that corner
    cocap::table::use [file normalize $tables]
    set design [dict create]
    foreach name {vin vout iload fclk ripple} {
        dict set design $name [dict get $sizes $name]
    }
    set design [sized $design [dict get $sizes strength] [dict get $sizes fly_units] [dict get $sizes out_units]]
    set expected [evaluate $design [corner_case [dict get $environment SIGNOFF_CORNER] \
        [dict get $environment SIGNOFF_TEMP]] $vin]

    # Deck and instance
    set lines [split [cocap::read_text $deck] \n]
    set instance [lsearch -inline -regexp $lines {^xdut\s}]
    if {$instance eq ""} {
        error "load bench: $deck has no xdut line" {} {COCAP BENCH}
    }
    set words [regexp -all -inline {\S+} [string tolower $instance]]
    set pins [lrange $words 1 end-1]
    set top [lindex $words end]

    # Stress lines
    set netlist [cocap::stress::read [dict get $environment SIGNOFF_NETLIST]]
    set devices [cocap::stress::devices $netlist $top xdut $pins]
    set pairs [cocap::stress::pairs $devices]
    if {![dict size $pairs]} {
        error "load bench: the netlist of $top has no device with two terminals on different nets" {} {COCAP BENCH}
    }
    foreach run {load idle} {
        set text "*ng_script\n* Written by cocap::pump::bench\n.control\n"
        append text [join [cocap::stress::control $pairs $run stress.txt] \n]\n.endc\n
        cocap::write_text [file join $folder stress_$run.ngspice] $text
    }
    set fclk [dict get $sizes fclk]
    cocap::write_text [file join $folder load_start.ngspice] \
        "*ng_script\n* Written by cocap::pump::bench\n.control\nlet fclk = $fclk\n.endc\n"
    file delete [file join $folder stress.txt] [file join $folder load_cycles.txt]

    # One ngspice run
    set log [cocap::run_deck load $folder $deck $environment \
        [list ".param fclk=[format %.6g $fclk] load=[format %.6g [dict get $sizes iload]]"]]
    set errors [lsearch -all -inline -regexp [split [cocap::read_text $log] \n] {(?i)error}]
    if {[llength $errors]} {
        error "load bench: ngspice reported [lindex $errors 0], see $log" {} {COCAP BENCH}
    }

    # Figures
    set cycles [read_cycles [file join $folder load_cycles.txt]]
    set predicted [dict get $expected droop]
    set values [cocap::stress::read_log [file join $folder stress.txt] $pairs]
    lassign [cocap::stress::worst $values $pairs] stress run pair owners
    set figures [figures $cycles $vin $predicted $stress]

    # What the figures leave out
    set idle [dict get $cycles idle means]
    set text "droop_v [format %.6g [dict get $figures droop_v]]\npredicted_droop_v [format %.6g $predicted]\n"
    append text "idle_v [format %.6g [expr {[tcl::mathop::+ {*}$idle] / double([llength $idle])}]]\n"
    append text "stress_pair $run [join $pair { }] [lindex $owners 0]\n"
    cocap::write_text [file join $folder load_figures.txt] $text

    set printed {}
    foreach name {vout_v ripple_mv droop_error_pct stress_v} {
        lappend printed "$name = [format %.6g [dict get $figures $name]]"
    }
    return [join $printed \n]
}

# FIGURES
# From the cycles of both runs, the supply VIN, the predicted droop and the
# worst stress. Both runs must have settled, the last five periods against
# the five before them.
proc cocap::pump::figures {cycles vin predicted stress} {
    variable settled
    foreach run {load idle} {
        set means [dict get $cycles $run means]
        set early [expr {([tcl::mathop::+ {*}[lrange $means 0 4]]) / 5.0}]
        set late [expr {([tcl::mathop::+ {*}[lrange $means 5 9]]) / 5.0}]
        if {abs($late - $early) > $settled} {
            error "load bench: the $run run has not settled, its last five periods average [format %.4f $late] V against [format %.4f $early] V before" {} {COCAP BENCH}
        }
    }
    set means [dict get $cycles load means]
    set mean [expr {[tcl::mathop::+ {*}$means] / double([llength $means])}]
    set droop [expr {2 * $vin - $mean}]
    lassign [dict get $cycles load swing] high low
    return [dict create \
        vout_v [tcl::mathfunc::min {*}$means] \
        ripple_mv [expr {1e3 * ($high - $low)}] \
        droop_error_pct [expr {100.0 * ($droop - $predicted) / $predicted}] \
        stress_v $stress \
        droop_v $droop]
}

# The tool's locked case of CORNER, which must be at TEMP
proc cocap::pump::corner_case {corner temp} {
    variable cases
    dict for {name case} $cases {
        if {[dict get $case locked] && [dict get $case corner] eq $corner} {
            if {abs([dict get $case temp] - $temp) > 0.5} {
                error "load bench: the tool's case $name is at [dict get $case temp] C, the run at $temp C" {} {COCAP BENCH}
            }
            return $name
        }
    }
    error "load bench: the tool has no locked case of the corner '$corner'" {} {COCAP BENCH}
}

# SETTLED CYCLES FILE
# Ten lines cycle RUN INDEX MEAN and one line swing RUN HIGH LOW for each of
# the two runs. Gives RUN -> means and swing.
proc cocap::pump::read_cycles {path} {
    if {![file isfile $path]} {
        error "load bench: $path is missing, ngspice measured no cycle" {} {COCAP BENCH}
    }
    set result [dict create]
    set number 0
    foreach line [split [cocap::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        lassign $words kind run
        if {$run ni {load idle}} {
            error "load bench: $path line $number names no run load or idle: $line" {} {COCAP BENCH}
        }
        set numbers [lrange $words 2 end]
        foreach value $numbers {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "load bench: $path line $number holds '$value', not a number" {} {COCAP BENCH}
            }
        }
        if {$kind eq "cycle" && [llength $numbers] == 2} {
            lassign $numbers index mean
            if {$index != [llength [dict_value $result $run means]]} {
                error "load bench: $path line $number is cycle $index of $run out of order" {} {COCAP BENCH}
            }
            dict set result $run means [list {*}[dict_value $result $run means] $mean]
        } elseif {$kind eq "swing" && [llength $numbers] == 2} {
            if {[dict exists $result $run swing]} {
                error "load bench: $path line $number gives the swing of $run twice" {} {COCAP BENCH}
            }
            dict set result $run swing $numbers
        } else {
            error "load bench: $path line $number is neither a cycle nor a swing line: $line" {} {COCAP BENCH}
        }
    }
    foreach run {load idle} {
        if {[llength [dict_value $result $run means]] != 10 || ![dict exists $result $run swing]} {
            error "load bench: $path does not hold ten cycles and a swing of the $run run" {} {COCAP BENCH}
        }
    }
    return $result
}

proc cocap::pump::dict_value {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return {}
}

