source [file join [file dirname [info script]] leaf.tcl]

set name cocap_hv_pair
leaf_start $name

# OTA INPUT PAIR, COMMON CENTROID
# One row of diffusion with eight gate fingers of 5 um by 1 um, in segments of
# two fingers (10 um) as A B B A. Each segment is s-d-s, so neighbouring
# segments share their source strips:
#   strip  0  1  2  3  4  5  6  7  8
#   net    s  dp s  dm s  dm s  dp s
# A's gates are contacted at the top of the row, B's at the bottom, and all
# the wiring of B is the wiring of A mirrored about the row's middle.
# A dummy of two fingers at each end, everything on it tied to vdd, then an
# n+ ring (vdd) inside one nwell and a p+ ring (vss) around the nwell.

set fw 5        ;# finger width
set fl 1        ;# gate length
set sp 2.76     ;# segment pitch: two fingers, the end strips overlap
set dgap 0.4    ;# dummy diffusion to row diffusion
set rgap 0.4    ;# n+ ring to dummy diffusion, left and right
set vgap 0.9    ;# n+ ring to row diffusion, top and bottom
set ring 0.5    ;# width of both rings
set nwenc 0.62  ;# nwell over the n+ ring (NW.e1)
set pgap 0.7    ;# p+ ring to nwell (NW.f1 is 0.62)

# The generator's device, lower left of its cell at (0, 0), in um:
# diffusion 0.62 .. 3.68 by 0.62 .. 5.62; strip k from 0.62 + 1.38 k, 0.3
# wide, its metal2 0.2 wide from 0.67 + 1.38 k; gate j from 0.96 + 1.38 j.
set dx0 0.62
set dx1 3.68
set dy0 0.62
set dy1 [expr {$dy0 + $fw}]

# PLACEMENT
set m [expr {$ring + $nwenc + $pgap + $ring}]  ;# p+ outer edge to n+ inner edge
set xdl [expr {$m + $rgap - $dx0}]                ;# left dummy cell
set x0 [expr {$xdl + $dx1 + $dgap}]               ;# row diffusion, left
set X0 [expr {$x0 - $dx0}]                        ;# first segment's cell
set x1 [expr {$X0 + 3 * $sp + $dx1}]              ;# row diffusion, right
set xdr [expr {$x1 + $dgap - $dx0}]               ;# right dummy cell
set yb [expr {$m + $vgap}]                        ;# row diffusion, bottom
set Y0 [expr {$yb - $dy0}]
set yt [expr {$yb + $fw}]                         ;# row diffusion, top
set ym [expr {($yb + $yt) / 2.0}]
set W [expr {$xdr + $dx1 + $rgap + $m}]
set H [expr {$yt + $vgap + $m}]

set seg [list w $fw l $fl nf 2 guard 0 viagate 0]
leaf_device sg13_hv_pmos xa1 $X0 $Y0 {*}$seg topc 1 botc 0
leaf_device sg13_hv_pmos xb1 [expr {$X0 + $sp}] $Y0 {*}$seg topc 0 botc 1
leaf_device sg13_hv_pmos xb2 [expr {$X0 + 2 * $sp}] $Y0 {*}$seg topc 0 botc 1
leaf_device sg13_hv_pmos xa2 [expr {$X0 + 3 * $sp}] $Y0 {*}$seg topc 1 botc 0
leaf_device sg13_hv_pmos xd1 $xdl $Y0 {*}$seg topc 1 botc 1 viasrc 0 viadrn 0
leaf_device sg13_hv_pmos xd2 $xdr $Y0 {*}$seg topc 1 botc 1 viasrc 0 viadrn 0

# x of strip k's metal2, left edge
proc strip {k} {
    global X0
    return [expr {$X0 + 0.67 + 1.38 * $k}]
}

# WELL AND RINGS
proc ring {type ctype x0 y0 x1 y1 w} {
    # diffusion and metal1 ring of width w inside the outline x0 y0 x1 y1
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] \
                            $x0 [expr {$y1 - $w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $w}] $y1 \
                            [expr {$x1 - $w}] $y0 $x1 $y1] {
        leaf_paint $type $a $b $c $d
        leaf_paint metal1 $a $b $c $d
    }
    # contacts 0.16 wide along the middle of each side, clear of the corners
    set h0 [expr {($w - 0.16) / 2.0}]
    set h1 [expr {$h0 + 0.16}]
    set e [expr {$w + 0.1}]
    leaf_paint $ctype [expr {$x0 + $e}] [expr {$y0 + $h0}] [expr {$x1 - $e}] [expr {$y0 + $h1}]
    leaf_paint $ctype [expr {$x0 + $e}] [expr {$y1 - $h1}] [expr {$x1 - $e}] [expr {$y1 - $h0}]
    leaf_paint $ctype [expr {$x0 + $h0}] [expr {$y0 + $e}] [expr {$x0 + $h1}] [expr {$y1 - $e}]
    leaf_paint $ctype [expr {$x1 - $h1}] [expr {$y0 + $e}] [expr {$x1 - $h0}] [expr {$y1 - $e}]
}
set po $ring                          ;# p+ ring inner edge
set no [expr {$ring + $pgap + $nwenc}] ;# n+ ring outer edge
leaf_paint nwell [expr {$no - $nwenc}] [expr {$no - $nwenc}] \
    [expr {$W - $no + $nwenc}] [expr {$H - $no + $nwenc}]
ring hvnsd hvnsc $no $no [expr {$W - $no}] [expr {$H - $no}] $ring
ring hvpsd hvpsc 0 0 $W $H $ring

# DUMMIES
# One metal1 plate over each dummy, from the n+ ring to its inner diffusion
# edge, ties its gates, source and drain to vdd.
set nin [expr {$no + $ring}]
leaf_paint metal1 $nin $nin [expr {$xdl + $dx1}] [expr {$H - $nin}]
leaf_paint metal1 [expr {$xdr + $dx0}] $nin [expr {$W - $nin}] [expr {$H - $nin}]

# GATES
# A metal1 strap over the gate contacts along the top (inp) and the bottom
# (inm), both from above strip 0 to the last finger, then a via stack above
# strip 0 up to metal3, which leaves the cell on the left.
set sx [expr {[strip 0] + 0.1}]                ;# strip 0 centre
set sxa [expr {$sx - 0.25}]
set sxb [expr {$sx + 0.25}]
set gx1 [expr {$X0 + 3 * $sp + 3.32}]          ;# last finger's contact metal, right
foreach {side y} [list top $yt bot $yb] {
    if {$side eq "top"} {set s 1} else {set s -1}
    # y measured away from the row's diffusion edge
    proc yy {d} "expr {$y + $s * \$d}"
    proc band {layer x0 d0 x1 d1} {
        set a [yy $d0]; set b [yy $d1]
        if {$a > $b} {lassign [list $a $b] b a}
        leaf_paint $layer $x0 $a $x1 $b
    }
    band metal1 $sxa 0.115 $gx1 0.325
    band metal1 $sxa 0.115 $sxb 0.6
    band metal2 $sxa 0.2 $sxb 0.6
    band metal3 0 0.2 $sxb 0.6
    band via1 [expr {$sx - 0.1}] 0.3 [expr {$sx + 0.1}] 0.5
    band via2 [expr {$sx - 0.1}] 0.3 [expr {$sx + 0.1}] 0.5
}

# DRAINS
# Metal2 risers from the drain strips to a track above (dp) or below (dm) the
# row; both tracks run from strip 1 to the right edge.
set tx0 [strip 1]
foreach {side y ks} [list top $yt {1 7} bot $yb {3 5}] {
    if {$side eq "top"} {set s 1} else {set s -1}
    proc yy {d} "expr {$y + $s * \$d}"
    band metal2 $tx0 0.5 $W 0.9
    foreach k $ks {
        band metal2 [strip $k] -0.03 [expr {[strip $k] + 0.2}] 0.9
    }
}

# SOURCE
# A metal3 bus along the row's middle, with a via2 on each source strip,
# down to metal2 at the right edge.
leaf_paint metal3 [expr {[strip 0] - 0.05}] [expr {$ym - 0.25}] $W [expr {$ym + 0.25}]
foreach k {0 2 4 6 8} {
    leaf_paint via2 [strip $k] [expr {$ym - 0.1}] [expr {[strip $k] + 0.2}] [expr {$ym + 0.1}]
}
leaf_paint metal2 [expr {$W - 0.5}] [expr {$ym - 0.25}] $W [expr {$ym + 0.25}]
leaf_paint via2 [expr {$W - 0.35}] [expr {$ym - 0.1}] [expr {$W - 0.15}] [expr {$ym + 0.1}]

leaf_finish $name

# PORTS
leaf_port inp metal3 0 [expr {$yt + 0.2}] 0.4 [expr {$yt + 0.6}] 1
leaf_port inm metal3 0 [expr {$yb - 0.6}] 0.4 [expr {$yb - 0.2}] 2
leaf_port dp metal2 [expr {$W - 0.4}] [expr {$yt + 0.5}] $W [expr {$yt + 0.9}] 3
leaf_port dm metal2 [expr {$W - 0.4}] [expr {$yb - 0.9}] $W [expr {$yb - 0.5}] 4
leaf_port s metal2 [expr {$W - 0.5}] [expr {$ym - 0.25}] $W [expr {$ym + 0.25}] 5
leaf_port vdd metal1 $no [expr {$ym - 0.25}] [expr {$no + $ring}] [expr {$ym + 0.25}] 6
leaf_port vss metal1 0 [expr {$ym - 0.25}] $ring [expr {$ym + 0.25}] 7

puts "cell $name [format %.2f $W] x [format %.2f $H] um"
save $name
quit -noprompt
