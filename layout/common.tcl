# Magic procedures shared by the drawn blocks (units in microns)

namespace eval layout {}

proc layout::start {cell} {
    set ::layout::top $cell
    drc off
    units microns
    snap internal
    load $cell
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Square via at x y with 0.05 um of metal on every side of the cut area.
proc layout::via {cut lower upper x y} {
    layout::rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout::rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc layout::via1 {x y} { layout::via via1 m1 m2 $x $y }
proc layout::via2 {x y} { layout::via via2 m2 m3 $x $y }
proc layout::via3 {x y} { layout::via via3 m3 m4 $x $y }

# Thick-oxide NMOS from the kit's generator, gate contact on top only and no
# vias on source and drain, so that units can share their end contacts.
# gate_via 0 leaves the gate contact on metal1 (dummies, with metal2 passing over).
proc layout::hv_nmos {w l {gate_via 1}} {
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p botc 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p doports 0
    dict set p viagate [expr {$gate_via ? 100 : 0}]
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$p]
}

# One instance, its origin (the gate centre) at x y.
proc layout::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# Substrate tie along a centre line: P+ diffusion 0.34 um wide (the
# thick-oxide marker around it then meets its 0.86 um width), contacts and
# metal1 0.16 um wide, contacts held 0.3 um in from the ends.
proc layout::tie {x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        layout::rect hvpsd [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
        layout::rect m1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
        layout::rect hvpsc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        layout::rect hvpsd [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
        layout::rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.08}] [expr {$x + 0.08}] [expr {$y2 + 0.08}]
        layout::rect hvpsc [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
    }
}

# Port label on metal in the top cell; index follows the schematic's pin order.
proc layout::port {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make $index
}

proc layout::write_gds {cell path} {
    load $cell
    select top cell
    file mkdir [file dirname $path]
    gds write $path
}

# Rectangles on a GDS layer that Magic does not write, added to the top
# cell of a written GDS (EXTBlock 111/0 over rppd bodies). rects is a list
# of {x1 y1 x2 y2} in microns.
proc layout::add_gds_rects {path cell layer datatype rects} {
    set script {
import sys, klayout.db as db
path, cell, layer, datatype = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
layout = db.Layout()
layout.read(path)
top = layout.cell(cell)
index = layout.layer(layer, datatype)
values = [float(v) for v in sys.argv[5:]]
for i in range(0, len(values), 4):
    top.shapes(index).insert(db.DBox(*values[i:i + 4]))
layout.write(path)
}
    exec python3 -c $script $path $cell $layer $datatype {*}[concat {*}$rects]
}

# One generated cell for each size, kept for reuse. Widths are per finger:
# every finger of a matched device is its own instance, so that fingers of
# two devices can be interleaved.
array set made {}
proc layout::dev {gen w l} {
    global made
    set key "$gen $w $l"
    if {![info exists made($key)]} {
        set p [sg13g2::${gen}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        dict set p doports 0
        dict set p viasrc 0
        dict set p viadrn 0
        dict set p viagate 0
        set made($key) [magic::gencell_makecell sg13g2::$gen {*}$p]
    }
    return $made($key)
}

proc layout::resistor {w l} {
    global made
    set key "rppd $w $l"
    if {![info exists made($key)]} {
        set p [sg13g2::rppd_defaults]
        dict set p w $w
        dict set p l $l
        dict set p bar 0
        dict set p guard 0
        dict set p doports 0
        set made($key) [magic::gencell_makecell sg13g2::rppd {*}$p]
    }
    return $made($key)
}

proc layout::size {cell} {
    load $cell
    select top cell
    set b [box values]
    load $::layout::top
    return $b
}

# A row of instances from left to right, bottoms on y, 1.2 um apart. Each
# item is {name gen w l}. Returns the row's extent {x1 y1 x2 y2}; the
# centre, width and length of every instance go to placed().
array set placed {}
proc layout::row {x y items} {
    global placed
    set x0 $x
    set top $y
    foreach item $items {
        lassign $item name gen w l
        if {$gen eq "rppd"} {
            set cell [layout::resistor $w $l]
        } else {
            set cell [layout::dev $gen $w $l]
        }
        lassign [layout::size $cell] bx1 by1 bx2 by2
        set cx [expr {$x - $bx1}]
        set cy [expr {$y - $by1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $cx $cy
        select cell [lindex [what -list] 2 end]
        identify $name
        set placed($name) [list $cx $cy $w $l]
        set x [expr {$x + ($bx2 - $bx1) + 1.2}]
        set top [expr {max($top, $y + $by2 - $by1)}]
    }
    return [list $x0 $y [expr {$x - 1.2}] $top]
}

# Expand a finger pattern: names repeated in the given order, numbered per
# device, e.g. {M2 M5} -> M2_f1 M5_f1.
proc layout::fingers {pattern gen w l} {
    array set count {}
    set items {}
    foreach name $pattern {
        if {![info exists count($name)]} { set count($name) 0 }
        incr count($name)
        lappend items [list ${name}_f$count($name) $gen $w $l]
    }
    return $items
}

# N-well tie along a line, as layout::tie with N+ in the well
proc layout::ntie {x1 y x2} {
    layout::rect hvnsd [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
    layout::rect m1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
    layout::rect hvnsc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
}

# Via with 0.4 um pads, for stacks whose pads would stand alone under the
# metal area minimum
proc layout::pad_via {cut lower upper x y} {
    layout::rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout::rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
