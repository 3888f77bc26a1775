# Weight array: 16 devices of 12 series units, sg13_hv_nmos W = 3 um, L = 8 um

source [file join [file dirname [info script]] common.tcl]
layout::start array

set unit [layout::hv_nmos 3 8 1]
set dummy [layout::hv_nmos 3 8 0]

# Pitches. Units in a half row share their end contacts (8.38 um, the
# generator's own overlap), dummies stand 0.6 um of diffusion apart.
set unit_pitch 8.38
set dummy_offset 9.28
set row_pitch 4.65
set half_width 69.14
set channel 9.9
set track_pitch 0.6
set right_half [expr {$half_width + $channel}]
set width [expr {$right_half + $half_width}]

# Each device is split in two halves of six units, placed point-symmetric
# about the array centre: the half at the x end sits in the left column in
# row r, the half at the input end in the right column in row 17 - r, and a
# channel track joins the two. Every device thus has its centroid at the
# centre, so a linear gradient in x or y moves all 16 alike. That keeps
# the wp and wn devices of a channel equal (gain and zero-weight leak), the
# x1 and x2 sides equal (even-order cancellation of the balanced drive) and
# the four channels' gains equal, which carry a budget of 2 % at 3 sigma
# from random mismatch alone.
#
# Left column, row 1 (bottom) to row 16. The two devices of a pair sit in
# adjacent rows in both columns, so they also share their near surroundings.
# Pairs take the channel order 1 2 3 4 4 3 2 1, direct pairs below the
# centre and swapped pairs above it. Each entry: name, gate, drain, source.
set devices {}

# channel 1 direct pair (vb + x/2): MA1P (wp1 to x1) matches MA1N (wn1 to x2)
lappend devices  MA1P wp1 x1 in1   MA1N wn1 x2 in1
# channel 2 direct pair: MA2P (wp2 to x1) matches MA2N (wn2 to x2)
lappend devices  MA2P wp2 x1 in2   MA2N wn2 x2 in2
# channel 3 direct pair: MA3P (wp3 to x1) matches MA3N (wn3 to x2)
lappend devices  MA3P wp3 x1 in3   MA3N wn3 x2 in3
# channel 4 direct pair: MA4P (wp4 to x1) matches MA4N (wn4 to x2)
lappend devices  MA4P wp4 x1 in4   MA4N wn4 x2 in4
# channel 4 swapped pair (vb - x/2): MB4N (wn4 to x1) matches MB4P (wp4 to x2)
lappend devices  MB4N wn4 x1 inb4  MB4P wp4 x2 inb4
# channel 3 swapped pair: MB3N (wn3 to x1) matches MB3P (wp3 to x2)
lappend devices  MB3N wn3 x1 inb3  MB3P wp3 x2 inb3
# channel 2 swapped pair: MB2N (wn2 to x1) matches MB2P (wp2 to x2)
lappend devices  MB2N wn2 x1 inb2  MB2P wp2 x2 inb2
# channel 1 swapped pair: MB1N (wn1 to x1) matches MB1P (wp1 to x2)
lappend devices  MB1N wn1 x1 inb1  MB1P wp1 x2 inb1

# Vertical tracks (metal3) beside the array; gate nets appear on both
# sides and are joined by metal4 straps above it. x1 and x2 each run
# between two vss shields, so both see the same neighbours: next to a gate
# track, x1 alone took 14 fF more than x2.
set gate_nets {wp1 wn1 wp2 wn2 wp3 wn3 wp4 wn4}
set left_nets [concat $gate_nets {shield1 x1 shield2 x2 shield3}]
set right_nets [concat $gate_nets {in1 in2 in3 in4 inb1 inb2 inb3 inb4}]

proc left_track {net} {
    global left_nets
    return [expr {-1.5 - 0.6 * [lsearch $left_nets $net]}]
}

proc right_track {net} {
    global right_nets width
    return [expr {$width + 1.5 + 0.6 * [lsearch $right_nets $net]}]
}

proc channel_track {index} {
    global half_width track_pitch
    return [expr {$half_width + 0.45 + $track_pitch * $index}]
}

proc row_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

# Gate centres of a half row: dummy, six units, dummy.
proc half_centres {origin} {
    global unit_pitch dummy_offset
    set first [expr {$origin + 4.34 + $dummy_offset}]
    set centres [list [expr {$origin + 4.34}]]
    for {set k 0} {$k < 6} {incr k} {
        lappend centres [expr {$first + $k * $unit_pitch}]
    }
    lappend centres [expr {$first + 5 * $unit_pitch + $dummy_offset}]
    return $centres
}

# Dummy: gate on the tie above, both ends on the tie below.
proc place_dummy {x y} {
    global dummy
    layout::place $dummy $x $y
    layout::rect m1 [expr {$x - 4.32}] [expr {$y - 2.405}] [expr {$x - 4.06}] [expr {$y - 1.5}]
    layout::rect m1 [expr {$x + 4.06}] [expr {$y - 2.405}] [expr {$x + 4.32}] [expr {$y - 1.5}]
    layout::rect m1 [expr {$x - 1.0}] [expr {$y + 1.6}] [expr {$x + 1.0}] [expr {$y + 2.405}]
}

# One half row of six units with its dummies; returns the x of its two end
# contacts and of its two end gates.
proc place_half {origin y} {
    global unit
    set centres [half_centres $origin]
    place_dummy [lindex $centres 0] $y
    foreach x [lrange $centres 1 6] {
        layout::place $unit $x $y
    }
    place_dummy [lindex $centres 7] $y
    set first [lindex $centres 1]
    set last [lindex $centres 6]
    layout::rect m2 [expr {$first - 3.89}] [expr {$y + 1.48}] [expr {$last + 3.89}] [expr {$y + 1.77}]
    return [list [expr {$first - 4.19}] [expr {$last + 4.19}] $first $last]
}

# Horizontal metal2 from a contact column (via1) to a track (via2).
proc stub {contact track y} {
    layout::via1 $contact $y
    layout::via2 $track $y
    layout::rect m2 [expr {min($contact, $track) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($contact, $track) + 0.15}] [expr {$y + 0.15}]
}

# Gate strip carried out to its track.
proc gate_stub {from track y} {
    layout::via2 $track [expr {$y + 1.625}]
    layout::rect m2 [expr {min($from, $track) - 0.15}] [expr {$y + 1.48}] \
        [expr {max($from, $track) + 0.15}] [expr {$y + 1.77}]
}

# Device rows
set index 0
foreach {name gate drain source} $devices {
    set left_row [expr {$index + 1}]
    set right_row [expr {16 - $index}]
    set track [channel_track $index]

    set y [row_y $left_row]
    lassign [place_half 0 $y] outer inner outer_gate
    stub $outer [left_track $drain] [expr {$y - 1.05}]
    stub $inner $track [expr {$y + 0.45}]
    gate_stub $outer_gate [left_track $gate] $y

    set y [row_y $right_row]
    lassign [place_half $right_half $y] inner outer inner_gate outer_gate
    stub $inner $track [expr {$y - 0.3}]
    stub $outer [right_track $source] [expr {$y - 1.05}]
    gate_stub $outer_gate [right_track $gate] $y

    set low [expr {min([row_y $left_row] + 0.45, [row_y $right_row] - 0.3) - 0.15}]
    set high [expr {max([row_y $left_row] + 0.45, [row_y $right_row] - 0.3) + 0.15}]
    layout::rect m3 [expr {$track - 0.15}] $low [expr {$track + 0.15}] $high
    incr index
}

# Dummy rows below and above
foreach row {0 17} {
    foreach origin [list 0 $right_half] {
        foreach x [half_centres $origin] {
            place_dummy $x [row_y $row]
        }
    }
}

# Substrate ties between all rows and around the array (vss)
set bottom [expr {[row_y 0] - $row_pitch / 2.0}]
set top [expr {[row_y 17] + $row_pitch / 2.0}]
for {set row 0} {$row <= 18} {incr row} {
    set y [expr {[row_y $row] - $row_pitch / 2.0}]
    layout::tie -0.6 $y [expr {$width + 0.6}] $y
}
layout::tie -0.6 $bottom -0.6 $top
layout::tie [expr {$width + 0.6}] $bottom [expr {$width + 0.6}] $top

# Side tracks and gate straps
set strap_base [expr {$top + 1.2}]
set track_top [expr {$strap_base + 0.6 * [llength $gate_nets] + 0.3}]
foreach net $left_nets {
    set x [left_track $net]
    set g [lsearch $gate_nets $net]
    set end [expr {$g < 0 ? $track_top : $strap_base + 0.6 * $g + 0.15}]
    layout::rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $end
    if {[string match shield* $net]} {
        layout::via1 $x $bottom
        layout::via2 $x $bottom
        layout::rect m2 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.45}]
    }
}
layout::rect m1 [expr {[left_track shield3] - 0.15}] [expr {$bottom - 0.08}] -0.6 [expr {$bottom + 0.08}]
foreach net $right_nets {
    set x [right_track $net]
    set g [lsearch $gate_nets $net]
    set end [expr {$g < 0 ? $track_top : $strap_base + 0.6 * $g + 0.15}]
    layout::rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $end
}
foreach net $gate_nets {
    set y [expr {$strap_base + 0.6 * [lsearch $gate_nets $net]}]
    set x1 [left_track $net]
    set x2 [right_track $net]
    layout::via3 $x1 $y
    layout::via3 $x2 $y
    layout::rect m4 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Port labels in the schematic's pin order
set pins {vss in1 in2 in3 in4 inb1 inb2 inb3 inb4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 x1 x2}
set index 1
foreach net $pins {
    if {$net eq "vss"} {
        set y [row_y 17]
        layout::rect m1 -1.2 [expr {$y - 0.15}] -0.6 [expr {$y + 0.15}]
        layout::port vss $index m1 -1.2 [expr {$y - 0.15}] -0.8 [expr {$y + 0.15}]
    } elseif {[lsearch $gate_nets $net] >= 0} {
        set y [expr {$strap_base + 0.6 * [lsearch $gate_nets $net]}]
        set x [expr {[left_track $net] + 0.3}]
        layout::port $net $index m4 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    } else {
        set x [expr {[string match x* $net] ? [left_track $net] : [right_track $net]}]
        layout::port $net $index m3 [expr {$x - 0.15}] [expr {$track_top - 0.6}] [expr {$x + 0.15}] $track_top
    }
    incr index
}

layout::write_gds array build/layout/array.gds
quit -noprompt
