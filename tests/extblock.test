package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch extblock]
set extblock [file join $root scripts extblock.py]
set case [file join $root tests gds_case.py]

# POLYRES 128/0, SALBLOCK 28/0, EXTBLOCK 111/0
test extblock-body "EXTBlock covers the salicide block over an rppd body" -body {
    exec $python $case write $folder/body.gds 128/0:0,0,1,20 28/0:-0.2,0,1.2,20 5/0:0,-1,1,21
    exec $python $extblock $folder/body.gds $folder/body_out.gds
    exec $python $case areas $folder/body_out.gds
} -match glob -result {*111/0 28.0000*}

test extblock-no-rppd "a GDS with no rppd passes unchanged" -body {
    exec $python $case write $folder/plain.gds 8/0:0,0,2,2 5/0:0,0,1,1
    exec $python $extblock $folder/plain.gds $folder/plain_out.gds
    expr {[read_binary $folder/plain.gds] eq [read_binary $folder/plain_out.gds]}
} -result 1

test extblock-no-salblock "PolyRes without SalBlock fails" -body {
    exec $python $case write $folder/bare.gds 128/0:0,0,1,20 5/0:0,-1,1,21
    run $python $extblock $folder/bare.gds $folder/bare_out.gds
} -result {1 {extblock: PolyRes without SalBlock in cell case}}

test extblock-missing "a missing input fails" -body {
    lindex [run $python $extblock $folder/none.gds $folder/none_out.gds] 0
} -result 1

test extblock-garbled "a garbled input fails with its name" -body {
    set channel [open $folder/garbled.gds w]
    puts $channel "this is not a stream file"
    close $channel
    set result [run $python $extblock $folder/garbled.gds $folder/garbled_out.gds]
    list [lindex $result 0] [string match "*cannot read*garbled.gds*" [lindex $result 1]] \
        [file exists $folder/garbled_out.gds]
} -result {1 1 0}

test extblock-usage "a missing argument fails" -body {
    run $python $extblock $folder/body.gds
} -result {1 {extblock: usage: extblock.py IN.gds OUT.gds}}

cleanupTests
