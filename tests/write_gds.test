package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch write_gds]
set cases [file join $root tests cases]

proc make_gds {cell} {
    run make -C $::root LAYOUT=$::cases GDSDIR=$::folder $::folder/$cell.gds
}

test write-gds-leaf "a drawn leaf gives a GDS" -body {
    set result [run make -C $root GDSDIR=$folder $folder/cocap_rppd_segment.gds]
    list [lindex $result 0] [file size $folder/cocap_rppd_segment.gds] > 0
} -match glob -result {0 *}

test write-gds-garbled "a garbled .mag fails" -body {
    set result [make_gds garbled]
    list [lindex $result 0] [file exists $folder/garbled.gds]
} -result {2 0}

test write-gds-empty "a .mag that draws nothing fails" -body {
    set result [make_gds empty]
    list [lindex $result 0] [file exists $folder/empty.gds]
} -result {2 0}

test write-gds-missing "a missing .mag has no rule" -body {
    lindex [make_gds missing] 0
} -result 2

cleanupTests
