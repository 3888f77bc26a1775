# lshift: the X loop's level shift, one row of devices on channel and net tracks (sg13_hv, kit generators)

source [file join [file dirname [info script]] common.tcl]
layout::start lshift

# Terminals: drain gate source
array set terminals {
    ML {vdd in out}
    MNL {out nbias vss}
    MXN {out en_hb vss}
}

# Vertical metal4 tracks, one a net, left of the row
set nets {vss en_hb nbias in out vdd}
set pins {vdd vss in out nbias en_hb}
set track_left 0

# Channel tracks (metal3) below and above the row
set channel_nets(down) {vss out vdd}
set channel_nets(up) {in nbias en_hb}

# Row: ML's two fingers side by side with MNL, the switch last
set items [layout::fingers {ML ML} sg13_hv_nmos 10 1]
lappend items {MNL sg13_hv_nmos 10 2} {MXN sg13_hv_nmos 1 0.5}
set x0 [expr {0.6 * [llength $nets] + 2.0}]

# Sources and drains below the row, with the tie net; gates above
set last [layout::channel_place down 0.0]
set tie_y [expr {$last + 1.0}]
set row [layout::row $x0 [expr {$tie_y + 1.5}] $items]
layout::tie $x0 $tie_y [lindex $row 2] $tie_y
layout::wire_tie down vss [expr {$x0 - 1.0}] $tie_y
set top_row [lindex $row 3]
set last [layout::channel_place up [expr {$top_row + 1.0}]]

# Gates up, sources and drains down
layout::wire_row [layout::names_of $items] down up

# The generator's lower gate contact on the 0.5 um switch is under Metal1's
# least area (0.09 um2), so it is grown downward.
lassign $placed(MXN) cx cy w l
layout::rect m1 [expr {$cx - 0.23}] [expr {$cy - $w / 2.0 - 0.36}] [expr {$cx + 0.23}] [expr {$cy - $w / 2.0 - 0.14}]

# Channel tracks from their metal4 track to their last stub
array set span {}
foreach key [array names track_end] {
    lassign [split $key ,] k net
    set y $channel_y($k,$net)
    lassign $track_end($key) low high
    set tx [layout::track_x $net]
    layout::rect m3 [expr {min($tx, $low) - 0.15}] [expr {$y - 0.15}] [expr {max($tx, $high) + 0.15}] [expr {$y + 0.15}]
    layout::via3 $tx $y
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Metal4 tracks up to a common top, port labels there in the schematic's pin order
set top [expr {$last + 1.5}]
foreach net $nets {
    if {![info exists span($net)]} { error "net $net has no track" }
    set tx [layout::track_x $net]
    set low [lindex $span($net) 0]
    layout::rect m4 [expr {$tx - 0.15}] [expr {$low - 0.15}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
}
set index 1
foreach net $pins {
    set tx [layout::track_x $net]
    layout::port $net $index m4 [expr {$tx - 0.15}] [expr {$top - 0.85}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
    incr index
}

layout::write_gds lshift build/layout/lshift.gds
quit -noprompt
