namespace eval cocap::tile {
    # Wires, stubs and tracks are 0.3 um wide on a 0.6 um pitch, which keeps
    # every via pad of 0.3 um clear of its neighbours by more than the
    # 0.21 um metal space.
    variable wire 0.3
    variable pitch 0.6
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

    variable via_layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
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
    set label {}
    foreach line [split [cocap::read_text $path] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                set box [merge $box [list $x0 $y0 $x1 $y1]]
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
    return [dict create outline [scale $box $unit] pins $pins]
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
proc cocap::tile::plan {size_path floorplan_path layout} {
    lassign [read_sizes $size_path] sizes counts
    set instances [cocap::frontend::instances $sizes]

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
        shapes {} uses {} stubs {} rows {}]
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
        unshielded [dict get $state unshielded]]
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
proc cocap::tile::row {spec toward} {
    set kind [lindex $spec 0]
    set parts [lrange $spec 1 end]
    switch -- $kind {
        leaves { set row [leaves_row $parts $toward] }
        chain { set row [chain_row $parts $toward] }
        caps { set row [caps_row $parts $toward] }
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
        set escapes {}
        set count [dict create left 0 right 0]
        foreach port [dict keys [dict get [leaf $leaf] pins]] {
            set spec [escape $leaf $port]
            dict incr count [dict get $spec side]
            lappend escapes $port $spec
        }
        set gap [expr {max($minimum_gap, $pitch * ($waiting + [dict get $count left]) + 0.6)}]
        set x [expr {$cursor + $gap}]
        set origin_x [snap [expr {$x - $left}]]
        set origin_y [snap [expr {-$bottom}]]
        lappend uses [list $leaf $name [snap $x] 0 normal]
        set height [expr {max($height, $top - $bottom)}]

        # Stubs fill the gap outwards from the leaf's edge
        set placed [dict create left 0 right 0]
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
            lappend terminals [list $net [snap $stub] [snap [lindex $points end]] $wires]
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
        set index 0
        foreach name $names {
            if {[dict get [instance $name] leaf] ne $leaf} {
                error "cocap::tile: chain $pattern mixes leaves" {} {COCAP TILE}
            }
            set x [expr {$cursor + $index * $width}]
            lappend uses [list $leaf $name [snap $x] 0 [expr {$index % 2 ? "flipped" : "normal"}]]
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
            lassign [pin $leaf b [expr {$start + $index * $width}] [expr {$index % 2}] $top] - bx0 by0 bx1 by1
            lassign [pin $leaf a [expr {$start + ($index + 1) * $width}] [expr {($index + 1) % 2}] $top] - ax0 ay0 ax1 ay1
            lappend shapes [rect metal2 $bx0 $by0 $ax1 $ay1]
        }

        # vss bar
        lassign [dict get [leaf $leaf] pins vss] - vx0 vy0 vx1 vy1
        set bar_y [expr {($vy0 + $vy1) / 2.0}]
        lappend shapes [rect metal1 [expr {$start + $vx0}] [expr {$bar_y - 0.15}] [expr {$end - $vx0}] [expr {$bar_y + 0.15}]]
        set vss_x [expr {$start + ($vx0 + $vx1) / 2.0}]
        lappend terminals [list [dict get [instance $first] nets vss] [snap $vss_x] [snap $bar_y] [vias metal1 metal4 $vss_x $bar_y]]

        # Ends
        set last [expr {[llength $names] - 1}]
        foreach {name port index} [list $first a 0 [lindex $names end] b $last] {
            lassign [pin $leaf $port [expr {$start + $index * $width}] [expr {$index % 2}] $top] metal x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            lappend terminals [list [dict get [instance $name] nets $port] [snap $x] [snap $y] [vias $metal metal4 $x $y]]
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
proc cocap::tile::caps_row {islands toward} {
    variable landing
    variable island_gap
    variable plate_inset
    set cursor [expr {$landing + 0.5}]
    set uses {}
    set shapes {}
    set terminals {}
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
            set band [list $plate_inset [expr {$plate_inset + 3.42}]]
        } else {
            set band [list [expr {$plate_top - 3.42}] $plate_top]
        }
        lappend shapes [rect metal6 [expr {$cursor - $landing}] [lindex $band 0] [expr {$cursor + $plate_inset}] [lindex $band 1]]
        set land_x [expr {$cursor - $landing + 0.9}]
        set land_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        lappend shapes [square metal5 $land_x $land_y 1.2] [square via5 $land_x $land_y 0.62]
        lappend terminals [list $top_net [snap $land_x] [snap $land_y] [vias metal4 metal5 $land_x $land_y]]

        # Bottom plate on the margin of the unit that faces the channel
        set plate_x [expr {$cursor + $size / 2.0}]
        set plate_y [expr {$toward eq "down" ? 0.3 : $island_height - 0.3}]
        lappend terminals [list $bottom_net [snap $plate_x] [snap $plate_y] [vias metal4 metal5 $plate_x $plate_y]]
        set cursor [expr {$cursor + $island_width + $island_gap}]
    }
    dict create uses $uses shapes $shapes terminals $terminals height $height \
        width [expr {$cursor - $island_gap + 0.5}]
}

# BANDS
# A band is a row below a channel and a row above it, either of which may
# be left out. Stubs of the lower row rise into the channel and stubs of
# the upper row fall into it, each onto its own group of tracks.
proc cocap::tile::place {bands} {
    variable state
    set placed {}
    foreach spec $bands {
        if {[llength $spec] % 2 || [llength $spec] == 0} {
            error "cocap::tile: a band is 'below ROW above ROW', not '$spec'" {} {COCAP TILE}
        }
        set band [dict create below {} above {}]
        foreach {where row} $spec {
            if {$where ni {below above}} {
                error "cocap::tile: a band has rows below and above, not '$where'" {} {COCAP TILE}
            }
            dict set band $where [row $row [expr {$where eq "below" ? "up" : "down"}]]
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
# empty track on either side, ahead of the others.
proc cocap::tile::tracks {spans {quiet {}}} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends {}
    set assigned [dict create]
    set first 0
    foreach entry $order {
        lassign $entry net
        if {$net in $quiet} {
            dict set assigned $net [expr {$first + 1}]
            incr first 3
        }
    }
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
        dict set assigned $net [expr {$first + $track}]
    }
    list [expr {$first + [llength $ends]}] $assigned
}

proc cocap::tile::route {} {
    variable state
    variable wire
    variable pitch
    variable plane_margin
    set ports $cocap::frontend::ports
    set bands [dict get $state bands]

    # Quiet nets keep two empty trunk places and one empty track on either
    # side, so that no other net runs beside them. These are the two OTA
    # inputs and the floating middle of Cr0's half unit, which couples into
    # the reference input. Beside the MSB's track it made the bank's carry
    # from 15 to 16 1.24 LSB on the extracted block at mos_tt.
    set quiet {sense reference_input cr_half}

    # Nets that leave their group of tracks run through a trunk in the
    # spine left of the rows. Every port has one, for its label.
    set groups [dict create]
    foreach band $bands {
        foreach where {above below} {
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
    set trunk [dict create]
    set index 0
    foreach net $global {
        if {$net in $quiet} {
            incr index 2
        }
        dict set trunk $net [snap [expr {-1.2 - $index * $pitch}]]
        incr index [expr {$net in $quiet ? 3 : 1}]
    }
    incr index -1
    set spine_left [expr {-1.2 - $index * $pitch - 0.6}]

    set shapes {}
    set uses {}
    set trunk_ys [dict create]
    set vss_tracks {}
    set unshielded [dict create]
    set planes {}
    set width 0
    set y 0.0
    foreach band $bands {
        # Track groups of the upper and the lower row
        set group_tracks [dict create]
        set counts {}
        foreach where {above below} {
            set row [dict get $band $where]
            set spans {}
            if {$row ne ""} {
                set width [expr {max($width, [dict get $row width])}]
                foreach terminal [dict get $row terminals] {
                    lassign $terminal net x
                    set low [expr {[dict exists $trunk $net] ? min($x, [dict get $trunk $net]) : $x}]
                    if {[dict exists $spans $net]} {
                        lassign [dict get $spans $net] old_low old_high
                        dict set spans $net [list [expr {min($old_low, $low)}] [expr {max($old_high, $x)}]]
                    } else {
                        dict set spans $net [list $low $x]
                    }
                }
            }
            lassign [tracks $spans $quiet] count assigned
            dict set group_tracks $where [list $assigned $spans]
            lappend counts $count
        }
        lassign $counts upper lower
        set channel [expr {1.8 + max(0, $upper + $lower - 1) * $pitch}]

        set below [dict get $band below]
        set channel_bottom [expr {$y + ($below eq "" ? 0 : [dict get $below height])}]
        set channel_top [expr {$channel_bottom + $channel}]
        set rows [dict create below $y above $channel_top]
        set offsets [dict create above 0 below $upper]

        foreach where {above below} {
            set row [dict get $band $where]
            if {$row eq ""} continue
            set row_y [dict get $rows $where]
            foreach use [dict get $row uses] {
                lassign $use leaf name x use_y orientation
                lappend uses [list $leaf $name $x [snap [expr {$use_y + $row_y}]] $orientation]
            }
            lappend shapes {*}[shift [dict get $row shapes] 0 $row_y]
            lassign [dict get $group_tracks $where] assigned spans
            set track_y [dict create]
            dict for {net track} $assigned {
                dict set track_y $net [snap [expr {$channel_top - 0.9 - ($track + [dict get $offsets $where]) * $pitch}]]
            }
            set plane_edge [expr {$where eq "above" ? $channel_top - $plane_margin : $channel_bottom + $plane_margin}]
            foreach terminal [dict get $row terminals] {
                lassign $terminal net x terminal_y wires
                set terminal_y [expr {$terminal_y + $row_y}]
                lappend shapes {*}[shift $wires 0 $row_y]
                set ty [dict get $track_y $net]
                lappend shapes [segment metal4 $x $terminal_y $x $ty] [square via3 $x $ty]

                # Unshielded length
                # The stub up to the plane's edge and the Metal3 of the
                # escape lie over no plane.
                set length [expr {abs($terminal_y - $plane_edge)}]
                foreach shape $wires {
                    lassign $shape layer x0 y0 x1 y1
                    if {$layer eq "metal3"} {
                        set length [expr {$length + max($x1 - $x0, $y1 - $y0) - $wire}]
                    }
                }
                dict set unshielded $net [expr {([dict exists $unshielded $net] ? [dict get $unshielded $net] : 0) + $length}]
            }
            dict for {net span} $spans {
                set ty [dict get $track_y $net]
                lassign $span low high
                lappend shapes [segment metal3 $low $ty $high $ty]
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
        set y [expr {$channel_top + ($above eq "" ? 0 : [dict get $above height]) + 2.0}]
    }
    set top [expr {$y - 2.0}]

    # Spine
    # Each port is labelled at the upper end of its trunk, and the Metal2
    # plane under the spine joins the channels'.
    set labels {}
    foreach net $global {
        set tx [dict get $trunk $net]
        set ys [lsort -real [dict get $trunk_ys $net]]
        set high [expr {$net in $ports ? max([lindex $ys end], [lindex $ys 0] + 1.0) : [lindex $ys end]}]
        lappend shapes [segment metal4 $tx [lindex $ys 0] $tx $high]
        if {$net in $ports} {
            lappend labels [list $net [rect metal4 [expr {$tx - 0.15}] [expr {$high - 0.75}] [expr {$tx + 0.15}] [expr {$high + 0.15}]] [expr {[lsearch $ports $net] + 1}]]
        }
    }
    lappend planes {*}[plane $spine_left 0 -$plane_margin $top x]
    lappend shapes {*}$planes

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
    dict set state uses $uses
    dict set state shapes $shapes
    dict set state labels $labels
    dict set state unshielded $unshielded
    dict set state outline [list [snap $spine_left] 0 [snap [expr {$width + 1.0}]] [snap $top]]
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
        port make $index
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
