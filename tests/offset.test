package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root tool]
package require cocap

set tables [file join $root build gmid]
set cases [file join $root tests cases]
cocap::table::use $tables

# NOMINAL RUN
set nominal [scratch offset_nominal]
set nominal_status [catch {
    cocap::size frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u -out $nominal
} design]
namespace eval result {
    variable size
    variable prediction
    variable sigma
    catch {
        source [file join $::nominal size.tcl]
        source [file join $::nominal prediction.tcl]
        source [file join $::nominal offset.tcl]
    }
}

# A table folder with every table of build/gmid linked in, and the
# mismatch table of mos_tt replaced by LINES, or left out without them
proc mismatch_folder {name lines} {
    set folder [scratch $name]
    foreach table [glob -tails -directory $::tables *.sat *.tri passives.tbl mismatch_*.tbl] {
        file link -symbolic [file join $folder $table] [file join $::tables $table]
    }
    file delete [file join $folder mismatch_mos_tt.tbl]
    if {[llength $lines]} {
        write_lines [file join $folder mismatch_mos_tt.tbl] $lines
    }
    return $folder
}

proc size_error {folder} {
    set out [scratch offset_out]
    set code [catch {cocap::size frontend -tables $folder -out $out} message options]
    cocap::table::use $::tables
    list [lrange [dict get $options -errorcode] 0 1] $message [glob -nocomplain -tails -directory $out *]
}

# NOMINAL DESIGN
test offset-written "the nominal run writes the sigma of every case at the five baselines" -body {
    list $nominal_status [llength [array names result::sigma]] \
        [lsort [lmap key [array names result::sigma mos_tt,*] {lindex [split $key ,] 1}]]
} -result {0 45 {0.8p 0.9p 1.1p 1.2p 1p}}

test offset-room "three sigma of offset stay inside the bank at both ends of every case" -body {
    set short {}
    foreach name [array names result::prediction] {
        set unit [dict get $result::prediction($name) unit]
        set bottom [expr {0.8e-12 - $result::size(fixed_units) * $unit - 3 * $result::sigma($name,0.8p)}]
        set top [expr {($result::size(fixed_units) + 31) * $unit - 1.2e-12 - 3 * $result::sigma($name,1.2p)}]
        if {$bottom < 0 || $top < 0} {
            lappend short $name
        }
    }
    set short
} -result {}

test offset-sink-hand "the sinks' share is their current mismatch times Cm" -body {
    # The loop sets each sink to Ib Cm / a, and Rf carries their
    # difference to the output, whose slope is Rf Ib / a per F of Cm. The
    # sinks' sigma in F is then sigma_i Ib Cm / a times a / Ib, which is
    # sigma_i times Cm.
    set tt $result::prediction(mos_tt)
    set a [expr {[dict get $tt a] - 2e-12 + 1.6e-12}]
    set sink [expr {[dict get $tt ib] * 0.8e-12 / $a}]
    set sigma_i [dict get [cocap::offset::mismatch mos_tt 27 sink $result::size(sink_stack) $sink] sigma_i]
    set counts [dict create sink_stack $result::size(sink_stack) load_units $result::size(load_units) pair_units $result::size(pair_units)]
    set share [dict get [cocap::offset::contributors $tt $counts 0.8e-12] "input sinks"]
    expr {abs($share / ($sigma_i * 0.8e-12) - 1) < 0.01}
} -result 1

test offset-pair-hand "the OTA pair's share is its offset over the slope Rf Ib / a" -body {
    set tt $result::prediction(mos_tt)
    set pairs $result::size(pair_units)
    set sigma_v [dict get [cocap::offset::mismatch mos_tt 27 pair 1 [expr {[dict get $tt ibias] / 2 / $pairs}]] sigma_v]
    set hand [expr {$sigma_v / sqrt($pairs) * [dict get $tt a] / ([dict get $tt rf] * [dict get $tt ib])}]
    set counts [dict create sink_stack $result::size(sink_stack) load_units $result::size(load_units) pair_units $pairs]
    set share [dict get [cocap::offset::contributors $tt $counts 1e-12] "OTA pair"]
    expr {abs($share / $hand - 1) < 0.01}
} -result 1

test offset-report "the report holds the OFFSET and ROOM tables" -body {
    set report [read_binary [file join $nominal report.txt]]
    list [regexp -line {^OFFSET \(sigma in fF of Cm\)$} $report] \
        [regexp -line {^input sinks +[0-9.]+} $report] \
        [regexp -line {^ROOM } $report] \
        [regexp -line {^least room: [0-9.]+ fF at } $report]
} -result {1 1 1 1}

# ROOM AND CENTRE
# Two cases with units of 20 and 25 fF and Cr0 of 30 units. The bottom room
# of 0.8 pF at the 25 fF case is 800 - 750 = 50 fF less three sigma, and
# the top room of 1.2 pF at the 20 fF case is 61 * 20 - 1200 = 20 fF less
# three sigma.
proc two_cases {first second} {
    set predictions [dict create]
    foreach {name unit} [list $first 25e-15 $second 20e-15] {
        dict set predictions $name [dict create unit $unit]
    }
    return $predictions
}

proc sigma_of {predictions low high} {
    set sigma [dict create]
    dict for {name -} $predictions {
        dict set sigma $name 0.8e-12 $low
        dict set sigma $name 1.2e-12 $high
    }
    return $sigma
}

test room-inside "a bottom room 0.01 fF inside three sigma is left positive" -body {
    set predictions [two_cases wide narrow]
    set room [cocap::offset::room $predictions [sigma_of $predictions [expr {(50e-15 - 0.01e-15) / 3}] 1e-15] 30 31 0.8e-12 1.2e-12]
    format %.3f [expr {1e15 * [dict get $room wide bottom]}]
} -result 0.010

test room-past "a bottom room 0.01 fF past three sigma is the shortfall, at its case" -body {
    set predictions [two_cases wide narrow]
    set room [cocap::offset::room $predictions [sigma_of $predictions [expr {(50e-15 + 0.01e-15) / 3}] 1e-15] 30 31 0.8e-12 1.2e-12]
    lassign [cocap::offset::least $room] where end margin
    list $where $end [format %.3f [expr {1e15 * $margin}]]
} -result {wide bottom -0.010}

test room-past-reversed "the shortfall is found with the cases in the other order" -body {
    set predictions [two_cases narrow wide]
    dict set predictions narrow unit 25e-15
    dict set predictions wide unit 20e-15
    set room [cocap::offset::room $predictions [sigma_of $predictions [expr {(50e-15 + 0.01e-15) / 3}] 1e-15] 30 31 0.8e-12 1.2e-12]
    lassign [cocap::offset::least $room] where end margin
    list $where $end [format %.3f [expr {1e15 * $margin}]]
} -result {narrow bottom -0.010}

test room-top "a top room past three sigma is found at the top" -body {
    set predictions [two_cases wide narrow]
    set room [cocap::offset::room $predictions [sigma_of $predictions 1e-15 [expr {(20e-15 + 0.03e-15) / 3}]] 30 31 0.8e-12 1.2e-12]
    lassign [cocap::offset::least $room] where end margin
    list $where $end [format %.3f [expr {1e15 * $margin}]]
} -result {narrow top -0.030}

test centre-half-unit "Cr0 is centred in half units between both ends" -body {
    # Units of 24.75 and 20.25 fF without offset. The bottom room of 0.8 pF
    # is 800 - 24.75 f and the top room of 1.2 pF is 20.25 (f + 31) - 1200,
    # which are equal at f = 30.49. Half units give 30.5.
    set predictions [dict create wcs {unit 24.75e-15} bcs {unit 20.25e-15}]
    cocap::offset::centre $predictions [sigma_of $predictions 0 0] 31 0.8e-12 1.2e-12
} -result 30.5

# CONTRIBUTORS
test largest-first "the largest contributor is found when it comes first" -body {
    cocap::offset::largest {sinks 3e-15 pair 1e-15 loads 2e-15}
} -result sinks

test largest-last "the largest contributor is found when it comes last" -body {
    cocap::offset::largest {pair 1e-15 loads 2e-15 sinks 3e-15}
} -result sinks

test total-hand "the total is the root sum of squares" -body {
    format %.3f [expr {1e15 * [cocap::offset::total {a 3e-15 b 4e-15 c 0.0}]}]
} -result 5.000

# MISMATCH TABLE
test table-interpolate "a current between two rows lies between their sigmas" -body {
    set low [dict get [cocap::offset::mismatch mos_tt 27 mirror 1 1e-6] sigma_i]
    set high [dict get [cocap::offset::mismatch mos_tt 27 mirror 1 2e-6] sigma_i]
    set between [dict get [cocap::offset::mismatch mos_tt 27 mirror 1 1.4e-6] sigma_i]
    expr {$between < max($low, $high) && $between > min($low, $high)}
} -result 1

test table-current-outside "a current past the table's last row is refused" -body {
    catch {cocap::offset::mismatch mos_tt 27 mirror 1 1e-3} message options
    list [dict get $options -errorcode] [string match "a mirror of stack 1 at 1mA per side is outside the mismatch table's *" $message]
} -result {{COCAP RANGE current} 1}

test table-stack-missing "a stack height that the table does not hold is refused" -body {
    catch {cocap::offset::mismatch mos_tt 27 sink 5 1e-6} message
    set message
} -result {the mismatch table of mos_tt has no sink of stack 5 at 27 C}

test table-missing "a missing mismatch table fails the sizing and writes nothing" -body {
    set result [size_error [mismatch_folder offset_missing {}]]
    list [lindex $result 0] [string match "the table */mismatch_mos_tt.tbl is missing, run 'make tables'" [lindex $result 1]] [lindex $result 2]
} -result {{COCAP TABLE} 1 {}}

test table-garbled "a garbled mismatch table fails with its line" -body {
    set lines [split [string trim [read_binary [file join $cases sizing_garbled_mismatch.tbl]]] \n]
    set result [size_error [mismatch_folder offset_garbled $lines]]
    list [lindex $result 0] [regexp {mismatch_mos_tt.tbl line 3 is not a row of} [lindex $result 1]] [lindex $result 2]
} -result {{COCAP TABLE} 1 {}}

test table-zero-sigma "a mismatch row with a sigma of zero fails" -body {
    set result [size_error [mismatch_folder offset_zero {
        "temp leaf stack current sigma_i gm_id sigma_v"
        "27 mirror 1 1e-06 0 15 0.003"
    }]]
    list [lindex $result 0] [regexp {line 2 is not a row of} [lindex $result 1]]
} -result {{COCAP TABLE} 1}

test table-reload "after a garbled table the good one is read again" -body {
    catch {size_error [mismatch_folder offset_reload {
        "temp leaf stack current sigma_i gm_id sigma_v"
        "27 sink 1 1e-06 0.04 x 0.003"
    }]}
    expr {[dict get [cocap::offset::mismatch mos_tt 27 sink 1 1e-6] sigma_i] > 0}
} -result 1

cleanupTests
