namespace eval cocap::table {
    variable folder ""
    variable loaded
    array set loaded {}
    variable store
    array set store {}
    variable corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
    variable columns
    array set columns {
        sat {temp l vsb vgs id_w gm_id gds_id cgg_w}
        tri {temp l vsb vgs ron_w}
    }
}

proc cocap::table::fail {axis message} {
    return -code error -errorcode [list COCAP RANGE $axis] $message
}

proc cocap::table::use {path} {
    variable folder
    variable loaded
    variable store
    if {$folder ne $path} {
        array unset loaded
        array unset store
        set folder $path
    }
}

proc cocap::table::lines {path} {
    if {![file readable $path]} {
        return -code error -errorcode {COCAP TABLE missing} \
            "the table $path is missing, run 'make tables'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# READ ONE TABLE
# A table is kept as an array of curves keyed by temperature, length and
# source-to-bulk voltage, each curve a list of rows in ascending vgs.
proc cocap::table::load {device corner kind} {
    variable folder
    variable loaded
    variable columns
    variable corners
    set key $device,$corner,$kind
    if {[info exists loaded($key)]} {
        return $key
    }
    if {$device ni {nmos pmos}} {
        fail device "no table for the device '$device', only nmos and pmos"
    }
    if {$corner ni $corners} {
        fail corner "no table for the corner '$corner', only [join $corners {, }]"
    }
    set path [file join $folder ${device}_$corner.$kind]
    set lines [lines $path]

    set width [llength $columns($kind)]
    set number 0
    variable store
    array unset store [list $key *]
    array set curves {}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp -all -inline {\S+} $line] eq $columns($kind)} {
            continue
        }
        if {[llength $line] != $width || [catch {
            foreach field $line { expr {double($field)} }
        }]} {
            return -code error -errorcode {COCAP TABLE garbled} \
                "$path line $number is not a row of $width numbers: $line"
        }
        lassign $line temp length vsb
        set temp [expr {round($temp)}]
        lappend curves([list $temp $length $vsb]) [lrange $line 3 end]
    }
    if {[array size curves] == 0} {
        return -code error -errorcode {COCAP TABLE garbled} "$path holds no rows"
    }

    # Axes and grid
    set temps {}
    set lengths {}
    set vsbs {}
    foreach curve [array names curves] {
        lassign $curve temp length vsb
        lappend temps $temp
        lappend lengths $length
        lappend vsbs $vsb
    }
    set axes [dict create \
        temp [lsort -real -unique $temps] \
        l [lsort -real -unique $lengths] \
        vsb [lsort -real -unique $vsbs]]
    set expected [expr {[llength [dict get $axes temp]] * [llength [dict get $axes l]] * [llength [dict get $axes vsb]]}]
    if {[array size curves] != $expected} {
        return -code error -errorcode {COCAP TABLE garbled} \
            "$path has [array size curves] curves where its axes need $expected"
    }
    foreach curve [array names curves] {
        set rows [lsort -real -index 0 $curves($curve)]
        if {[llength $rows] < 2} {
            return -code error -errorcode {COCAP TABLE garbled} \
                "$path has a curve of one point at temp, l, vsb = $curve"
        }
        set store([list $key {*}$curve]) $rows
    }
    set loaded($key) $axes
    return $key
}

# INTERPOLATION
# Each axis gives one or two grid points with their weights. A point off
# the swept range of any axis is refused, never extrapolated.
proc cocap::table::bracket {grid value axis unit} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set tolerance [expr {1e-9 * max(abs($low), abs($high), 1e-12)}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        fail $axis "$axis [format %.4g $value] $unit is outside the table's [format %.4g $low] to [format %.4g $high] $unit"
    }
    for {set index 0} {$index < [llength $grid]} {incr index} {
        set point [lindex $grid $index]
        if {abs($value - $point) <= $tolerance} {
            return [list $point 1.0]
        }
        if {$point > $value} {
            set before [lindex $grid $index-1]
            set weight [expr {double($value - $before) / ($point - $before)}]
            return [list $before [expr {1.0 - $weight}] $point $weight]
        }
    }
}

# Lengths interpolate on a log scale, as gm/ID and ID/W follow 1/L closely.
proc cocap::table::bracket_length {grid value} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
        fail length "length [format %.4g [expr {$value * 1e6}]] um is outside the table's [format %.4g [expr {$low * 1e6}]] to [format %.4g [expr {$high * 1e6}]] um"
    }
    set logs {}
    foreach point $grid {
        lappend logs [expr {log($point)}]
    }
    set result {}
    foreach {point weight} [bracket $logs [expr {log($value)}] length um] {
        lappend result [lindex $grid [lsearch -real $logs $point]] $weight
    }
    return $result
}

# One curve at a point along one column. For gm_id only the part above
# the weak-inversion peak is used, where gm/ID falls as the bias rises.
proc cocap::table::along {rows column value} {
    set index [dict get {vgs 0 id_w 1 gm_id 2} $column]

    # Deep-off rows
    # At the lowest Vgs with a large Vsb the drain current is junction
    # leakage and can fall as Vgs rises, with a negative gm. Look-ups by
    # current or gm/ID use only the rising part of the curve above it.
    if {$column ne "vgs"} {
        set first [expr {[llength $rows] - 1}]
        while {$first > 0 && [lindex $rows $first-1 1] > 0
               && [lindex $rows $first-1 1] < [lindex $rows $first 1]} {
            incr first -1
        }
        set rows [lrange $rows $first end]
    }
    if {$column eq "gm_id"} {
        set peak 0
        for {set row 1} {$row < [llength $rows]} {incr row} {
            if {[lindex $rows $row $index] > [lindex $rows $peak $index]} {
                set peak $row
            }
        }
        set rows [lreverse [lrange $rows $peak end]]
    }
    set abscissa {}
    foreach row $rows {
        set x [lindex $row $index]
        lappend abscissa [expr {$column eq "id_w" ? log($x) : $x}]
    }
    if {$column eq "id_w"} {
        set value [expr {$value > 0 ? log($value) : -1e300}]
    }
    set first [lindex $abscissa 0]
    set last [lindex $abscissa end]
    if {$value < $first || $value > $last} {
        return {}
    }
    for {set row 1} {$row < [llength $abscissa]} {incr row} {
        set x [lindex $abscissa $row]
        if {$x >= $value} {
            set before [lindex $abscissa $row-1]
            set weight [expr {$x == $before ? 1.0 : ($value - $before) / ($x - $before)}]
            set result {}
            foreach a [lindex $rows $row-1] b [lindex $rows $row] {
                lappend result [expr {$a + $weight * ($b - $a)}]
            }
            return $result
        }
    }
    return {}
}

# LOOK-UPS
# sat DEVICE CORNER TEMP L VSB COLUMN VALUE gives a dict of vgs, id_w,
# gm_id, gds_id and cgg_w at the point where COLUMN (vgs, id_w or gm_id)
# has VALUE. Temperatures are in C, lengths in m, voltages as magnitudes.
proc cocap::table::sat {device corner temp length vsb column value} {
    variable columns
    set key [load $device $corner sat]
    variable loaded
    set names [lrange $columns(sat) 3 end]
    return [blend $key $loaded($key) $temp $length $vsb $column $value $names]
}

proc cocap::table::triode {device corner temp length vsb vgs} {
    set key [load $device $corner tri]
    variable loaded
    return [dict get [blend $key $loaded($key) $temp $length $vsb vgs $vgs {vgs ron_w}] ron_w]
}

proc cocap::table::blend {key axes temp length vsb column value names} {
    variable store
    set units {vgs V id_w A/m gm_id S/A}
    set temps [bracket [dict get $axes temp] $temp temperature C]
    set lengths [bracket_length [dict get $axes l] $length]
    set vsbs [bracket [dict get $axes vsb] $vsb vsb V]
    set sum {}
    foreach {gridtemp wt} $temps {
        foreach {gridlength wl} $lengths {
            foreach {gridvsb wv} $vsbs {
                set rows $store([list $key $gridtemp $gridlength $gridvsb])
                set row [along $rows $column $value]
                if {$row eq {}} {
                    set all {}
                    foreach entry $rows {
                        lappend all [lindex $entry [dict get {vgs 0 id_w 1 gm_id 2} $column]]
                    }
                    set all [lsort -real $all]
                    fail $column "$column [format %.4g $value] [dict get $units $column] is outside the table's [format %.4g [lindex $all 0]] to [format %.4g [lindex $all end]] at $gridtemp C, L [format %.4g [expr {$gridlength * 1e6}]] um, vsb $gridvsb V"
                }
                set weight [expr {$wt * $wl * $wv}]
                if {$sum eq {}} {
                    foreach entry $row {
                        lappend sum [expr {$weight * $entry}]
                    }
                } else {
                    set next {}
                    foreach total $sum entry $row {
                        lappend next [expr {$total + $weight * $entry}]
                    }
                    set sum $next
                }
            }
        }
    }
    set result [dict create]
    foreach name $names entry $sum {
        dict set result $name $entry
    }
    return $result
}

# PASSIVES
# passives.tbl holds one rppd leaf segment per resistor corner and
# temperature, and the cap_cmim at two sizes per capacitor corner.
proc cocap::table::passives {} {
    variable folder
    variable loaded
    if {[info exists loaded(passives)]} {
        return
    }
    set path [file join $folder passives.tbl]
    set lines [lines $path]
    variable rppd
    variable cmim
    array unset rppd
    array unset cmim
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split [regsub -all {\s+} $line " "] " "]
        set good 0
        switch -- [lindex $fields 0] {
            rppd {
                lassign $fields - corner temp ohms
                if {[llength $fields] == 4 && [string is double -strict $temp] && [string is double -strict $ohms] && $ohms > 0} {
                    set rppd($corner,[expr {round($temp)}]) $ohms
                    set good 1
                }
            }
            cmim {
                lassign $fields - corner width length farads
                if {[llength $fields] == 5 && [string is double -strict $width] && [string is double -strict $farads] && $farads > 0} {
                    set cmim($corner,[format %.3g $width]) $farads
                    set good 1
                }
            }
        }
        if {!$good} {
            return -code error -errorcode {COCAP TABLE garbled} \
                "$path line $number is neither an rppd nor a cmim row: $line"
        }
    }
    foreach corner {typ bcs wcs} {
        foreach temp {-40 27 85} {
            if {![info exists rppd($corner,$temp)]} {
                return -code error -errorcode {COCAP TABLE garbled} \
                    "$path has no rppd row for res_$corner at $temp C"
            }
        }
    }
    set loaded(passives) 1
}

# rppd segment resistance, linear in temperature between the swept points
proc cocap::table::rppd {corner temp} {
    passives
    variable rppd
    if {$corner ni {typ bcs wcs}} {
        fail corner "no rppd table for the resistor corner '$corner', only typ, bcs and wcs"
    }
    set result 0.0
    foreach {point weight} [bracket {-40 27 85} $temp temperature C] {
        set result [expr {$result + $weight * $rppd($corner,$point)}]
    }
    return $result
}

proc cocap::table::cmim {corner width} {
    passives
    variable cmim
    if {$corner ni {typ bcs wcs}} {
        fail corner "no cmim table for the capacitor corner '$corner', only typ, bcs and wcs"
    }
    set key $corner,[format %.3g $width]
    if {![info exists cmim($key)]} {
        fail width "no cmim row for a width of [format %.4g [expr {$width * 1e6}]] um at cap_$corner"
    }
    return $cmim($key)
}
