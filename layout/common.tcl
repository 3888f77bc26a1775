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

# Blocks drawn in rows and channels share the procedures below. They work
# on the block's globals: terminals (drain gate source of every transistor,
# the two ends of every resistor), placed, channel_nets, channel_y and
# track_end.

# Device of a finger instance, e.g. M2_f3 -> M2
proc layout::device_of {instance} {
    regsub {_f[0-9]+$} $instance {} name
    return $name
}

proc layout::names_of {items} {
    set names {}
    foreach item $items { lappend names [lindex $item 0] }
    return $names
}

# Nets a transistor row takes up (gates) and down (source and drain)
proc layout::row_nets {names} {
    global terminals
    set up {}
    set down {}
    foreach instance $names {
        lassign $terminals([layout::device_of $instance]) drain gate source
        lappend up $gate
        lappend down $drain $source
    }
    return [list [lsort -unique $up] [lsort -unique $down]]
}

# Nets of a channel between two rows, in three groups: gate nets of the
# row below, nets shared by both rows, source and drain nets of the row
# above, so that no two metal2 stubs overlap. The tie net joins the
# upper group.
proc layout::channel_groups {nets below above tie} {
    set low {}
    set shared {}
    set high {}
    foreach net $nets {
        set in_low [expr {$net in $below}]
        set in_high [expr {$net in $above || $net eq $tie}]
        if {$in_low && $in_high} {
            lappend shared $net
        } elseif {$in_low} {
            lappend low $net
        } elseif {$in_high} {
            lappend high $net
        }
    }
    return [list $low $shared $high]
}

# New channel of the given tracks, bottom to top; returns its number
set channel_count 0
proc layout::new_channel {tracks} {
    global channel_count channel_nets
    set channel_nets($channel_count) $tracks
    incr channel_count
    return [expr {$channel_count - 1}]
}

# Tracks of channel k from y up at a 0.6 um pitch, empty slots (-)
# included; returns the last track's y
proc layout::channel_place {k y} {
    global channel_nets channel_y
    set i 0
    foreach net $channel_nets($k) {
        if {$net ne "-"} { set channel_y($k,$net) [expr {$y + 0.6 * $i}] }
        incr i
    }
    return [expr {$y + 0.6 * ($i - 1)}]
}

# Metal4 track of a net, 0.6 um apart from track_left in the order of nets
proc layout::track_x {net} {
    global nets track_left
    return [expr {$track_left + 0.6 * [lsearch $nets $net]}]
}

# Track extents: both ends of every channel track
array set track_end {}
proc layout::reach {k net x} {
    global track_end
    if {![info exists track_end($k,$net)]} {
        set track_end($k,$net) [list $x $x]
    }
    lassign $track_end($k,$net) low high
    set track_end($k,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Metal2 stub from a via1 on a terminal to a via2 on its channel track.
# Every stub is kept with its net in stubs, for an overlap check.
set stubs {}
proc layout::stub {k net x y} {
    global channel_y stubs
    set ty $channel_y($k,$net)
    layout::via1 $x $y
    layout::via2 $x $ty
    set rect [list [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]]
    layout::rect m2 {*}$rect
    lappend stubs [list $net {*}$rect]
    layout::reach $k $net $x
}

# Every terminal of a transistor row to its channels: gates from the top
# contact up to channel k_up, source (left) and drain (right) down to
# channel k_down. A device under 1 um wide has no room for a via in its
# contact column between the two gate contacts, so its vias sit 0.1 um
# outside the column at mid-height.
proc layout::wire_row {names k_down k_up} {
    global terminals placed
    foreach instance $names {
        lassign $terminals([layout::device_of $instance]) drain gate source
        lassign $placed($instance) cx cy w l
        set column [expr {$l / 2.0 + 0.19}]
        set bottom [expr {$cy - $w / 2.0 + 0.25}]
        if {$w < 1.0} {
            set column [expr {$column + 0.1}]
            set bottom $cy
        }
        layout::stub $k_up $gate $cx [expr {$cy + $w / 2.0 + 0.22}]
        layout::stub $k_down $source [expr {$cx - $column}] $bottom
        layout::stub $k_down $drain [expr {$cx + $column}] $bottom
    }
}

# Tie strip to the tie net's track in its channel, at the rows' left edge
proc layout::wire_tie {k net x y} {
    layout::rect m1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 1.0}] [expr {$y + 0.08}]
    layout::stub $k $net $x $y
}

# Every resistor's top end up to its track above the bank (banktop),
# its bottom end down to its track below the bank (bankbottom)
proc layout::bank_ends {names} {
    global terminals placed channel_y
    foreach name $names {
        lassign $terminals($name) high low
        lassign $placed($name) cx cy w l
        set end [expr {$l / 2.0 + 0.24}]
        set ty $channel_y(banktop,$high)
        layout::via2 $cx $ty
        layout::rect m2 [expr {$cx - 0.15}] [expr {$cy + $end}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
        layout::reach banktop $high $cx
        set ty $channel_y(bankbottom,$low)
        layout::via2 $cx $ty
        layout::rect m2 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$cy - $end}]
        layout::reach bankbottom $low $cx
    }
}

# The bank's substrate tie at y, from its right end to the vss track below
proc layout::bank_tie {bank_right y} {
    global channel_y
    set x [expr {$bank_right + 1.0}]
    layout::rect m1 [expr {$bank_right - 0.5}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    layout::via1 $x $y
    set ty $channel_y(bankbottom,vss)
    layout::via2 $x $ty
    layout::rect m2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout::reach bankbottom vss $x
}

# EXTBlock rectangles over resistors, which Magic leaves out of its GDS
proc layout::resistor_blocks {names} {
    global placed
    set blocks {}
    foreach name $names {
        lassign $placed($name) cx cy w l
        set dx [expr {$w / 2.0 + 0.18}]
        set dy [expr {$l / 2.0 + 0.43 + 0.18}]
        lappend blocks [list [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]]
    }
    return $blocks
}
