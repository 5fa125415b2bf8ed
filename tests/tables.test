package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set tables [file join $root build gmid]
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

# One row of a gm/ID table as a dict of its columns, found by its grid point
proc grid_row {path args} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set columns [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] eq "temp" || [llength $line] == 0} continue
        set found 1
        foreach value [lrange $line 0 3] wanted $args {
            if {abs($value - $wanted) > 1e-9 * max(abs($wanted), 1e-6)} {
                set found 0
                break
            }
        }
        if {$found} {
            set row {}
            foreach name $columns value $line {
                dict set row $name $value
            }
            return $row
        }
    }
    error "$path has no row at $args"
}

proc passive_value {args} {
    set channel [open [file join $::tables passives.tbl]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {[lrange $line 0 end-1] eq $args} {
            return [lindex $line end]
        }
    }
    error "passives.tbl has no line $args"
}

# One column of a mismatch table's row
proc mismatch_value {corner celsius leaf stack current column} {
    set channel [open [file join $::tables mismatch_$corner.tbl]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set columns [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line temp name height amperes
        if {$temp == $celsius && $name eq $leaf && $height == $stack
            && abs($amperes - $current) <= 1e-9 * $current} {
            return [lindex $line [lsearch -exact $columns $column]]
        }
    }
    error "mismatch_$corner.tbl has no $leaf of stack $stack at $current A and $celsius C"
}

# Run a netlist and return what its print lines gave, as a dict
proc simulate {name netlist} {
    set folder [scratch $name]
    file copy $::spiceinit $folder
    set channel [open $folder/op.sp w]
    puts $channel $netlist
    close $channel
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b op.sp 2>@1]
    } finally {
        cd $::root
    }
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        error "ngspice in $folder: $line"
    }
    set values {}
    foreach {- vector value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values $vector $value
    }
    return $values
}

# The columns that differ from the reference by more than 3 %
proc mismatches {row reference} {
    set wrong {}
    dict for {name value} $reference {
        set table [dict get $row $name]
        if {abs($table / $value - 1) > 0.03} {
            lappend wrong "$name $table against $value"
        }
    }
    return $wrong
}

# Saturation and triode figures of one operating point of a device at
# W = 10 um in two fingers, where the tables were made at 5 um in one.
# The source sits off ground here, unlike in the benches.
proc operating_point {name device corner celsius length vsb vgs vds} {
    if {$device eq "nmos"} {
        set source $vsb
        set sign 1
    } else {
        set source 3.3
        set sign -1
    }
    set gate [expr {$source + $sign * $vgs}]
    set drain [expr {$source + $sign * $vds}]
    set bulk [expr {$source - $sign * $vsb}]
    set values [simulate $name "operating point of sg13_hv_$device
.lib cornerMOShv.lib $corner
.option temp=$celsius
xm d g s b sg13_hv_$device w=10u l=$length ng=2
vs s 0 $source
vg g 0 $gate
vd d 0 $drain
vb b 0 $bulk
.control
op
print i(vd) @n.xm.nsg13_hv_$device\[gm\] @n.xm.nsg13_hv_$device\[gds\] @n.xm.nsg13_hv_$device\[cgg\]
.endc
.end"]
    set id [expr {abs([dict get $values i(vd)])}]
    set gm [dict get $values @n.xm.nsg13_hv_$device\[gm\]]
    set gds [dict get $values @n.xm.nsg13_hv_$device\[gds\]]
    set cgg [dict get $values @n.xm.nsg13_hv_$device\[cgg\]]
    return [dict create id_w [expr {$id / 10e-6}] gm_id [expr {$gm / $id}] \
        gds_id [expr {$gds / $id}] cgg_w [expr {$cgg / 10e-6}] \
        ron_w [expr {$vds / $id * 10e-6}]]
}

# COMPARE WITH A DIRECT OPERATING POINT
test tables-nmos-saturation "nmos mos_tt at 27 C, L = 1 um, Vsb = 0.4 V, Vgs = 1 V" -body {
    set row [grid_row $tables/nmos_mos_tt.sat 27 1e-6 0.4 1.0]
    set op [operating_point tables-nmos-saturation nmos mos_tt 27 1u 0.4 1.0 1.2]
    mismatches $row [dict remove $op ron_w]
} -result {}

test tables-pmos-saturation "pmos mos_ss at 85 C, L = 2 um, Vsb = 0, |Vgs| = 0.9 V" -body {
    set row [grid_row $tables/pmos_mos_ss.sat 85 2e-6 0 0.9]
    set op [operating_point tables-pmos-saturation pmos mos_ss 85 2u 0 0.9 1.2]
    mismatches $row [dict remove $op ron_w]
} -result {}

test tables-nmos-triode "nmos mos_ff at -40 C, L = 0.45 um, Vsb = 0.8 V, Vgs = 3.3 V" -body {
    set row [grid_row $tables/nmos_mos_ff.tri -40 0.45e-6 0.8 3.3]
    set op [operating_point tables-nmos-triode nmos mos_ff -40 0.45u 0.8 3.3 0.05]
    mismatches $row [dict filter $op key ron_w]
} -result {}

test tables-pmos-triode "pmos mos_sf at 27 C, L = 0.4 um, Vsb = 1.2 V, |Vgs| = 2.5 V" -body {
    set row [grid_row $tables/pmos_mos_sf.tri 27 0.4e-6 1.2 2.5]
    set op [operating_point tables-pmos-triode pmos mos_sf 27 0.4u 1.2 2.5 0.05]
    mismatches $row [dict filter $op key ron_w]
} -result {}

# The table and this run simulate the same segment, so they agree to the
# table's six digits. A 0.1 % bound also tells the temperatures apart.
test tables-rppd-segment "the rppd segment at res_typ is the leaf cell's" -body {
    set wrong {}
    foreach celsius {-40 27 85} {
        set values [simulate tables-rppd-segment "rppd segment leaf
.lib cornerRES.lib res_typ
.include [file join $root cells cocap_rppd_segment.spice]
.option temp=$celsius
x1 a 0 0 cocap_rppd_segment
v1 a 0 1
.control
op
print i(v1)
.endc
.end"]
        set ohms [expr {-1 / [dict get $values i(v1)]}]
        set table [passive_value rppd typ $celsius]
        if {abs($table / $ohms - 1) > 0.001} {
            lappend wrong "$celsius C: $table against $ohms"
        }
    }
    set wrong
} -result {}

# COMPARE WITH A HAND CALCULATION
# The kit's corners have 260, 234 and 286 ohm per square. It widens the body
# by 6 nm and adds 35 ohm um at each head.
test tables-rppd-hand "the rppd segment at 27 C is its sheet resistance" -body {
    set wrong {}
    foreach {corner sheet} {typ 260.0 bcs 234.0 wcs 286.0} {
        set ohms [expr {$sheet * 20 / 1.006 + 2 * 35.0 / 1}]
        set table [passive_value rppd $corner 27]
        if {abs($table / $ohms - 1) > 0.03} {
            lappend wrong "$corner: $table against $ohms"
        }
    }
    set wrong
} -result {}

# cap_cmim has 1.5 fF/um2 over the area at cap_typ, 0.9 times that at cap_bcs
# and 1.1 times at cap_wcs, and 40 aF/um along the edge at every corner.
test tables-cmim-hand "cap_cmim is its area and edge capacitance" -body {
    set wrong {}
    foreach {corner area} {typ 1.5e-15 bcs 1.35e-15 wcs 1.65e-15} {
        foreach side {3.82 30} {
            set farads [expr {$area * $side * $side + 40e-18 * 4 * $side}]
            set table [passive_value cmim $corner ${side}e-6 ${side}e-6]
            if {abs($table / $farads - 1) > 0.03} {
                lappend wrong "$corner $side: $table against $farads"
            }
        }
    }
    set wrong
} -result {}

# The kit draws each device's threshold with a sigma of 7 mV for the hv
# nmos and 4.5 mV for the hv pmos over sqrt(W L) in um2. A side of the
# mirror unit is two nmos of 2 um by 2 um, 3.5 mV / sqrt(2) each side, and
# the difference of two sides sqrt(2) times that, 3.5 mV. The pmos unit
# gives 2.25 mV the same way. A side of the pair is two pmos of 10 um by
# 1 um, 4.5 mV / sqrt(10) / sqrt(2), and the difference 1.42 mV. The
# mobility and size draws add under 5 % to these at 27 C and 2 uA. The
# tables come from 100 samples, whose sigma lies within 7 % for one
# standard deviation, so a bound of 25 % holds them and a factor of 2
# or sqrt(2) in the draws or in the transconductance fails.
test tables-mismatch-hand "the mismatch table's offsets at mos_tt are the kit's threshold draws" -body {
    set wrong {}
    foreach {leaf hand} {mirror 3.5e-3 mirror_p 2.25e-3 pair 1.42e-3} {
        set table [mismatch_value mos_tt 27 $leaf 1 2e-6 sigma_v]
        if {abs($table / $hand - 1) > 0.25} {
            lappend wrong "$leaf: $table against $hand"
        }
    }
    set wrong
} -result {}

# THE TABLE RULE
# A stand-in for ngspice copies prepared outputs into the run folder, prints
# a log line and exits with a chosen code, so that the rule's checks can be
# given good and bad tables.
set folder [scratch tables-rule]
set stand_in $folder/ngspice
set channel [open $stand_in w]
puts $channel {#!/bin/sh
for file in $OUTPUTS; do cp "$file" .; done
echo "$LOG"
exit ${CODE:-0}}
close $channel
file attributes $stand_in -permissions 0755

# A made-up table on the full grid, with the header before each block as
# wrdata writes it
proc grid_lines {columns} {
    set lines {}
    foreach celsius {-40 27 85} {
        foreach length {0.45e-6 1e-6 2e-6 4e-6 8e-6} {
            foreach vsb {0 0.4 0.8 1.2 1.6 2.0} {
                lappend lines $columns
                for {set step 0} {$step < 156} {incr step} {
                    set row [list $celsius $length $vsb [expr {0.2 + 0.02 * $step}]]
                    while {[llength $row] < [llength $columns]} {
                        lappend row 1e-6
                    }
                    lappend lines [join [lmap value $row {format %.8e $value}]]
                }
            }
        }
    }
    return $lines
}

set sat_lines [grid_lines {temp l vsb vgs id_w gm_id gds_id cgg_w}]
set tri_lines [grid_lines {temp l vsb vgs ron_w}]
set passive_lines {}
foreach corner {typ bcs wcs} {
    foreach celsius {-40 27 85} {
        lappend passive_lines "rppd $corner $celsius 5208.36"
    }
    lappend passive_lines "cmim $corner 3.82e-6 3.82e-6 2.24998E-14"
    lappend passive_lines "cmim $corner 30e-6 30e-6 1.3548E-12"
}

# Make one table from prepared outputs and tell the exit code of make and
# whether the table is there
proc make_table {case target outputs {log ""} {code 0}} {
    set out [scratch tables-rule-$case]
    set result [run env OUTPUTS=$outputs LOG=$log CODE=$code \
        make -s -C $::root TABLEDIR=$out/gmid NGSPICE=$::stand_in $out/gmid/$target]
    list [lindex $result 0] [file exists $out/gmid/$target]
}

proc make_mos {case sat tri args} {
    set inputs [file join $::folder $case]
    write_lines $inputs/sat/sat.tbl $sat
    write_lines $inputs/tri/tri.tbl $tri
    make_table $case nmos_mos_tt.sat "$inputs/sat/sat.tbl $inputs/tri/tri.tbl" {*}$args
}

proc make_passives {case lines} {
    set inputs [file join $::folder $case]
    write_lines $inputs/passives.tbl $lines
    make_table $case passives.tbl $inputs/passives.tbl
}

test tables-rule-full "full tables are kept" -body {
    make_mos full $sat_lines $tri_lines
} -result {0 1}

test tables-rule-short "a table one row short fails" -body {
    make_mos short [lrange $sat_lines 0 end-1] $tri_lines
} -result {2 0}

test tables-rule-long "a table one row long fails" -body {
    set beyond [lreplace [lindex $tri_lines end] 3 3 3.32]
    make_mos long $sat_lines [linsert $tri_lines end $beyond]
} -result {2 0}

test tables-rule-twice "a row given twice fails" -body {
    make_mos twice [linsert $sat_lines 1 [lindex $sat_lines 1]] $tri_lines
} -result {2 0}

test tables-rule-order "two rows swapped fail" -body {
    set swapped [lreplace $sat_lines 1 2 [lindex $sat_lines 2] [lindex $sat_lines 1]]
    make_mos order $swapped $tri_lines
} -result {2 0}

test tables-rule-garbled "a value that is not a number fails" -body {
    set line [lindex $tri_lines 100]
    make_mos garbled $sat_lines [lreplace $tri_lines 100 100 [lreplace $line end end nan]]
} -result {2 0}

test tables-rule-stray "a line that is neither header nor row fails" -body {
    make_mos stray [linsert $sat_lines 50 "Note: stray line"] $tri_lines
} -result {2 0}

test tables-rule-header "a header with two columns swapped fails" -body {
    set header {temp l vsb vgs gm_id id_w gds_id cgg_w}
    make_mos header [lreplace $sat_lines 0 0 $header] $tri_lines
} -result {2 0}

test tables-rule-empty "an empty output fails" -body {
    make_mos empty {} $tri_lines
} -result {2 0}

test tables-rule-missing "a missing output fails" -body {
    set inputs [file join $folder missing]
    write_lines $inputs/sat.tbl $sat_lines
    make_table missing nmos_mos_tt.sat $inputs/sat.tbl
} -result {2 0}

test tables-rule-exit "an ngspice exit code fails" -body {
    make_mos exit $sat_lines $tri_lines "" 1
} -result {2 0}

test tables-rule-error "an error in the log fails" -body {
    make_mos error $sat_lines $tri_lines "Error: no such vector gm_id"
} -result {2 0}

test tables-rule-passives "a full passives table is kept" -body {
    make_passives passives $passive_lines
} -result {0 1}

test tables-rule-passives-short "a passives table one line short fails" -body {
    make_passives passives-short [lrange $passive_lines 1 end]
} -result {2 0}

test tables-rule-passives-corner "a passives line at an unknown corner fails" -body {
    set line [lindex $passive_lines 0]
    make_passives passives-corner [lreplace $passive_lines 0 0 [lreplace $line 1 1 xyz]]
} -result {2 0}

test tables-rule-no-corner "ngspice at a corner the kit does not have fails" -body {
    set out [scratch tables-rule-no-corner]
    set result [run make -s -C $root TABLEDIR=$out/gmid $out/gmid/nmos_mos_xx.sat]
    list [lindex $result 0] [file exists $out/gmid/nmos_mos_xx.sat] \
        [file exists $out/gmid/nmos_mos_xx.tri]
} -result {2 0 0}

# A made-up mismatch table on the full grid
set mismatch_lines {{temp leaf stack current sigma_i gm_id sigma_v}}
foreach celsius {-40 27 85} {
    foreach leaf {mirror mirror_p pair} {
        foreach current {0.25e-6 0.5e-6 1e-6 2e-6 4e-6} {
            lappend mismatch_lines "$celsius $leaf 1 $current 0.04 12.5 0.0035"
        }
    }
    foreach current {0.25e-6 1e-6 4e-6 16e-6 64e-6} {
        lappend mismatch_lines "$celsius switch 1 $current 0.1 5.0 0.011"
    }
    lappend mismatch_lines "$celsius rppd 1 0 0.0036 0 0"
    foreach stack {1 2 4 8 12 16} {
        foreach current {0.25e-6 0.5e-6 1e-6 2e-6} {
            lappend mismatch_lines "$celsius sink $stack $current 0.01 8.0 0.0012"
        }
    }
}

proc make_mismatch {case lines} {
    set inputs [file join $::folder $case]
    write_lines $inputs/mismatch.tbl $lines
    make_table $case mismatch_mos_tt.tbl $inputs/mismatch.tbl
}

# The row of LEAF and STACK at 27 C and 1 uA, or at 0 A for rppd, with
# column INDEX set to VALUE
proc mismatch_changed {leaf stack index value} {
    set index_of [lsearch -regexp $::mismatch_lines "^27 $leaf $stack (1e-6|0) "]
    set line [lreplace [lindex $::mismatch_lines $index_of] $index $index $value]
    lreplace $::mismatch_lines $index_of $index_of [join $line]
}

test tables-rule-mismatch "a full mismatch table is kept" -body {
    make_mismatch mismatch $mismatch_lines
} -result {0 1}

test tables-rule-mismatch-short "a mismatch table one row short fails" -body {
    make_mismatch mismatch-short [lrange $mismatch_lines 0 end-1]
} -result {2 0}

test tables-rule-mismatch-twice "a mismatch row given twice fails" -body {
    make_mismatch mismatch-twice [linsert [lrange $mismatch_lines 0 end-1] 1 [lindex $mismatch_lines 1]]
} -result {2 0}

test tables-rule-mismatch-garbled "a mismatch value that is not a number fails" -body {
    make_mismatch mismatch-garbled [mismatch_changed pair 1 6 -nan]
} -result {2 0}

test tables-rule-mismatch-leaf "a leaf that the table does not know fails" -body {
    make_mismatch mismatch-leaf [mismatch_changed pair 1 1 pairs]
} -result {2 0}

test tables-rule-mismatch-stack "a sink stack off the list fails" -body {
    make_mismatch mismatch-stack [mismatch_changed sink 16 2 3]
} -result {2 0}

test tables-rule-mismatch-zero "a zero sigma of a transistor leaf fails" -body {
    make_mismatch mismatch-zero [mismatch_changed sink 4 4 0]
} -result {2 0}

test tables-rule-mismatch-negative "a negative offset fails" -body {
    make_mismatch mismatch-negative [mismatch_changed mirror 1 6 -0.0035]
} -result {2 0}

test tables-rule-mismatch-rppd "an rppd row with an offset fails" -body {
    make_mismatch mismatch-rppd [mismatch_changed rppd 1 6 0.001]
} -result {2 0}

test tables-rule-mismatch-header "a mismatch header with two columns swapped fails" -body {
    make_mismatch mismatch-header [lreplace $mismatch_lines 0 0 {temp leaf stack current gm_id sigma_i sigma_v}]
} -result {2 0}

test tables-rule-mismatch-error "an error that the mismatch deck prints fails" -body {
    set inputs [file join $folder mismatch-error]
    write_lines $inputs/mismatch.tbl $mismatch_lines
    make_table mismatch-error mismatch_mos_tt.tbl $inputs/mismatch.tbl \
        "Error: sink stack 1 at 27 C carries 3.1E-07 A, not 2.5E-07 A"
} -result {2 0}

test tables-rule-mismatch-no-corner "ngspice at a mismatch corner the kit does not have fails" -body {
    set out [scratch tables-rule-mismatch-no-corner]
    set result [run make -s -C $root TABLEDIR=$out/gmid $out/gmid/mismatch_mos_xx.tbl]
    list [lindex $result 0] [file exists $out/gmid/mismatch_mos_xx.tbl]
} -result {2 0}

cleanupTests
