# Magic procedures shared by the drawn blocks (units in microns)

namespace eval layout {}

proc layout::start {cell} {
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
