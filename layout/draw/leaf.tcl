# Shared steps of the leaf drawing scripts. Run inside Magic with the kit's magicrc.

# Reproducible generator cell names
random seed 20261223

proc leaf_start {name} {
    load ${name}_draft -silent
    box 0 0 0 0
}

# PLACE ONE DEVICE
# The generator centres its cell on the box origin, so the instance is moved
# to put its lower left corner at (x, y).
proc leaf_device {type instance x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $instance {*}$args
    select cell $instance
    lassign [select bbox] x0 y0
    move [expr {$x - $x0}]um [expr {$y - $y0}]um
    select clear
}

# Lower left and upper right of one layer inside a region, in microns
proc leaf_find {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    select area $layer
    # select bbox gives a tiny box, not an empty one, when nothing is selected
    set layers [lindex [what -list] 0]
    set found [select bbox]
    select clear
    if {[llength $layers] == 0} {
        error "no $layer in $x0 $y0 $x1 $y1"
    }
    return $found
}

proc leaf_paint {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc leaf_port {name layer x0 y0 x1 y1 index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# A MIM CAPACITOR LEAF
# One cap_cmim of SIZE um square. Magic holds the top plate's TopMetal1 in
# the Vmim contact type (mimcc), so the plate is found as mimcc: a search
# for metal6 finds nothing. The bottom plate is labelled on the Metal5
# margin at the left edge, outside the MIM.
proc leaf_capacitor {name size} {
    leaf_start $name
    leaf_device cap_cmim c1 0 0 w $size l $size
    leaf_finish $name
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set plate [leaf_find mimcc $x0 $y0 $x1 $y1]
    lassign [leaf_find mimcap $x0 $y0 $x1 $y1] mim_x0
    leaf_port top metal6 {*}$plate 1
    leaf_port bot metal5 $x0 $y0 $mim_x0 $y1 2
    save $name
}

# FLATTEN AND SAVE
# The device cells are flattened into the leaf so that one .mag holds the
# whole leaf. Their labels are dropped and the leaf labels its own ports.
proc leaf_finish {name} {
    select top cell
    flatten -nolabels $name
    load $name
    cellname delete ${name}_draft
    property generator "layout/draw/$name.tcl"
    select top cell
    puts "leaf $name [select bbox]"
}
