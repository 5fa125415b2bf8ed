package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

cocap::table::use [file join $root build gmid]
set out [scratch netlist]
set status [catch {
    cocap::size frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u -out $out
} design]
namespace eval built {
    variable size
    variable count
    catch {source [file join $::out size.tcl]}
}

# READ A NETLIST
# Returns a dict of subcircuit name to {ports instances}, each instance a
# list of name, pins and leaf. Continuation lines and m= are refused.
proc subcircuits {text} {
    set result [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match +* $line]} {
            error "continuation line: $line"
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set result $current [list [lrange $words 2 end] {}]
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "instance outside a subcircuit: $line"
                }
                set last [lindex [lsearch -all -not -glob $words *=*] end]
                if {$last < [llength $words] - 1 && [string match cocap_* [lindex $words $last]]} {
                    error "parameter on an own subcircuit: $line"
                }
                set ports [lindex [dict get $result $current] 0]
                set instances [lindex [dict get $result $current] 1]
                lappend instances [list [lindex $words 0] [lrange $words 1 $last-1] [lindex $words $last]]
                dict set result $current [list $ports $instances]
            }
            default {
                error "not a line of a cell netlist: $line"
            }
        }
    }
    return $result
}

proc leaves {} {
    set result [dict create]
    foreach path [glob [file join $::root cells cocap_*.spice]] {
        if {[file tail $path] ne "cocap_frontend.spice"} {
            set result [dict merge $result [subcircuits [read_binary $path]]]
        }
    }
    return $result
}

set block [dict get [subcircuits [read_binary [file join $out cocap_frontend.spice]]] cocap_frontend]
lassign $block ports instances

# PORTS AND LEAVES
test netlist-written "the nominal run writes the block netlist" -body {
    list $status [file exists [file join $out cocap_frontend.spice]]
} -result {0 1}

test netlist-title "the title line says that the tool wrote the file" -body {
    string match "* cocap_frontend, written by cocap::size frontend -cm 1p*do not edit" \
        [lindex [split [read_binary [file join $out cocap_frontend.spice]] \n] 0]
} -result 1

test netlist-ports "the ports are the plan's, in its order" -body {
    set ports
} -result {vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0}

test netlist-leaves "every instance is a leaf cell with its own number of pins" -body {
    set leaves [leaves]
    set wrong {}
    foreach instance $instances {
        lassign $instance name pins leaf
        if {![dict exists $leaves $leaf]
            || [llength $pins] != [llength [lindex [dict get $leaves $leaf] 0]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test netlist-counts "the leaf counts in size.tcl are those of the netlist" -body {
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [lindex $instance 2]
    }
    set differ {}
    foreach leaf [lsort [array names built::count]] {
        if {![dict exists $counts $leaf] || [dict get $counts $leaf] != $built::count($leaf)} {
            lappend differ $leaf
        }
    }
    list $differ [lsort [dict keys $counts]]
} -result {{} {cocap_cmim_large cocap_cmim_unit cocap_hv_pair cocap_mirror cocap_mirror_p cocap_rppd_segment cocap_switch}}

# CONNECTIVITY
# A net that reaches one pin only floats, unless it is a port
test netlist-no-floating-net "every inner net reaches two pins or more" -body {
    set reach [dict create]
    foreach instance $instances {
        foreach pin [lindex $instance 1] {
            dict incr reach $pin
        }
    }
    set floating {}
    dict for {net pins} $reach {
        if {$pins < 2 && $net ni $ports} {
            lappend floating $net
        }
    }
    set unused [lmap port $ports {expr {[dict exists $reach $port] ? [continue] : $port}}]
    list $floating $unused
} -result {{} {}}

# A net that reaches only capacitor plates has no DC operating point
test netlist-dc-path "every inner net reaches a pin of a leaf other than a capacitor" -body {
    set conducting [dict create]
    foreach instance $instances {
        lassign $instance name pins leaf
        if {![string match cocap_cmim_* $leaf]} {
            foreach pin $pins {
                dict set conducting $pin 1
            }
        }
    }
    set floating {}
    foreach instance $instances {
        foreach pin [lindex $instance 1] {
            if {![dict exists $conducting $pin] && $pin ni $ports && $pin ni $floating} {
                lappend floating $pin
            }
        }
    }
    set floating
} -result {}

test netlist-chains "Rf, Rb and the reference resistor are unbroken chains of the sized length" -body {
    set lengths {}
    foreach {prefix from to} {xrb bias_x vss xrf_p outm sense xrf_m outp reference_input xrref reference reference_diode} {
        set links [dict create]
        foreach instance $instances {
            if {[regexp "^$prefix\\d+\$" [lindex $instance 0]]} {
                lassign [lindex $instance 1] a b
                dict lappend links $a $b
            }
        }
        set node $from
        set steps 0
        while {$node ne $to && [dict exists $links $node] && $steps < 1000} {
            set node [lindex [dict get $links $node] 0]
            incr steps
        }
        lappend lengths [expr {$node eq $to ? $steps : "broken"}]
    }
    set lengths
} -result [list $built::size(rb_segments) $built::size(rf_segments) $built::size(rf_segments) $built::size(reference_segments)]

test netlist-bank "bank bit b holds 2^b unit caps on its own plate" -body {
    set units [dict create]
    foreach instance $instances {
        if {[regexp {^xbank(\d)_\d+$} [lindex $instance 0]]} {
            dict incr units [lindex $instance 1 1]
        }
    }
    lsort -stride 2 $units
} -result {bank0 1 bank1 2 bank2 4 bank3 8 bank4 16}

test netlist-feedback-sense "Rf and Cd return each output to the input of the other sign" -body {
    set pairs {}
    foreach instance $instances {
        if {[regexp {^x(rf|cd)_[pm]1$} [lindex $instance 0]]} {
            lappend pairs [lindex $instance 0] [lrange [lindex $instance 1] 0 1]
        }
    }
    lsort -stride 2 $pairs
} -result {xcd_m1 {reference_input outp} xcd_p1 {sense outm} xrf_m1 {outp rf_m_1} xrf_p1 {outm rf_p_1}}

# RESET
# The outputs are shorted in reset, which leaves the OTA without feedback.
# Its offset would then drive the first stage to one rail, so a second
# switch on rst holds the first stage's outputs together.
test netlist-reset-first-stage "in reset one switch joins the outputs and one the first stage's outputs" -body {
    set joined {}
    foreach instance $instances {
        lassign $instance name pins leaf
        if {$leaf eq "cocap_switch" && [lrange $pins 2 3] eq {rst rst_b}} {
            set pair [lsort [lrange $pins 0 1]]
            if {$pair in {{outm outp} {first_m first_p}}} {
                lappend joined $name $pair
            }
        }
    }
    lsort -stride 2 $joined
} -result {xreset_first {first_m first_p} xreset_output {outm outp}}

# OFFSET-CRITICAL PAIRS
# Each sink and the loop's diode is a stack of mirror units from its top
# net to vss, every unit on loop_gate with both sides on one drain.
test netlist-sink-stacks "the sinks and the loop's diode are stacks of the sized height" -body {
    set heights {}
    foreach {prefix top} {xsink_sense sense xsink_reference reference_input xloop_diode loop_gate} {
        set links [dict create]
        foreach instance $instances {
            lassign $instance name pins leaf
            if {[regexp "^${prefix}_\\d+\$" $name] && $leaf eq "cocap_mirror"} {
                lassign $pins da db gate source
                if {$da eq $db && $gate eq "loop_gate"} {
                    dict lappend links $da $source
                }
            }
        }
        set node $top
        set steps 0
        while {$node ne "vss" && [dict exists $links $node] && $steps < 100} {
            set node [lindex [dict get $links $node] 0]
            incr steps
        }
        lappend heights [expr {$node eq "vss" ? $steps : "broken"}]
    }
    set heights
} -result [lrepeat 3 $built::size(sink_stack)]

test netlist-parallel "the pair leaves, load units and CMFB diode units come in the sized numbers" -body {
    set found [dict create xpair 0 xload 0 xcmfb_diode 0]
    foreach instance $instances {
        if {[regexp {^(xpair|xload|xcmfb_diode)\d+$} [lindex $instance 0] - prefix]} {
            dict incr found $prefix
        }
    }
    dict values $found
} -result [list $built::size(pair_units) $built::size(load_units) $built::size(load_units)]

test netlist-half-unit "a half unit of Cr0 is two units in series between the input and the drive node" -body {
    set sizes [dict replace [dict get $design sizes] fixed_units 30.5]
    set half [lsearch -all -inline -glob [cocap::frontend::instances $sizes] {xcr_half*}]
    set whole [llength [lsearch -all -inline -regexp [cocap::frontend::instances $sizes] {^xcr\d+ }]]
    list $whole [lmap instance $half {lindex $instance 2}]
} -result {30 {{reference_input cr_half} {cr_half drive} {cr_half vss rst rst_b vdd vss}}}

# REFERENCE FEED
test netlist-reference-sides "the reference feed is the current that returns 2 Cm V1 within half the reset phase" -body {
    # 2 x 1 pF x 1.2 V / (Ibias x 0.25 us)
    set needed [expr {2 * 1e-12 * 1.2 / ($built::size(ibias) * 0.25e-6)}]
    list [format %.2f $needed] $built::size(reference_sides)
} -result {2.41 3}

test netlist-preset-follower "the preset switches hang on the follower, whose diode carries the whole feed into the reference" -body {
    set pins [dict create]
    foreach instance $instances {
        lassign $instance name nets leaf
        if {[regexp {^(xpreset_sense|xpreset_reference|xfollower_diode|xfollower|xfollower_bias\d+)$} $name]} {
            dict set pins $name $nets
        }
    }
    set feed 0
    foreach instance $instances {
        lassign $instance name nets leaf
        if {[string match xsource* $name]} {
            incr feed [llength [lsearch -all [lrange $nets 0 1] preset_gate]]
        }
    }
    list [lindex [dict get $pins xpreset_sense] 1] [lindex [dict get $pins xpreset_reference] 1] \
        [dict get $pins xfollower_diode] [dict get $pins xfollower] \
        [llength [lsearch -all [dict keys $pins] xfollower_bias*]] [dict get $pins xfollower_bias1] \
        [expr {$feed == $built::size(reference_sides)}]
} -result {preset preset {preset_gate preset_gate preset_gate reference vss} {vdd vdd preset_gate preset vss} 2 {preset preset reference_diode vss vss} 1}

# BAD INPUTS
test netlist-reader-parameter "the reader refuses m= on an own subcircuit" -body {
    subcircuits ".subckt top a b\nx1 a b cocap_mirror m=2\n.ends"
} -returnCodes error -result "parameter on an own subcircuit: x1 a b cocap_mirror m=2"

test netlist-reader-garbled "the reader refuses a line that is no instance" -body {
    subcircuits ".subckt top a b\nr1 a b 1k\n.ends"
} -returnCodes error -result "not a line of a cell netlist: r1 a b 1k"

test netlist-odd-sides "an odd number of pbias sides leaves one spare side on vdd, not counted" -body {
    set sizes [dict replace [dict get $design sizes] reference_sides 2]
    set spare [lsearch -all -inline -index 1 [cocap::frontend::instances $sizes] cocap_mirror_p]
    set last [lindex [lsearch -all -inline -glob $spare {xsource*}] end]
    list [lrange [lindex $last 2] 0 1] [expr {[cocap::frontend::pbias_sides $sizes]
        == [cocap::frontend::pbias_sides [dict get $design sizes]] - 1}]
} -result {{outm vdd} 1}

cleanupTests
