# INSTANCES
# The block as a list of instances, each a name, a leaf and its pins in the
# leaf's port order. A transistor is a number of leaf units, a resistor a
# chain of segments and a capacitor a number of units side by side, so no
# instance carries m=.
proc cocap::frontend::instances {sizes} {
    dict with sizes {}
    set list {}

    # Bias core
    # M1 holds its Vgs across Rb and M2 follows it, so that Ibias = Vgs / Rb.
    # The start-up stack of two diodes from pbias to M1's drain conducts
    # only while pbias sits near vdd, that is while the core carries no
    # current. One diode leaked 4 % of Ibias at mos_ff.
    lappend list [list xcore_mirror cocap_mirror_p {pbias bias_y pbias vdd vdd}]
    for {set index 1} {$index <= ($m1_sides + 1) / 2} {incr index} {
        set second [expr {2 * $index <= $m1_sides ? "bias_y" : "vss"}]
        lappend list [list xcore_m1_$index cocap_mirror [list bias_y $second bias_x vss vss]]
    }
    lappend list [list xcore_m2 cocap_mirror {pbias pbias bias_y bias_x vss}]
    lappend list [list xcore_startup1 cocap_mirror {pbias pbias pbias startup vss}]
    lappend list [list xcore_startup2 cocap_mirror {startup startup startup bias_y vss}]
    lappend list {*}[chain xrb bias_x vss $rb_segments rb]

    # pmos current sources
    # Every source is one side of a mirror_p unit on pbias at Ibias. The
    # sides are paired into units in the order listed.
    set sides {nbias}
    for {set index 0} {$index < $reference_sides} {incr index} {
        lappend sides preset_gate
    }
    for {set index 0} {$index < $charging_sides} {incr index} {
        lappend sides charging
    }
    lappend sides tail cmfb_tail_p cmfb_tail_m loop_tail
    for {set index 0} {$index < $second_sides} {incr index} {
        lappend sides outp outm
    }
    if {[llength $sides] % 2} {
        lappend sides vdd
    }
    set unit 0
    foreach {first second} $sides {
        lappend list [list xsource[incr unit] cocap_mirror_p [list $first $second pbias vdd vdd]]
    }

    # Charging source cascode
    # The cascode gates sit on the common-mode reference, which keeps both
    # devices in saturation up to a V1 of about the reference plus one Vth.
    for {set index 1} {$index <= ($charging_sides + 1) / 2} {incr index} {
        lappend list [list xcascode$index cocap_mirror_p {drive drive reference charging vdd}]
    }

    # nmos bias and common-mode reference
    lappend list [list xnbias1 cocap_mirror {nbias nbias nbias vss vss}]
    lappend list [list xnbias2 cocap_mirror {nbias nbias nbias vss vss}]
    lappend list {*}[chain xrref reference reference_diode $reference_segments rref]
    for {set index 1} {$index <= $reference_sides} {incr index} {
        lappend list [list xreference$index cocap_mirror {reference_diode reference_diode reference_diode vss vss}]
    }

    # Preset follower
    # The feed reaches the reference through a diode unit, and a follower
    # unit on that diode's gate drives the preset switches. Tied to the
    # reference itself, the inputs would return the charge that they lose
    # when V1 falls, and the sinks' current, through the rppd chain, which
    # at mos_ss does not recover within the reset. The bias units copy the
    # reference diode, one Ibias each.
    lappend list [list xfollower_diode cocap_mirror {preset_gate preset_gate preset_gate reference vss}]
    lappend list [list xfollower cocap_mirror {vdd vdd preset_gate preset vss}]
    for {set index 1} {$index <= $follower_bias_units} {incr index} {
        lappend list [list xfollower_bias$index cocap_mirror {preset preset reference_diode vss vss}]
    }

    # OTA first stage
    # Pair leaves and load units in parallel cut the input offset. The CMFB
    # diode grows with the loads, so that each load side still carries half
    # the tail.
    for {set index 1} {$index <= $pair_units} {incr index} {
        lappend list [list xpair$index cocap_hv_pair {sense reference_input first_p first_m tail vdd vss}]
    }
    for {set index 1} {$index <= $load_units} {incr index} {
        lappend list [list xload$index cocap_mirror {first_p first_m cmfb vss vss}]
    }
    for {set index 1} {$index <= $cc_units} {incr index} {
        lappend list [list xcc_p$index cocap_cmim_unit {first_p outp}]
        lappend list [list xcc_m$index cocap_cmim_unit {first_m outm}]
    }

    # OTA second stage
    for {set index 1} {$index <= $second_units} {incr index} {
        lappend list [list xdriver_p$index cocap_mirror {outp outp first_p vss vss}]
        lappend list [list xdriver_m$index cocap_mirror {outm outm first_m vss vss}]
    }

    # Output common-mode feedback
    # Each pair compares one output with the reference. The output sides
    # feed the diode that sets the first-stage loads, so a high output
    # common mode lowers the loads' current and raises the drivers' gates.
    lappend list [list xcmfb_p cocap_hv_pair {outp reference cmfb vss cmfb_tail_p vdd vss}]
    lappend list [list xcmfb_m cocap_hv_pair {outm reference cmfb vss cmfb_tail_m vdd vss}]
    for {set index 1} {$index <= $load_units} {incr index} {
        lappend list [list xcmfb_diode$index cocap_mirror {cmfb cmfb cmfb vss vss}]
    }

    # Input common-mode loop
    # The reference half of the sensing amplifier drains into the loop's
    # diode, less a bleed of a quarter of Ibias. The sinks copy the diode
    # one to one into the two inputs. The diode and each sink are stacks of
    # mirror units in series, both sides of a unit in parallel, because the
    # sinks' mismatch reaches the output through Rf and falls with the
    # stack's length.
    lappend list [list xloop_sense cocap_hv_pair {sense reference_input vss vss loop_tail vdd vss}]
    lappend list [list xloop_reference cocap_hv_pair {reference reference loop_gate loop_gate loop_tail vdd vss}]
    lappend list {*}[stack xloop_diode loop_gate $sink_stack]
    lappend list [list xloop_bleed cocap_mirror {loop_gate vss nbias vss vss}]
    lappend list {*}[stack xsink_sense sense $sink_stack]
    lappend list {*}[stack xsink_reference reference_input $sink_stack]

    # Feedback
    lappend list {*}[chain xrf_p outm sense $rf_segments rf_p]
    lappend list {*}[chain xrf_m outp reference_input $rf_segments rf_m]
    for {set index 1} {$index <= $cd_units} {incr index} {
        lappend list [list xcd_p$index cocap_cmim_unit {sense outm}]
        lappend list [list xcd_m$index cocap_cmim_unit {reference_input outp}]
    }

    # Drive node
    # The bottom plates, which carry the substrate stray, face the drive
    # node and vss so that the inputs see as little of it as possible.
    for {set index 1} {$index <= $large_count} {incr index} {
        lappend list [list xcl$index cocap_cmim_large {drive vss}]
    }
    for {set index 1} {$index <= $fixed_units} {incr index} {
        lappend list [list xcr$index cocap_cmim_unit {reference_input drive}]
    }
    # Half unit
    # The node between the two units has no DC path, which leaves the
    # operating point singular. A switch returns it to vss in reset, as
    # the drive node is, so that it starts each ramp where V1 does.
    if {$fixed_units != floor($fixed_units)} {
        lappend list [list xcr_half1 cocap_cmim_unit {reference_input cr_half}]
        lappend list [list xcr_half2 cocap_cmim_unit {cr_half drive}]
        lappend list [list xcr_half_reset cocap_switch {cr_half vss rst rst_b vdd vss}]
    }

    # Trim bank
    # A set bit joins its plate to V1, a clear bit returns it to vss.
    for {set bit 0} {$bit < $bits} {incr bit} {
        for {set index 1} {$index <= (1 << $bit)} {incr index} {
            lappend list [list xbank${bit}_$index cocap_cmim_unit [list reference_input bank$bit]]
        }
        lappend list [list xbank${bit}_set cocap_switch [list drive bank$bit trim$bit trim${bit}_b vdd vss]]
        lappend list [list xbank${bit}_clear cocap_switch [list bank$bit vss trim${bit}_b trim$bit vdd vss]]
    }

    # Reset
    lappend list [list xreset_drive cocap_switch {drive vss rst rst_b vdd vss}]
    lappend list [list xreset_output cocap_switch {outp outm rst rst_b vdd vss}]
    # The shorted outputs leave the OTA without feedback in reset, and its
    # offset then drives the first stage to one rail. This switch holds
    # the first stage's outputs together, so that the OTA leaves reset
    # balanced instead of recovering during the measurement.
    lappend list [list xreset_first cocap_switch {first_p first_m rst rst_b vdd vss}]
    lappend list [list xpreset_sense cocap_switch {sense preset rst rst_b vdd vss}]
    lappend list [list xpreset_reference cocap_switch {reference_input preset rst rst_b vdd vss}]

    # Inverters
    set inputs {rst}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend inputs trim$bit
    }
    foreach input $inputs {
        lappend list [list xinvert_${input}_n cocap_mirror [list ${input}_b ${input}_b $input vss vss]]
        lappend list [list xinvert_${input}_p cocap_mirror_p [list ${input}_b ${input}_b $input vdd vdd]]
    }
    return $list
}

# A chain of COUNT rppd segments from FROM to TO
proc cocap::frontend::chain {prefix from to count net} {
    set list {}
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${net}_$index"}]
        lappend list [list $prefix$index cocap_rppd_segment [list $node $next vss]]
        set node $next
    }
    return $list
}

# A stack of COUNT nmos mirror units from TOP to vss on the loop's gate
proc cocap::frontend::stack {prefix top count} {
    set list {}
    set node $top
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? "vss" : "[string range $prefix 1 end]_$index"}]
        lappend list [list ${prefix}_$index cocap_mirror [list $node $node loop_gate $next vss]]
        set node $next
    }
    return $list
}

# LEAF COUNTS
proc cocap::frontend::count {sizes} {
    cocap::leaf_counts [instances $sizes]
}

# The pmos sides on pbias that carry Ibias from vdd, the bias core's two
# included and spare sides on vdd left out
proc cocap::frontend::pbias_sides {sizes} {
    set count 0
    foreach instance [instances $sizes] {
        lassign $instance name leaf pins
        lassign $pins first second gate source
        if {$leaf eq "cocap_mirror_p" && $gate eq "pbias" && $source eq "vdd"} {
            incr count [expr {($first ne "vdd") + ($second ne "vdd")}]
        }
    }
    return $count
}

# NETLIST
proc cocap::frontend::netlist {design} {
    variable ports
    cocap::subckt cocap_frontend $ports [instances [dict get $design sizes]] [command $design]
}
