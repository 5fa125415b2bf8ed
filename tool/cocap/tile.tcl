namespace eval cocap::tile {
    # Wires, stubs and tracks are 0.3 um wide on a 0.52 um pitch, which
    # keeps every via pad of 0.3 um 0.22 um from its neighbours, past the
    # 0.21 um metal space.
    variable wire 0.3
    variable pitch 0.52
    variable grid 0.005

    # Metal2 ground plane keeps this far from any leaf, past the 0.6 um
    # space that a line wider than 10 um needs
    variable plane_margin 0.7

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

    # A shield reaches this far past each side of the wire above it, and
    # keeps this far from Metal2 of any other net
    variable shield_margin 0.15
    variable shield_clearance 0.3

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
        unshielded [dict get $state unshielded] bands [dict get $state band_spans]]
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

proc cocap::tile::shift {shapes dx dy} {
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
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

# TRACKS
# Left-edge packing: nets sorted by their left end share a track while
# they keep 1.2 um apart. Each quiet net takes a track of its own with an
# empty track on either side. The quiet block starts at place SKIP, and
# the other nets fill the places before it first.
proc cocap::tile::tracks {spans {quiet {}} {skip 0}} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set assigned [dict create]
    set block 0
    foreach entry $order {
        lassign $entry net
        if {$net in $quiet} {
            dict set assigned $net [expr {$skip + $block + 1}]
            incr block 3
        }
    }
    if {$block == 0} {
        set skip 0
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
    list $count $assigned
}

proc cocap::tile::route {} {
    variable state
    variable wire
    variable pitch
    variable plane_margin
    variable quiet
    set ports [dict get $state ports]
    set bands [dict get $state bands]

    # Nets that leave their group of tracks run through a trunk, and so
    # does every port, for its label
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

    # TRUNKS
    # A net that reaches the rows of bands FIRST to LAST runs on a Metal4
    # trunk over the leaves there, at the place nearest the middle of its
    # terminals that keeps a pitch from every stub of those bands, from
    # every leaf with a quiet pin and from every other trunk. Quiet nets,
    # and nets that find no such place, run in the spine left of the rows.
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
    # The quiet trunks stand next to the rows, each two places from a vss
    # shield line on either side, and the others beyond them. With empty
    # places alone, the sense trunk ran 1.56 um from rst over the spine's
    # whole height, 9.6 fF in the extraction. The empty place between a
    # trunk and its shield keeps the shield from adding much to the
    # input's own capacitance.
    # Places count from the rows leftwards. Quiet trunk K takes place
    # 4 K + 2 between shield lines at 4 K and 4 K + 4, and the others
    # follow the last shield line.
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
    set cover 0.0
    set y 0.0
    foreach band $bands {
        # Track groups
        # The upper group serves the row above the channel and the islands
        # over it, from the channel's top down. The lower group serves the
        # row below, from the channel's bottom up, so that a quiet net's
        # track lies next to its row and its stub crosses no other track.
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
            lassign [tracks $spans $quiet $skip] count assigned
            dict set group_tracks $group [list $assigned $spans]
            lappend counts $count
        }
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

        # Ground plane under the channel
        lappend planes {*}[plane $spine_left [expr {$channel_bottom + $plane_margin}] \
            [expr {$width + 1.0}] [expr {$channel_top - $plane_margin}] y]
        set above [dict get $band above]
        set band_top [expr {$channel_top + ($above eq "" ? 0 : [dict get $above height])}]
        lappend band_spans [list $y $band_top]
        set y [expr {$band_top + 2.0}]
    }
    set top [expr {max($y - 2.0, $cover)}]

    # Spine
    # Each port is labelled at the upper end of its trunk, and the Metal2
    # plane under the spine joins the channels'.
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

    lappend planes {*}[plane $spine_left 0 -$plane_margin $top x]
    set shields [shields $quiet_stubs $uses $shapes]
    lappend shapes {*}$planes {*}$shields

    # Each piece of the plane is tied to vss by one via2, the first in the
    # order of the vss tracks at their trunk end and every 20 um along them
    # that lands on it and not in a slit. With a via at each of those
    # places, the extracted plane became a mesh that made one KLU
    # factorisation of the block 2.3 times as slow.
    set tied {}
    foreach track $vss_tracks {
        lassign $track low high ty
        set xs {}
        for {set x $low} {$x <= $high} {set x [expr {$x + 20.0}]} {
            lappend xs $x
        }
        foreach x [list {*}$xs $high] {
            set via [square via2 $x $ty]
            lassign $via - vx0 vy0 vx1 vy1
            set index 0
            foreach piece $planes {
                lassign $piece - px0 py0 px1 py1
                if {$vx0 >= $px0 && $vx1 <= $px1 && $vy0 >= $py0 && $vy1 <= $py1} {
                    if {$index ni $tied} {
                        lappend shapes $via
                        lappend tied $index
                    }
                    break
                }
                incr index
            }
        }
    }

    check_islands $islands $quiet_wires
    set unshielded [dict create]
    foreach net $quiet {
        dict set unshielded $net 0.0
    }
    foreach entry $quiet_wires {
        lassign $entry net shape pin
        dict set unshielded $net [expr {[dict get $unshielded $net] + [unshielded $shape [list {*}$planes {*}$shields] $pin]}]
    }
    dict for {net length} $unshielded {
        dict set unshielded $net [snap $length]
    }

    dict set state uses $uses
    dict set state shapes $shapes
    dict set state labels [list {*}$labels {*}[dict values $named]]
    dict set state unshielded $unshielded
    dict set state band_spans $band_spans
    dict set state outline [list [snap $spine_left] 0 [snap [expr {$width + 1.0}]] [snap $top]]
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
