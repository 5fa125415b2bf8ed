package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch picture]
set picture [file join $root scripts picture.py]
set case [file join $root tests gds_case.py]

test picture-drawn "a drawn cell gives a PNG of the width asked for and the cell's aspect" -body {
    exec $python $case write $folder/drawn.gds 8/0:0,0,20,10 10/0:2,2,18,8
    exec $python $picture $folder/drawn.gds $folder/drawn.png 200
    set data [read_binary $folder/drawn.png]
    binary scan [string range $data 16 23] II width height
    list [string range $data 1 3] $width $height
} -result {PNG 200 100}

test picture-missing "a missing GDS fails and says to build it" -body {
    run $python $picture $folder/none.gds $folder/none.png
} -match glob -result {1 {picture: no */none.gds, run make gds first}}

test picture-garbled "a garbled GDS fails and writes no PNG" -body {
    set channel [open $folder/garbled.gds w]
    puts $channel "this is not a stream file"
    close $channel
    set result [run $python $picture $folder/garbled.gds $folder/garbled.png]
    list [lindex $result 0] [string match "*cannot read*garbled.gds*" [lindex $result 1]] [file exists $folder/garbled.png]
} -result {1 1 0}

test picture-empty "a GDS without a drawn cell fails" -body {
    exec $python $case write $folder/empty.gds
    lindex [run $python $picture $folder/empty.gds $folder/empty.png] 0
} -result 1

cleanupTests
