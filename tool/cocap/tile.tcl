namespace eval cocap::tile {
    # Wires, stubs and tracks are 0.3 um wide on a 0.52 um pitch, which
    # keeps every via pad of 0.3 um 0.22 um from its neighbours, past the
    # 0.21 um metal space.
    variable wire 0.3
    variable pitch 0.52
    variable grid 0.005

    # Cap islands
    # The top plates of an island are joined on TopMetal1 and brought down
    # through a landing left of the island, clear of its Metal5 by more
    # than the wide-metal space. Islands stand this far apart so that two
    # TopMetal1 plates keep their 1.64 um space.
    variable landing 3.2
    variable island_gap 4.4
    variable plate_inset 0.8

    # The landing's TopMetal1 is 2 um wide, past the 1.64 um that TopMetal1
    # needs
    variable landing_width 2.0

    variable via_layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}

    # Quiet nets
    # The two OTA inputs and the floating middle of Cr0's half unit, which
    # couples into the reference input. They keep empty places beside their
    # tracks and stubs, vss shield lines beside their trunks, and run over
    # vss Metal2 along their whole length.
    variable quiet {sense reference_input cr_half}

    # Capacitor islands laid over a row stand this far into the channel
    # below it, so that their bottom plate's via and their landing lie over
    # the channel's ground plane. Where a top plate is a quiet net, the
    # whole TopMetal1 landing lies over the plane.
    variable overhang 3.3
    variable quiet_overhang 3.65
}

# TILE A BLOCK
proc cocap::tile {block args} {
    if {$block ne "frontend"} {
        error "cocap::tile: no block '$block', only frontend" {} {COCAP OPTION}
    }
    set options [cocap::options "cocap::tile frontend" $args {
        size      {"" ""}
        floorplan {"" ""}
        layout    {"" ""}
        out       {"" ""}
    }]
    dict with options {}
    foreach {name default} [list size build/frontend/size.tcl floorplan layout/floorplan.tcl \
                                layout layout out build/tile/cocap_frontend.mag] {
        if {[set $name] eq ""} {
            set $name [file join $cocap::root $default]
        }
    }

    # A failed run leaves no layout, so the old one goes first
    file delete -force $out
    set plan [tile::plan $size $floorplan $layout]

    # Quiet nets
    # The plan's rule is that the inputs run over the vss shield along their
    # whole length, so a floorplan that leaves any of a quiet net's wiring
    # over no vss Metal2 is refused.
    set open {}
    dict for {net length} [dict get $plan unshielded] {
        puts "tile: [format %.2f $length] um of $net over no vss Metal2"
        if {$length > 0.005} {
            lappend open "[format %.2f $length] um of $net"
        }
    }
    if {[llength $open]} {
        error "cocap::tile: the floorplan leaves [join $open { and }] over no vss Metal2" {} {COCAP TILE}
    }
    if {[info commands ::magic::box] eq ""} {
        error "cocap::tile: run inside Magic, as the layout is drawn there" {} {COCAP MAGIC}
    }
    tile::draw $plan $layout $out
    return $out
}

# READ SIZE.TCL
# size.tcl is the tool's own output, so it runs in a safe interpreter that
# can only set the two arrays.
proc cocap::tile::read_sizes {path} {
    if {![file exists $path]} {
        error "cocap::tile: no $path, run cocap::size frontend first" {} {COCAP TILE}
    }
    set reader [interp create -safe]
    set code [catch {$reader eval [cocap::read_text $path]} message]
    if {!$code} {
        set sizes [$reader eval {array get size}]
        set counts [$reader eval {array get count}]
    }
    interp delete $reader
    if {$code} {
        error "cocap::tile: $path does not read: $message" {} {COCAP TILE}
    }
    if {[llength $counts] == 0} {
        error "cocap::tile: $path gives no leaf counts" {} {COCAP TILE}
    }
    return [list $sizes $counts]
}

# LEAF VIEWS
# Outline and ports of a leaf from its .mag, in um
proc cocap::tile::read_leaf {path} {
    if {![file exists $path]} {
        error "cocap::tile: no leaf [file rootname [file tail $path]] ($path)" {} {COCAP TILE}
    }
    set unit 0.01
    set layer ""
    set box {}
    set pins [dict create]
    set metal2 {}
    set label {}
    foreach line [split [cocap::read_text $path] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                set box [merge $box [list $x0 $y0 $x1 $y1]]
            }
            if {$layer eq "metal2"} {
                lappend metal2 [scale [list $x0 $y0 $x1 $y1] $unit]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> metal x0 y0 x1 y1 name]} {
            set label [list $name $metal $x0 $y0 $x1 $y1]
        } elseif {[regexp {^port \d+} $line] && $label ne ""} {
            lassign $label name metal x0 y0 x1 y1
            dict set pins $name [list $metal {*}[scale [list $x0 $y0 $x1 $y1] $unit]]
            set label {}
        }
    }
    if {$box eq "" || [dict size $pins] == 0} {
        error "cocap::tile: $path holds no drawn leaf with ports" {} {COCAP TILE}
    }
    return [dict create outline [scale $box $unit] pins $pins metal2 $metal2]
}

proc cocap::tile::scale {box unit} {
    lmap value $box {snap [expr {$value * $unit}]}
}

proc cocap::tile::merge {box other} {
    if {$box eq ""} {
        return $other
    }
    lassign $box x0 y0 x1 y1
    lassign $other u0 v0 u1 v1
    list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
}

proc cocap::tile::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

# FLOORPLAN
# The floorplan is Tcl that calls escape and band, read in a safe
# interpreter.
proc cocap::tile::read_floorplan {path} {
    if {![file exists $path]} {
        error "cocap::tile: no floorplan $path" {} {COCAP TILE}
    }
    set reader [interp create -safe]
    $reader eval {
        set escapes {}
        set bands {}
        proc escape {leaf port args} {
            lappend ::escapes [list $leaf $port $args]
        }
        proc band {args} {
            lappend ::bands $args
        }
    }
    set code [catch {$reader eval [cocap::read_text $path]} message]
    if {!$code} {
        set escapes [$reader eval {set escapes}]
        set bands [$reader eval {set bands}]
    }
    interp delete $reader
    if {$code} {
        error "cocap::tile: floorplan $path does not read: $message" {} {COCAP TILE}
    }
    return [list $escapes $bands]
}

# PLAN
# Places every instance of the tool's connectivity by the floorplan and
# routes every net. The result is a list of uses, paints and labels in um.
proc cocap::tile::plan {size_path floorplan_path layout {block {}}} {
    lassign [read_sizes $size_path] sizes counts
    if {$block eq ""} {
        set instances [cocap::frontend::instances $sizes]
        set ports $cocap::frontend::ports
    } else {
        set instances [dict get $block instances]
        set ports [dict get $block ports]
    }

    # Counts
    # Every leaf that size.tcl names must exist, and the connectivity must
    # ask for the same number of each.
    set leaves [dict create]
    foreach {leaf count} $counts {
        if {![string is integer -strict $count] || $count <= 0} {
            error "cocap::tile: size.tcl asks for $count of $leaf, not a count above zero" {} {COCAP TILE}
        }
        dict set leaves $leaf [read_leaf [file join $layout $leaf.mag]]
    }
    set built [cocap::leaf_counts $instances]
    dict for {leaf count} $built {
        if {![dict exists $counts $leaf]} {
            error "cocap::tile: the block uses $leaf, which size.tcl does not count" {} {COCAP TILE}
        }
    }
    foreach {leaf count} $counts {
        set used [expr {[dict exists $built $leaf] ? [dict get $built $leaf] : 0}]
        if {$used != $count} {
            error "cocap::tile: size.tcl asks for $count of $leaf and the block uses $used" {} {COCAP TILE}
        }
    }

    lassign [read_floorplan $floorplan_path] escapes bands
    variable state
    set state [dict create leaves $leaves instances [dict create] escapes [dict create] \
        shapes {} uses {} stubs {} rows {} ports $ports]
    foreach instance $instances {
        lassign $instance name leaf pins
        set ports [dict keys [dict get $leaves $leaf pins]]
        if {[string match cocap_cmim_* $leaf]} {
            set ports {top bot}
        }
        if {[llength $ports] != [llength $pins]} {
            error "cocap::tile: $name has [llength $pins] pins and $leaf [llength $ports] ports" {} {COCAP TILE}
        }
        dict set state instances $name [dict create leaf $leaf nets [dict create {*}[concat {*}[lmap port $ports net $pins {list $port $net}]]] placed 0]
    }
    foreach entry $escapes {
        lassign $entry leaf port spec
        dict set state escapes $leaf $port $spec
    }

    place $bands
    route
    return [dict create uses [dict get $state uses] shapes [dict get $state shapes] \
        labels [dict get $state labels] outline [dict get $state outline] counts $counts \
        unshielded [dict get $state unshielded] bands [dict get $state band_spans] \
        shield_tracks [dict get $state shield_tracks]]
}

# SHAPES
proc cocap::tile::rect {layer x0 y0 x1 y1} {
    list $layer [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
}

# A square of side SIZE around a point
proc cocap::tile::square {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A wire of the routing width along a horizontal or vertical segment
proc cocap::tile::segment {layer x0 y0 x1 y1} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# The vias from one metal up to another, each a box of W by H at (X, Y)
proc cocap::tile::vias {from to x y {width 0.3} {height 0.3}} {
    set order {metal1 metal2 metal3 metal4 metal5}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0} {
        error "cocap::tile: no via stack from $from to $to" {} {COCAP TILE}
    }
    set shapes {}
    for {set level $first} {$level < $last} {incr level} {
        lappend shapes [rect via[expr {$level + 1}] [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
        # A metal between two vias gets a pad of 0.16 um2, past its minimum
        # area of 0.144 um2
        if {$level > $first} {
            lappend shapes [square [lindex $order $level] $x $y 0.4]
        }
    }
    return $shapes
}

# INSTANCES OF A ROW
# Instances whose names match PATTERN, in the connectivity's order. A
# pattern ending in # takes the numbered instances of that prefix in
# numeric order.
proc cocap::tile::take {pattern} {
    variable state
    set found {}
    if {[string index $pattern end] eq "#"} {
        set prefix [string range $pattern 0 end-1]
        set numbered {}
        dict for {name instance} [dict get $state instances] {
            if {[regexp "^[string map {* .*} $prefix](\\d+)\$" $name -> number]} {
                lappend numbered [list $number $name]
            }
        }
        set found [lmap pair [lsort -integer -index 0 $numbered] {lindex $pair 1}]
    } else {
        dict for {name instance} [dict get $state instances] {
            if {[string match $pattern $name]} {
                lappend found $name
            }
        }
    }
    if {[llength $found] == 0} {
        error "cocap::tile: the floorplan's '$pattern' matches no instance" {} {COCAP TILE}
    }
    foreach name $found {
        if {[dict get $state instances $name placed]} {
            error "cocap::tile: $name is placed twice by the floorplan" {} {COCAP TILE}
        }
        dict set state instances $name placed 1
    }
    return $found
}

proc cocap::tile::instance {name} {
    variable state
    dict get $state instances $name
}

proc cocap::tile::leaf {name} {
    variable state
    dict get $state leaves $name
}

# ROWS
# A row lies at x from 0 and y from 0. Each use is a leaf, its instance,
# the lower left corner of its outline and its orientation. Its terminals are the points where
# a net leaves it on a vertical Metal4 stub towards the channel, each a
# net, an x, a y and the shapes that bring the pin to that point.
proc cocap::tile::row {spec toward {avoid {}}} {
    set kind [lindex $spec 0]
    set parts [lrange $spec 1 end]
    switch -- $kind {
        leaves { set row [dict merge [leaves_row $parts $toward] {islands {}}] }
        chain { set row [dict merge [chain_row $parts $toward] {islands {}}] }
        caps { set row [caps_row $parts $toward $avoid] }
        default {
            error "cocap::tile: the floorplan has a row of '$kind', not leaves, chain or caps" {} {COCAP TILE}
        }
    }
    dict set row toward $toward
    return $row
}

# Where each port of a leaf leaves it: a via stack at a point, an
# optional Metal3 path, and a side
proc cocap::tile::escape {leaf port} {
    variable state
    lassign [dict get [leaf $leaf] pins $port] metal x0 y0 x1 y1
    lassign [dict get [leaf $leaf] outline] left bottom right top
    set spec [dict create at [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] \
        via [list [expr {min(0.3, $x1 - $x0)}] [expr {min(0.3, $y1 - $y0)}]] route {}]
    dict set spec side [expr {($x0 + $x1) < ($left + $right) ? "left" : "right"}]
    dict set spec metal $metal
    if {[dict exists $state escapes $leaf $port]} {
        set spec [dict merge $spec [dict get $state escapes $leaf $port]]
    }
    return $spec
}

# Leaves side by side, with the stubs of their pins in the gaps between
proc cocap::tile::leaves_row {patterns toward} {
    variable pitch
    variable quiet
    set names {}
    foreach pattern $patterns {
        lappend names {*}[take $pattern]
    }
    set minimum_gap 2.0
    set uses {}
    set terminals {}
    set height 0
    set cursor 0.0
    set waiting 0
    foreach name $names {
        set leaf [dict get [instance $name] leaf]
        lassign [dict get [leaf $leaf] outline] left bottom right top
        # A quiet net's stub leaves the place next to the leaf empty, so
        # that its shield keeps clear of the leaf's Metal2, and it comes
        # before the other stubs on its side.
        set escapes {}
        set others {}
        set count [dict create left 0 right 0]
        set shifted [dict create left 0 right 0]
        foreach port [dict keys [dict get [leaf $leaf] pins]] {
            set spec [escape $leaf $port]
            set side [dict get $spec side]
            dict incr count $side
            if {[dict get [instance $name] nets $port] in $quiet} {
                lappend escapes $port $spec
                if {![dict get $shifted $side]} {
                    dict set shifted $side 1
                    dict incr count $side
                }
            } else {
                lappend others $port $spec
            }
        }
        lappend escapes {*}$others
        set gap [expr {max($minimum_gap, $pitch * ($waiting + [dict get $count left]) + 0.6)}]
        set x [expr {$cursor + $gap}]
        set origin_x [snap [expr {$x - $left}]]
        set origin_y [snap [expr {-$bottom}]]
        lappend uses [list $leaf $name [snap $x] 0 normal]
        set height [expr {max($height, $top - $bottom)}]

        # Stubs fill the gap outwards from the leaf's edge
        set placed $shifted
        foreach {port spec} $escapes {
            set net [dict get [instance $name] nets $port]
            set side [dict get $spec side]
            set index [dict get $placed $side]
            dict incr placed $side
            set stub [expr {$side eq "left" ? $origin_x + $left - 0.45 - $index * $pitch
                                             : $origin_x + $right + 0.45 + $index * $pitch}]
            lassign [dict get $spec at] px py
            set px [expr {$px + $origin_x}]
            set py [expr {$py + $origin_y}]
            set wires [vias [dict get $spec metal] metal3 $px $py {*}[dict get $spec via]]
            set points [list $px $py]
            foreach {wx wy} [dict get $spec route] {
                lappend points [expr {$wx + $origin_x}] [expr {$wy + $origin_y}]
            }
            lappend points $stub [lindex $points end]
            foreach {ax ay} [lrange $points 0 end-2] {bx by} [lrange $points 2 end] {
                lappend wires [segment metal3 $ax $ay $bx $by]
            }
            lappend wires {*}[vias metal3 metal4 $stub [lindex $points end]]
            lassign [dict get [leaf $leaf] pins $port] - x0 y0 x1 y1
            set pin [rect [dict get $spec metal] [expr {$x0 + $origin_x}] [expr {$y0 + $origin_y}] \
                [expr {$x1 + $origin_x}] [expr {$y1 + $origin_y}]]
            lappend terminals [list $net [snap $stub] [snap [lindex $points end]] $wires $pin]
        }
        set cursor [expr {$origin_x + $right}]
        set waiting [dict get $count right]
    }
    set width [expr {$cursor + $pitch * $waiting + 0.6}]
    dict create uses $uses shapes {} terminals $terminals height $height width $width
}

# RPPD CHAINS
# Segments abut, every second one upside down, so that each joint is a
# short Metal2 bridge between neighbouring pins. A Metal1 bar along the
# rings' bottom sides joins the rings to vss, and only the chain's two
# ends and its vss leave the row.
proc cocap::tile::chain_row {patterns toward} {
    set cursor 1.0
    set uses {}
    set shapes {}
    set terminals {}
    set height 0
    foreach pattern $patterns {
        set names [take $pattern#]
        set first [lindex $names 0]
        set leaf [dict get [instance $first] leaf]
        lassign [dict get [leaf $leaf] outline] left bottom right top
        set width [expr {$right - $left}]
        set height [expr {max($height, $top - $bottom)}]
        set start $cursor

        # Every second segment is upside down, so that the last segment's
        # far end, the chain's output, lies next to the channel
        set count [llength $names]
        set flips {}
        for {set index 0} {$index < $count} {incr index} {
            lappend flips [expr {(($toward eq "up") + $count - 1 - $index) % 2}]
        }
        set index 0
        foreach name $names {
            if {[dict get [instance $name] leaf] ne $leaf} {
                error "cocap::tile: chain $pattern mixes leaves" {} {COCAP TILE}
            }
            set x [expr {$cursor + $index * $width}]
            lappend uses [list $leaf $name [snap $x] 0 [expr {[lindex $flips $index] ? "flipped" : "normal"}]]
            incr index
        }
        set end [expr {$start + $index * $width}]

        # Bridges
        for {set index 0} {$index < [llength $names] - 1} {incr index} {
            set here [lindex $names $index]
            set next [lindex $names $index+1]
            if {[dict get [instance $here] nets b] ne [dict get [instance $next] nets a]} {
                error "cocap::tile: $here and $next of chain $pattern do not share a net" {} {COCAP TILE}
            }
            lassign [pin $leaf b [expr {$start + $index * $width}] [lindex $flips $index] $top] - bx0 by0 bx1 by1
            lassign [pin $leaf a [expr {$start + ($index + 1) * $width}] [lindex $flips $index+1] $top] - ax0 ay0 ax1 ay1
            lappend shapes [rect metal2 $bx0 $by0 $ax1 $ay1]
        }

        # vss bar
        lassign [dict get [leaf $leaf] pins vss] - vx0 vy0 vx1 vy1
        set bar_y [expr {($vy0 + $vy1) / 2.0}]
        lappend shapes [rect metal1 [expr {$start + $vx0}] [expr {$bar_y - 0.15}] [expr {$end - $vx0}] [expr {$bar_y + 0.15}]]
        set vss_x [expr {$start + ($vx0 + $vx1) / 2.0}]
        lappend terminals [list [dict get [instance $first] nets vss] [snap $vss_x] [snap $bar_y] [vias metal1 metal4 $vss_x $bar_y] \
            [square metal1 $vss_x $bar_y 0.4]]

        # Ends
        set last [expr {[llength $names] - 1}]
        foreach {name port index} [list $first a 0 [lindex $names end] b $last] {
            lassign [pin $leaf $port [expr {$start + $index * $width}] [lindex $flips $index] $top] metal x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            lappend terminals [list [dict get [instance $name] nets $port] [snap $x] [snap $y] [vias $metal metal4 $x $y] \
                [rect $metal $x0 $y0 $x1 $y1]]
        }
        set cursor [expr {$end + 2.0}]
    }
    dict create uses $uses shapes $shapes terminals $terminals height $height width [expr {$cursor - 1.0}]
}

# A pin of a leaf placed at X, upside down when FLIPPED
proc cocap::tile::pin {leaf port x flipped top} {
    lassign [dict get [leaf $leaf] pins $port] metal x0 y0 x1 y1
    if {$flipped} {
        lassign [list [expr {$top - $y1}] [expr {$top - $y0}]] y0 y1
    }
    list $metal [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
}

# CAP ISLANDS
# Each island is a block of units of one leaf with one top and one bottom
# net, given as a list of patterns and its number of rows. Abutting units share
# their Metal5 bottom plate, and one TopMetal1 plate joins their tops.
# The bottom plate leaves on the margin that faces the channel, the top
# plate through its landing on the channel side.
proc cocap::tile::caps_row {islands toward {avoid {}}} {
    variable landing
    variable island_gap
    variable plate_inset
    variable landing_width
    variable pitch
    set cursor [expr {$landing + 0.5}]
    set uses {}
    set shapes {}
    set terminals {}
    set placed {}
    set height 0
    foreach island $islands {
        lassign $island patterns rows
        set names {}
        foreach pattern $patterns {
            lappend names {*}[take $pattern]
        }
        set pattern [lindex $patterns 0]
        set first [lindex $names 0]
        set leaf [dict get [instance $first] leaf]
        set top_net [dict get [instance $first] nets top]
        set bottom_net [dict get [instance $first] nets bot]
        foreach name $names {
            if {[dict get [instance $name] leaf] ne $leaf || [dict get [instance $name] nets top] ne $top_net
                || [dict get [instance $name] nets bot] ne $bottom_net} {
                error "cocap::tile: island $pattern mixes leaves or nets" {} {COCAP TILE}
            }
        }
        lassign [dict get [leaf $leaf] outline] left bottom right top
        set size [expr {$right - $left}]
        set columns [expr {([llength $names] + $rows - 1) / $rows}]

        # Over a row, the landing's and the bottom plate's stubs keep a
        # pitch from the row's own stubs. The island moves right until its
        # landing and some place along its margin are both clear, and the
        # bottom plate's via takes that place.
        set island_width [expr {$columns * $size}]
        for {set tries 0} {$tries < 200} {incr tries} {
            set plate_x ""
            if {[clear [expr {$cursor - $landing + 0.9}] $avoid]} {
                for {set x [expr {$cursor + 0.5}]} {$x <= $cursor + $island_width - 0.5} {set x [expr {$x + $pitch / 2.0}]} {
                    if {[clear $x $avoid]} {
                        set plate_x $x
                        break
                    }
                }
            }
            if {$plate_x ne ""} break
            set cursor [expr {$cursor + $pitch}]
        }
        if {$plate_x eq ""} {
            error "cocap::tile: island $pattern finds no place clear of the row's stubs" {} {COCAP TILE}
        }
        set index 0
        foreach name $names {
            set column [expr {$index % $columns}]
            set row [expr {$index / $columns}]
            # Rows fill from the channel side, so a short row lies away from it
            if {$toward eq "up"} {
                set row [expr {$rows - 1 - $row}]
            }
            lappend uses [list $leaf $name [snap [expr {$cursor + $column * $size}]] [snap [expr {$row * $size}]] normal]
            incr index
        }
        set island_width [expr {$columns * $size}]
        set island_height [expr {$rows * $size}]
        set height [expr {max($height, $island_height)}]

        # Top plate and landing
        set plate_top [expr {$island_height - $plate_inset}]
        lappend shapes [rect metal6 [expr {$cursor + $plate_inset}] $plate_inset [expr {$cursor + $island_width - $plate_inset}] $plate_top]
        if {$toward eq "down"} {
            set band [list $plate_inset [expr {$plate_inset + $landing_width}]]
        } else {
            set band [list [expr {$plate_top - $landing_width}] $plate_top]
        }
        set land_x [expr {$cursor - $landing + 0.9}]
        set land_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        set wires [list [rect metal6 [expr {$cursor - $landing}] [lindex $band 0] [expr {$cursor + $plate_inset}] [lindex $band 1]] \
            [square metal5 $land_x $land_y 1.2] [square via5 $land_x $land_y 0.62] {*}[vias metal4 metal5 $land_x $land_y]]
        lappend terminals [list $top_net [snap $land_x] [snap $land_y] $wires [square metal5 $land_x $land_y 1.2]]
        lappend placed [list [rect island [expr {$cursor - $landing}] 0 [expr {$cursor + $island_width}] $island_height] \
            $bottom_net $top_net $pattern [rect island $cursor 0 [expr {$cursor + $island_width}] $island_height]]

        # Bottom plate on the margin of the unit that faces the channel
        set plate_y [expr {$toward eq "down" ? 0.3 : $island_height - 0.3}]
        lappend terminals [list $bottom_net [snap $plate_x] [snap $plate_y] [vias metal4 metal5 $plate_x $plate_y] \
            [square metal5 $plate_x $plate_y 0.4]]
        set cursor [expr {$cursor + $island_width + $island_gap}]
    }
    dict create uses $uses shapes $shapes terminals $terminals height $height \
        width [expr {$cursor - $island_gap + 0.5}] islands $placed
}

proc cocap::tile::clear {x avoid} {
    variable pitch
    foreach other $avoid {
        if {abs($x - $other) < $pitch - 1e-6} {
            return 0
        }
    }
    return 1
}

# BANDS
# A band is a row below a channel and a row above it, either of which may
# be left out. Stubs of the lower row rise into the channel and stubs of
# the upper row fall into it, each onto its own group of tracks.
proc cocap::tile::place {bands} {
    variable state
    variable overhang
    variable quiet_overhang
    variable quiet
    set placed {}
    foreach spec $bands {
        if {[llength $spec] % 2 || [llength $spec] == 0} {
            error "cocap::tile: a band is 'below ROW above ROW', not '$spec'" {} {COCAP TILE}
        }
        set band [dict create below {} above {} over {}]
        foreach {where row} $spec {
            if {$where ni {below above over}} {
                error "cocap::tile: a band has rows below, above and over, not '$where'" {} {COCAP TILE}
            }
        }
        foreach where {below above over} {
            if {![dict exists $spec $where]} continue
            set row [dict get $spec $where]
            if {$where eq "over"} {
                if {[lindex $row 0] ne "caps"} {
                    error "cocap::tile: only capacitor islands lie over a row, not '[lindex $row 0]'" {} {COCAP TILE}
                }
                set avoid {}
                if {[dict get $band above] ne ""} {
                    set avoid [lmap terminal [dict get $band above terminals] {lindex $terminal 1}]
                }
                set over [row $row down $avoid]
                dict set over overhang $overhang
                foreach island [dict get $over islands] {
                    if {[lindex $island 2] in $quiet} {
                        dict set over overhang $quiet_overhang
                    }
                }
                dict set band over $over
            } else {
                dict set band $where [row $row [expr {$where eq "below" ? "up" : "down"}]]
            }
        }
        lappend placed $band
    }
    set missing {}
    dict for {name instance} [dict get $state instances] {
        if {![dict get $instance placed]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "cocap::tile: the floorplan places no [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}]" {} {COCAP TILE}
    }
    dict set state bands $placed
}

# DRAW
# Runs in Magic. Every instance is placed with the lower left corner of its
# outline where the plan puts it, whatever Magic does with the orientation.
proc cocap::tile::draw {plan layout out} {
    set cell [file rootname [file tail $out]]
    file mkdir [file dirname $out]

    # Magic keeps the path of each leaf relative to the folder of the
    # block's .mag, so it runs from there.
    set here [pwd]
    cd [file dirname $out]
    addpath [relative [pwd] [file normalize [file join $here $layout]]]
    load $cell -silent
    select top cell
    foreach use [dict get $plan uses] {
        lassign $use leaf name x y orientation
        box ${x}um ${y}um ${x}um ${y}um
        if {$orientation eq "flipped"} {
            getcell $leaf v
        } else {
            getcell $leaf
        }
        identify $name
        lassign [select bbox] cx cy
        move [expr {$x - $cx}]um [expr {$y - $cy}]um
        select clear
    }
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
    foreach label [dict get $plan labels] {
        lassign $label name shape index
        lassign $shape layer x0 y0 x1 y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        if {$index ne ""} {
            port make $index
        }
    }
    box 0 0 0 0
    save $cell
    cd $here
}

proc cocap::tile::relative {from to} {
    set from [file split $from]
    set to [file split $to]
    set common 0
    while {$common < min([llength $from], [llength $to]) && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set path [lrepeat [expr {[llength $from] - $common}] ..]
    file join {*}$path {*}[lrange $to $common end]
}

# COUPLING
# The extracted netlist names each node NET or NET__PIECE. The coupling of
# a net to another is the sum of the capacitors between their nodes, and
# capacitors inside one net are left out.
proc cocap::tile::coupling {path nets} {
    if {![file exists $path]} {
        error "cocap::tile: no extracted netlist $path" {} {COCAP TILE}
    }
    set sums [dict create]
    foreach net $nets {
        dict set sums $net [dict create]
    }
    set found 0
    set number 0
    foreach line [split [cocap::read_text $path] \n] {
        incr number
        if {![string match {[Cc]*} $line]} continue
        if {[llength $line] != 4} {
            error "cocap::tile: $path:$number is not a capacitor of two nodes and a value: $line" {} {COCAP TILE}
        }
        lassign $line name a b value
        if {[catch {cocap::value $value F} farad] || $farad < 0} {
            error "cocap::tile: $path:$number has no capacitance in '$value'" {} {COCAP TILE}
        }
        incr found
        set a [lindex [split [string map {__ \x01} $a] \x01] 0]
        set b [lindex [split [string map {__ \x01} $b] \x01] 0]
        if {$a eq $b} continue
        foreach {here there} [list $a $b $b $a] {
            if {[dict exists $sums $here]} {
                set old [expr {[dict exists $sums $here $there] ? [dict get $sums $here $there] : 0.0}]
                dict set sums $here $there [expr {$old + $farad}]
            }
        }
    }
    if {$found == 0} {
        error "cocap::tile: $path holds no capacitor" {} {COCAP TILE}
    }
    dict map {net others} $sums {
        lsort -real -decreasing -index 1 [lmap {other value} $others {list $other $value}]
    }
}
