namespace eval cocap::tile {
    # Metal2 ground plane keeps this far from any leaf, past the 0.6 um
    # space that a line wider than 10 um needs
    variable plane_margin 0.7

    # A shield reaches this far past each side of the wire above it, and
    # keeps this far from Metal2 of any other net
    variable shield_margin 0.15
    variable shield_clearance 0.3
}

# TRACKS
# Left-edge packing: nets sorted by their left end share a track while
# they keep 1.2 um apart. Quiet net K of a channel takes place 4 K + 2 of
# the quiet block, between vss shield tracks at 4 K and 4 K + 4, with an
# empty place on either side. The quiet block starts at place SKIP, and
# the other nets fill the places before it first. Gives the count of
# places, each net's place and the shield tracks' places.
proc cocap::tile::tracks {spans {quiet {}} {skip 0}} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set assigned [dict create]
    set shields {}
    set block 0
    foreach entry $order {
        lassign $entry net
        if {$net in $quiet} {
            lappend shields [expr {$skip + $block}]
            dict set assigned $net [expr {$skip + $block + 2}]
            incr block 4
        }
    }
    if {$block == 0} {
        set skip 0
    } else {
        lappend shields [expr {$skip + $block}]
        incr block
    }
    set ends {}
    set count [expr {$block ? $skip + $block : 0}]
    foreach entry $order {
        lassign $entry net low high
        if {$net in $quiet} continue
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.2 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        set place [expr {$track < $skip ? $track : $track + $block}]
        dict set assigned $net $place
        set count [expr {max($count, $place + 1)}]
    }
    list $count $assigned $shields
}

proc cocap::tile::route {} {
    variable state
    set ports [dict get $state ports]
    set bands [dict get $state bands]

    # Trunks and spine places
    set global [global_nets $bands $ports]
    lassign [net_reach $bands] reach forbidden width
    lassign [trunks $global $reach $forbidden $width] trunk spine
    lassign [spine_places $trunk $spine] trunk shield_lines spine_left

    # Channels
    set shapes {}
    set uses {}
    set trunk_ys [dict create]
    set vss_tracks {}
    set planes {}
    set islands {}
    set named [dict create]
    set quiet_wires {}
    set quiet_stubs {}
    set row_spans {}
    set band_spans {}
    set shield_tracks {}
    set cover 0.0
    set y 0.0
    foreach band $bands {
        set wiring [channel $band $y $cover $trunk $ports $spine_left $width $named]
        foreach key {shapes uses islands quiet_stubs quiet_wires row_spans vss_tracks planes shield_tracks} {
            lappend $key {*}[dict get $wiring $key]
        }
        dict for {net ys} [dict get $wiring trunk_ys] {
            dict lappend trunk_ys $net {*}$ys
        }
        set named [dict get $wiring named]
        set cover [dict get $wiring cover]
        set band_top [dict get $wiring top]
        lappend band_spans [list $y $band_top]
        set y [expr {$band_top + 2.0}]
    }
    set top [expr {max($y - 2.0, $cover)}]

    # Spine
    set drawn [spine_wiring $global $trunk $trunk_ys $ports $shield_lines $row_spans $spine_left $top]
    lappend shapes {*}[dict get $drawn shapes]
    lappend quiet_wires {*}[dict get $drawn quiet_wires]
    lappend planes {*}[dict get $drawn planes]

    # Shields and plane ties
    set shields [shields $quiet_stubs $uses $shapes]
    lappend shapes {*}$planes {*}$shields
    lappend shapes {*}[plane_ties $vss_tracks $planes]

    check_islands $islands $quiet_wires
    set unshielded [quiet_lengths $quiet_wires [list {*}$planes {*}$shields]]

    dict set state uses $uses
    dict set state shapes $shapes
    dict set state labels [list {*}[dict get $drawn labels] {*}[dict values $named]]
    dict set state unshielded $unshielded
    dict set state band_spans $band_spans
    dict set state shield_tracks $shield_tracks
    dict set state outline [list [snap $spine_left] 0 [snap [expr {$width + 1.0}]] [snap $top]]
}

# Nets that leave their group of tracks run through a trunk, and so
# does every port, for its label
proc cocap::tile::global_nets {bands ports} {
    set groups [dict create]
    foreach band $bands {
        foreach where {above below over} {
            set row [dict get $band $where]
            if {$row eq ""} continue
            foreach net [lsort -unique [lmap terminal [dict get $row terminals] {lindex $terminal 0}]] {
                dict incr groups $net
            }
        }
    }
    foreach port $ports {
        if {![dict exists $groups $port]} {
            error "cocap::tile: port $port reaches no row" {} {COCAP TILE}
        }
    }
    set global $ports
    foreach net [lsort [dict keys $groups]] {
        if {[dict get $groups $net] > 1 && $net ni $global} {
            lappend global $net
        }
    }
    return $global
}

# TRUNKS
# A net that reaches the rows of bands FIRST to LAST runs on a Metal4
# trunk over the leaves there, at the place nearest the middle of its
# terminals that keeps a pitch from every stub of those bands, from
# every leaf with a quiet pin and from every other trunk. Quiet nets,
# and nets that find no such place, run in the spine left of the rows.
proc cocap::tile::trunks {global reach forbidden width} {
    variable pitch
    variable quiet
    set trunk [dict create]
    set inner {}
    set spine {}
    set order [lsort -integer -decreasing -index 1 [lmap net $global {
        lassign [dict get $reach $net] first last
        list $net [expr {$last - $first}]
    }]]
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $reach $net] first last xs
        set place ""
        if {$net ni $quiet} {
            set xs [lsort -real $xs]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            for {set step 0} {$step < 2 * $width / $pitch} {incr step} {
                set x [snap [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch / 2.0}]]
                if {$x < 1.0 || $x > $width - 1.0} continue
                if {[trunk_free $x $first $last $forbidden $inner]} {
                    set place $x
                    break
                }
            }
        }
        if {$place eq ""} {
            lappend spine $net
        } else {
            dict set trunk $net $place
            lappend inner [list $place $first $last]
        }
    }
    list $trunk $spine
}

proc cocap::tile::trunk_free {x first last forbidden inner} {
    variable pitch
    for {set band $first} {$band <= $last} {incr band} {
        foreach range [lindex $forbidden $band] {
            lassign $range low high
            if {$x > $low && $x < $high} {
                return 0
            }
        }
    }
    foreach other $inner {
        lassign $other place other_first other_last
        if {$other_first <= $last && $first <= $other_last && abs($x - $place) < $pitch} {
            return 0
        }
    }
    return 1
}

# The first and last band that each net reaches, with the x of its
# terminals, the ranges of each band that trunks keep clear of, and the
# rows' width
proc cocap::tile::net_reach {bands} {
    variable pitch
    variable quiet
    set reach [dict create]
    set forbidden {}
    set width 0
    set index 0
    foreach band $bands {
        set ranges {}
        foreach where {below above over} {
            set row [dict get $band $where]
            if {$row eq ""} continue
            set width [expr {max($width, [dict get $row width])}]
            foreach terminal [dict get $row terminals] {
                lassign $terminal net x
                lappend ranges [list [expr {$x - $pitch}] [expr {$x + $pitch}]]
                if {[dict exists $reach $net]} {
                    lassign [dict get $reach $net] first last xs
                    dict set reach $net [list $first $index [lappend xs $x]]
                } else {
                    dict set reach $net [list $index $index [list $x]]
                }
            }
            foreach use [dict get $row uses] {
                lassign $use leaf name x
                if {[llength [lmap net [dict values [dict get [instance $name] nets]] {expr {$net in $quiet ? $net : [continue]}}]]} {
                    lassign [dict get [leaf $leaf] outline] left bottom right top
                    lappend ranges [list [expr {$x - $pitch}] [expr {$x + $right - $left + $pitch}]]
                }
            }
        }
        lappend forbidden $ranges
        incr index
    }
    list $reach $forbidden $width
}

# The quiet trunks stand next to the rows, each two places from a vss
# shield line on either side, and the others beyond them. With empty
# places alone, the sense trunk ran 1.56 um from rst over the spine's
# whole height, 9.6 fF in the extraction. The empty place between a
# trunk and its shield keeps the shield from adding much to the
# input's own capacitance.
# Places count from the rows leftwards. Quiet trunk K takes place
# 4 K + 2 between shield lines at 4 K and 4 K + 4, and the others
# follow the last shield line.
proc cocap::tile::spine_places {trunk spine} {
    variable pitch
    variable quiet
    set quiet_spine [lmap net $spine {expr {$net in $quiet ? $net : [continue]}}]
    set shield_lines {}
    set index 0
    foreach net $quiet_spine {
        lappend shield_lines [snap [expr {-1.2 - $index * $pitch}]]
        dict set trunk $net [snap [expr {-1.2 - ($index + 2) * $pitch}]]
        incr index 4
    }
    if {[llength $quiet_spine]} {
        lappend shield_lines [snap [expr {-1.2 - $index * $pitch}]]
        incr index
    }
    foreach net $spine {
        if {$net ni $quiet} {
            dict set trunk $net [snap [expr {-1.2 - $index * $pitch}]]
            incr index
        }
    }
    set spine_left [expr {-1.2 - ($index - 1) * $pitch - 0.6}]
    list $trunk $shield_lines $spine_left
}

# Spine
# Each port is labelled at the upper end of its trunk, and the Metal2
# plane under the spine joins the channels'.
proc cocap::tile::spine_wiring {global trunk trunk_ys ports shield_lines row_spans spine_left top} {
    variable plane_margin
    variable quiet
    set shapes {}
    set quiet_wires {}
    set labels {}
    foreach net $global {
        set tx [dict get $trunk $net]
        set ys [lsort -real [dict get $trunk_ys $net]]
        set high [expr {max([lindex $ys end], [lindex $ys 0] + ($net in $ports ? 1.0 : 0.3))}]
        set trunk_shape [segment metal4 $tx [lindex $ys 0] $tx $high]
        lappend shapes $trunk_shape
        if {$net in $quiet} {
            lappend quiet_wires [list $net $trunk_shape {}]
        }
        if {$net in $ports} {
            lappend labels [list $net [rect metal4 [expr {$tx - 0.15}] [expr {$high - 0.75}] [expr {$tx + 0.15}] [expr {$high + 0.15}]] [expr {[lsearch $ports $net] + 1}]]
        }
    }
    # Shield lines
    # Each runs the quiet trunks' height and is tied to the spine's plane
    # once, in the middle of the lowest row beside it, where no track
    # crosses the spine. A tie at every row would make the extracted vss a
    # mesh again, as the plane's note says.
    set ys [concat {*}[lmap net $quiet {expr {[dict exists $trunk_ys $net] ? [dict get $trunk_ys $net] : [continue]}}]]
    if {[llength $ys]} {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
    }
    foreach x $shield_lines {
        lappend shapes [segment metal4 $x $low $x $high]
        foreach span $row_spans {
            set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
            if {$middle > $low && $middle < $high} {
                lappend shapes {*}[vias metal2 metal4 $x $middle]
                break
            }
        }
    }

    set planes [plane $spine_left 0 -$plane_margin $top x]
    dict create shapes $shapes labels $labels quiet_wires $quiet_wires planes $planes
}

# CHANNELS
# The channel of BAND and its rows, from height Y up. COVER is the
# highest top of the islands so far and NAMED the labels of inner nets so
# far, and the result holds both after this band.
proc cocap::tile::channel {band y cover trunk ports spine_left width named} {
    variable pitch
    variable plane_margin
    lassign [track_groups $band $trunk] group_tracks counts
    lassign $counts upper lower

    # The islands over the row above stand in the upper group, which
    # then reaches below their bottom edge.
    set over [dict get $band over]
    set overhang 0
    if {$over ne ""} {
        set overhang [dict get $over overhang]
        set upper [expr {max($upper, int(ceil(($overhang + 0.3) / $pitch)))}]
    }
    set channel [expr {1.8 + max(0, $upper + $lower - 1) * $pitch}]

    set below [dict get $band below]
    set channel_bottom [expr {$y + ($below eq "" ? 0 : [dict get $below height])}]
    set channel_top [expr {$channel_bottom + $channel}]
    set rows [dict create below $y above $channel_top over [expr {$channel_top - $overhang}]]
    if {$over ne ""} {
        set cover [expr {max($cover, $channel_top - $overhang + [dict get $over height])}]
    }
    set track_y [dict create upper [dict create] lower [dict create]]
    dict for {net track} [lindex [dict get $group_tracks upper] 0] {
        dict set track_y upper $net [snap [expr {$channel_top - 0.9 - $track * $pitch}]]
    }
    dict for {net track} [lindex [dict get $group_tracks lower] 0] {
        dict set track_y lower $net [snap [expr {$channel_bottom + 0.9 + $track * $pitch}]]
    }

    set result [band_rows $band $rows $track_y]
    set tracks [channel_tracks $group_tracks $track_y $trunk $ports $named]
    dict lappend result shapes {*}[dict get $tracks shapes]
    dict lappend result quiet_wires {*}[dict get $tracks quiet_wires]
    foreach key {trunk_ys vss_tracks named} {
        dict set result $key [dict get $tracks $key]
    }

    # Ground plane under the channel
    set planes [plane $spine_left [expr {$channel_bottom + $plane_margin}] \
        [expr {$width + 1.0}] [expr {$channel_top - $plane_margin}] y]
    dict set result planes $planes

    # Shield tracks
    dict set result shield_tracks {}
    dict for {group base} [dict create upper [list $channel_top -1] lower [list $channel_bottom 1]] {
        lassign $base edge direction
        lassign [dict get $group_tracks $group] assigned spans shields
        set ys [lmap place $shields {snap [expr {$edge + $direction * (0.9 + $place * $pitch)}]}]
        lassign [shield_tracks $ys $spans $planes $spine_left $width] drawn lines
        dict lappend result shapes {*}$drawn
        dict lappend result shield_tracks {*}$lines
    }
    set above [dict get $band above]
    set band_top [expr {$channel_top + ($above eq "" ? 0 : [dict get $above height])}]
    dict set result cover $cover
    dict set result top $band_top
}

# Track groups
# The upper group serves the row above the channel and the islands
# over it, from the channel's top down. The lower group serves the
# row below, from the channel's bottom up, so that a quiet net's
# track lies next to its row and its stub crosses no other track.
proc cocap::tile::track_groups {band trunk} {
    variable pitch
    variable quiet
    set group_tracks [dict create]
    set counts {}
    foreach group {upper lower} {
        set spans {}
        foreach where [expr {$group eq "upper" ? {above over} : {below}}] {
            set row [dict get $band $where]
            if {$row eq ""} continue
            foreach terminal [dict get $row terminals] {
                lassign $terminal net x
                set low $x
                set high $x
                if {[dict exists $trunk $net]} {
                    set low [expr {min($x, [dict get $trunk $net])}]
                    set high [expr {max($x, [dict get $trunk $net])}]
                }
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] old_low old_high
                    dict set spans $net [list [expr {min($old_low, $low)}] [expr {max($old_high, $high)}]]
                } else {
                    dict set spans $net [list $low $high]
                }
            }
        }
        set skip 0
        if {$group eq "upper" && [dict get $band over] ne ""} {
            set skip [expr {int(ceil(([dict get $band over overhang] - 0.75) / $pitch))}]
        }
        lassign [tracks $spans $quiet $skip] count assigned shields
        dict set group_tracks $group [list $assigned $spans $shields]
        lappend counts $count
    }
    list $group_tracks $counts
}

# Rows of a band and their stubs
proc cocap::tile::band_rows {band rows track_y} {
    variable quiet
    set shapes {}
    set uses {}
    set islands {}
    set quiet_stubs {}
    set quiet_wires {}
    set row_spans {}
    foreach where {below above over} {
        set row [dict get $band $where]
        if {$row eq ""} continue
        set group [expr {$where eq "below" ? "lower" : "upper"}]
        set row_y [dict get $rows $where]
        if {$where ne "over"} {
            lappend row_spans [list $row_y [expr {$row_y + [dict get $row height]}]]
        }
        foreach use [dict get $row uses] {
            lassign $use leaf name x use_y orientation
            lappend uses [list $leaf $name $x [snap [expr {$use_y + $row_y}]] $orientation]
        }
        lappend shapes {*}[shift [dict get $row shapes] 0 $row_y]
        foreach island [dict get $row islands] {
            lassign $island box bottom_net top_net pattern plate
            lappend islands [list {*}[shift [list $box] 0 $row_y] $bottom_net $top_net $pattern {*}[shift [list $plate] 0 $row_y]]
        }
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x terminal_y wires pin
            set terminal_y [expr {$terminal_y + $row_y}]
            set wires [shift $wires 0 $row_y]
            lappend shapes {*}$wires
            set ty [dict get $track_y $group $net]
            # A stub on its own track's height is drawn 0.3 um long, past
            # the 0.144 um2 that Metal4 needs
            set end $ty
            if {abs($ty - $terminal_y) < 0.3} {
                set end [expr {$terminal_y + ($ty < $terminal_y ? -0.3 : 0.3)}]
            }
            set stub [segment metal4 $x $terminal_y $x $end]
            lappend shapes $stub [square via3 $x $ty]
            if {$net in $quiet} {
                set pin [lindex [shift [list $pin] 0 $row_y] 0]
                lappend quiet_stubs [list $net $x $terminal_y $ty $wires $pin]
                foreach shape [list {*}$wires $stub] {
                    if {[lindex $shape 0] in {metal3 metal4 metal6}} {
                        lappend quiet_wires [list $net $shape $pin]
                    }
                }
            }
        }
    }
    dict create shapes $shapes uses $uses islands $islands quiet_stubs $quiet_stubs \
        quiet_wires $quiet_wires row_spans $row_spans
}

# Tracks, labels and trunk vias of a channel
proc cocap::tile::channel_tracks {group_tracks track_y trunk ports named} {
    variable quiet
    set shapes {}
    set quiet_wires {}
    set trunk_ys [dict create]
    set vss_tracks {}
    foreach group {upper lower} {
        lassign [dict get $group_tracks $group] assigned spans
        dict for {net span} $spans {
            set ty [dict get $track_y $group $net]
            lassign $span low high
            set track [segment metal3 $low $ty $high $ty]
            lappend shapes $track
            # Every other net is labelled on its first track, so that
            # its extracted name does not rest on the match with the
            # schematic. A layout that fails lvs then still gives the
            # benches the nets that their nodesets and probes name.
            if {$net ni $ports && ![dict exists $named $net]} {
                set middle [expr {($low + $high) / 2.0}]
                dict set named $net [list $net [rect metal3 [expr {$middle - 0.15}] [expr {$ty - 0.15}] [expr {$middle + 0.15}] [expr {$ty + 0.15}]] {}]
            }
            if {$net in $quiet} {
                lappend quiet_wires [list $net $track {}]
            }
            if {[dict exists $trunk $net]} {
                set tx [dict get $trunk $net]
                lappend shapes [square via3 $tx $ty]
                dict lappend trunk_ys $net $ty
            }
            if {$net eq "vss"} {
                lappend vss_tracks [list $low $high $ty]
            }
        }
    }
    dict create shapes $shapes quiet_wires $quiet_wires trunk_ys $trunk_ys \
        vss_tracks $vss_tracks named $named
}

# Shield tracks of a channel
# Each vss shield track at a height of YS runs the quiet tracks' whole
# span and 0.6 um past both ends, and is tied by one via2 at its right end
# to the channel's plane. A tie at each end would close a loop through the
# plane, which the plane's note keeps out of the extracted vss. Gives the
# shapes and each track as its height and ends.
proc cocap::tile::shield_tracks {ys spans planes spine_left width} {
    variable quiet
    if {![llength $ys]} {
        return {{} {}}
    }
    set lows {}
    set highs {}
    dict for {net span} $spans {
        if {$net in $quiet} {
            lappend lows [lindex $span 0]
            lappend highs [lindex $span 1]
        }
    }
    set low [expr {max([tcl::mathfunc::min {*}$lows] - 0.6, $spine_left + 0.3)}]
    set high [expr {min([tcl::mathfunc::max {*}$highs] + 0.6, $width + 0.7)}]
    set shapes {}
    set lines {}
    foreach y $ys {
        lappend shapes [segment metal3 $low $y $high $y]
        lappend lines [list $y $low $high]
        set via [square via2 $high $y]
        if {[piece_under $via $planes] < 0} {
            error "cocap::tile: the shield track at y = [format %.2f $y] ends over no piece of its channel's plane" {} {COCAP TILE}
        }
        lappend shapes $via
    }
    list $shapes $lines
}

proc cocap::tile::shift {shapes dx dy} {
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

# CAPACITOR ISLANDS
# Islands keep 1 um apart, whichever rows they stand in. A bottom plate
# that is neither vss nor a quiet net carries the drive or the outputs,
# and lies over no wiring of a quiet net.
proc cocap::tile::check_islands {islands quiet_wires} {
    variable quiet
    foreach island $islands {
        lassign $island box bottom_net top_net pattern plate
        foreach other $islands {
            lassign $other other_box - - other_pattern
            if {$other_pattern eq $pattern} continue
            if {[overlap [lrange $box 1 4] [lrange $other_box 1 4] 1.0]} {
                error "cocap::tile: islands $pattern and $other_pattern stand less than 1 um apart" {} {COCAP TILE}
            }
        }
        if {$bottom_net eq "vss" || $bottom_net in $quiet} continue
        foreach entry $quiet_wires {
            lassign $entry net shape
            lassign $shape layer u0 v0
            # The island's own top plate reaches its landing on TopMetal1
            if {$net eq $top_net && $layer eq "metal6"} continue
            if {[overlap [lrange $plate 1 4] [lrange $shape 1 4]]} {
                error "cocap::tile: island $pattern, whose bottom plate is $bottom_net, lies over $net at ([format %.2f $u0], [format %.2f $v0])" {} {COCAP TILE}
            }
        }
    }
}

# SHIELDS
# Each quiet stub and escape gets a vss Metal2 strip under it, which joins
# the channel's plane. A strip stops short of any other Metal2 by the
# clearance, at the side away from the stub, so it may end before the pin.
proc cocap::tile::shields {quiet_stubs uses shapes} {
    variable shield_clearance
    set obstacles {}
    foreach use $uses {
        lassign $use leaf name x y orientation
        lassign [dict get [leaf $leaf] outline] left bottom right top
        foreach box [dict get [leaf $leaf] metal2] {
            lassign $box x0 y0 x1 y1
            if {$orientation eq "flipped"} {
                lassign [list [expr {$top - $y1 + $bottom}] [expr {$top - $y0 + $bottom}]] y0 y1
            }
            lappend obstacles [list [expr {$x0 - $left + $x}] [expr {$y0 - $bottom + $y}] \
                [expr {$x1 - $left + $x}] [expr {$y1 - $bottom + $y}]]
        }
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "metal2"} {
            lappend obstacles [list $x0 $y0 $x1 $y1]
        }
    }
    set grown [lmap box $obstacles {
        lassign $box x0 y0 x1 y1
        list [expr {$x0 - $shield_clearance}] [expr {$y0 - $shield_clearance}] \
            [expr {$x1 + $shield_clearance}] [expr {$y1 + $shield_clearance}]
    }]

    set strips {}
    foreach entry $quiet_stubs {
        lassign $entry net x terminal_y ty wires
        # Along the stub, kept from the track's end
        set reach [expr {2 * $shield_clearance}]
        set up [expr {$terminal_y > $ty}]
        set strip [list [expr {$x - $reach}] [expr {min($terminal_y, $ty) - $reach}] \
            [expr {$x + $reach}] [expr {max($terminal_y, $ty) + $reach}]]
        lappend strips [trim $strip $grown [expr {$up ? "bottom" : "top"}]]

        # Along the escape, kept from the stub's end
        foreach shape $wires {
            lassign $shape layer x0 y0 x1 y1
            if {$layer ni {metal3 metal6}} continue
            set strip [list [expr {$x0 - $shield_clearance}] [expr {$y0 - $shield_clearance}] \
                [expr {$x1 + $shield_clearance}] [expr {$y1 + $shield_clearance}]]
            if {$x1 - $x0 >= $y1 - $y0} {
                set anchor [expr {abs($x0 - $x) < abs($x1 - $x) ? "left" : "right"}]
            } else {
                set anchor [expr {abs($y0 - $terminal_y) < abs($y1 - $terminal_y) ? "bottom" : "top"}]
            }
            lappend strips [trim $strip $grown $anchor]
        }
    }
    set strips [lmap strip $strips {
        lassign $strip x0 y0 x1 y1
        expr {$x1 - $x0 > 0.3 && $y1 - $y0 > 0.3 ? $strip : [continue]}
    }]

    # Two strips side by side closer than the space that Metal2 needs are
    # joined across the gap, which would otherwise be a notch of one vss
    # shape.
    set fills {}
    foreach a $strips {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $strips {
            lassign $b bx0 by0 bx1 by1
            set low_x [expr {max($ax0, $bx0)}]
            set high_x [expr {min($ax1, $bx1)}]
            set low_y [expr {max($ay0, $by0)}]
            set high_y [expr {min($ay1, $by1)}]
            if {$high_x > $low_x && $by0 > $ay1 && $by0 - $ay1 < $shield_clearance} {
                lappend fills [list $low_x $ay1 $high_x $by0]
            }
            if {$high_y > $low_y && $bx0 > $ax1 && $bx0 - $ax1 < $shield_clearance} {
                lappend fills [list $ax1 $low_y $bx0 $high_y]
            }
        }
    }
    lmap strip [list {*}$strips {*}$fills] {rect metal2 {*}$strip}
}

# Whether two boxes overlap, or come closer than GAP
proc cocap::tile::overlap {box other {gap 0}} {
    lassign $box x0 y0 x1 y1
    lassign $other u0 v0 u1 v1
    expr {$u0 < $x1 + $gap && $u1 > $x0 - $gap && $v0 < $y1 + $gap && $v1 > $y0 - $gap}
}

# Cuts a strip where it meets an obstacle, keeping the part on the side
# of its anchor
proc cocap::tile::trim {strip obstacles anchor} {
    lassign $strip x0 y0 x1 y1
    foreach box $obstacles {
        if {![overlap [list $x0 $y0 $x1 $y1] $box]} continue
        lassign $box u0 v0 u1 v1
        switch -- $anchor {
            bottom { set y1 [expr {max($y0, $v0)}] }
            top { set y0 [expr {min($y1, $v1)}] }
            left { set x1 [expr {max($x0, $u0)}] }
            right { set x0 [expr {min($x1, $u1)}] }
        }
    }
    list $x0 $y0 $x1 $y1
}

# UNSHIELDED LENGTH
# The length of a wire's centre line that lies neither over a vss strip
# reaching the shield margin past both its sides, nor within the metal
# space around the pin that it leaves, which no shield may enter.
proc cocap::tile::unshielded {shape shields pin} {
    variable wire
    variable shield_margin
    variable shield_clearance
    lassign $shape - x0 y0 x1 y1
    set along_x [expr {$x1 - $x0 >= $y1 - $y0}]
    set half [expr {$wire / 2.0}]
    if {$along_x} {
        lassign [list [expr {$x0 + $half}] [expr {$x1 - $half}] $y0 $y1] low high side0 side1
    } else {
        lassign [list [expr {$y0 + $half}] [expr {$y1 - $half}] $x0 $x1] low high side0 side1
    }
    if {$high <= $low} {
        return 0.0
    }
    set covered {}
    foreach box $shields {
        lassign $box - u0 v0 u1 v1
        if {$along_x} {
            lassign [list $u0 $u1 $v0 $v1] a b c d
        } else {
            lassign [list $v0 $v1 $u0 $u1] a b c d
        }
        if {$c <= $side0 - $shield_margin + 1e-6 && $d >= $side1 + $shield_margin - 1e-6} {
            lappend covered [list $a $b]
        }
    }
    if {$pin ne ""} {
        lassign $pin - u0 v0 u1 v1
        set u0 [expr {$u0 - $shield_clearance}]
        set v0 [expr {$v0 - $shield_clearance}]
        set u1 [expr {$u1 + $shield_clearance}]
        set v1 [expr {$v1 + $shield_clearance}]
        if {$along_x && $v0 < $side1 && $v1 > $side0} {
            lappend covered [list $u0 $u1]
        } elseif {!$along_x && $u0 < $side1 && $u1 > $side0} {
            lappend covered [list $v0 $v1]
        }
    }
    set length 0.0
    set position $low
    foreach span [lsort -real -index 0 $covered] {
        lassign $span a b
        if {$a > $position} {
            set length [expr {$length + min($a, $high) - $position}]
        }
        set position [expr {max($position, $b)}]
        if {$position >= $high} break
    }
    if {$position < $high} {
        set length [expr {$length + $high - $position}]
    }
    expr {max(0.0, $length)}
}

# Unshielded length of each quiet net
proc cocap::tile::quiet_lengths {quiet_wires shields} {
    variable quiet
    set unshielded [dict create]
    foreach net $quiet {
        dict set unshielded $net 0.0
    }
    foreach entry $quiet_wires {
        lassign $entry net shape pin
        dict set unshielded $net [expr {[dict get $unshielded $net] + [unshielded $shape $shields $pin]}]
    }
    dict for {net length} $unshielded {
        dict set unshielded $net [snap $length]
    }
    return $unshielded
}

# GROUND PLANE
# Metal2 wider than 30 um needs slits, so a plane is cut along AXIS into
# equal strips of at most 25 um, 0.6 um apart.
proc cocap::tile::plane {x0 y0 x1 y1 axis} {
    set low [expr {$axis eq "x" ? $x0 : $y0}]
    set high [expr {$axis eq "x" ? $x1 : $y1}]
    set gap 0.6
    set count [expr {int(ceil(($high - $low + $gap) / (25.0 + $gap)))}]
    set size [expr {($high - $low - ($count - 1) * $gap) / $count}]
    set pieces {}
    for {set index 0} {$index < $count} {incr index} {
        set a [expr {$low + $index * ($size + $gap)}]
        set b [expr {$a + $size}]
        if {$axis eq "x"} {
            lappend pieces [rect metal2 $a $y0 $b $y1]
        } else {
            lappend pieces [rect metal2 $x0 $a $x1 $b]
        }
    }
    return $pieces
}

# The index of the first piece of PLANES that holds the via VIA whole, or
# -1 where none does, as over a slit
proc cocap::tile::piece_under {via planes} {
    lassign $via - vx0 vy0 vx1 vy1
    set index 0
    foreach piece $planes {
        lassign $piece - px0 py0 px1 py1
        if {$vx0 >= $px0 && $vx1 <= $px1 && $vy0 >= $py0 && $vy1 <= $py1} {
            return $index
        }
        incr index
    }
    return -1
}

# Each piece of the plane is tied to vss by one via2, the first in the
# order of the vss tracks at their trunk end and every 20 um along them
# that lands on it and not in a slit. With a via at each of those
# places, the extracted plane became a mesh that made one KLU
# factorisation of the block 2.3 times as slow.
proc cocap::tile::plane_ties {vss_tracks planes} {
    set vias {}
    set tied {}
    foreach track $vss_tracks {
        lassign $track low high ty
        set xs {}
        for {set x $low} {$x <= $high} {set x [expr {$x + 20.0}]} {
            lappend xs $x
        }
        foreach x [list {*}$xs $high] {
            set via [square via2 $x $ty]
            set index [piece_under $via $planes]
            if {$index >= 0 && $index ni $tied} {
                lappend vias $via
                lappend tied $index
            }
        }
    }
    return $vias
}
