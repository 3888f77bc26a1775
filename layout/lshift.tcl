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

proc device_of {instance} {
    regsub {_f[0-9]+$} $instance {} name
    return $name
}

proc track_x {net} {
    global nets
    return [expr {0.6 * [lsearch $nets $net]}]
}

# Channel tracks (metal3), 0.6 um apart
array set channel_y {}
array set track_end {}
proc channel_place {k names y} {
    global channel_y
    set i 0
    foreach net $names {
        set channel_y($k,$net) [expr {$y + 0.6 * $i}]
        incr i
    }
    return [expr {$y + 0.6 * ($i - 1)}]
}

proc reach {k net x} {
    global track_end
    if {![info exists track_end($k,$net)]} {
        set track_end($k,$net) [list $x $x]
    }
    lassign $track_end($k,$net) low high
    set track_end($k,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Metal2 stub from a via1 on a terminal to a via2 on its channel track
proc stub {k net x y} {
    global channel_y
    set ty $channel_y($k,$net)
    layout::via1 $x $y
    layout::via2 $x $ty
    layout::rect m2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    reach $k $net $x
}

# Row: ML's two fingers side by side with MNL, the switch last
set items [layout::fingers {ML ML} sg13_hv_nmos 10 1]
lappend items {MNL sg13_hv_nmos 10 2} {MXN sg13_hv_nmos 1 0.5}
set x0 [expr {0.6 * [llength $nets] + 2.0}]

# Sources and drains below the row, with the tie net; gates above
set last [channel_place down {vss out vdd} 0.0]
set tie_y [expr {$last + 1.0}]
set row [layout::row $x0 [expr {$tie_y + 1.5}] $items]
layout::tie $x0 $tie_y [lindex $row 2] $tie_y
layout::rect m1 [expr {$x0 - 1.15}] [expr {$tie_y - 0.08}] [expr {$x0 + 0.15}] [expr {$tie_y + 0.08}]
stub down vss [expr {$x0 - 1.0}] $tie_y
set top_row [lindex $row 3]
set last [channel_place up {in nbias en_hb} [expr {$top_row + 1.0}]]

# Gates up, sources and drains down
foreach item $items {
    set instance [lindex $item 0]
    lassign $terminals([device_of $instance]) drain gate source
    lassign $placed($instance) cx cy w l
    set column [expr {$l / 2.0 + 0.19}]
    set bottom [expr {$cy - $w / 2.0 + 0.25}]
    stub up $gate $cx [expr {$cy + $w / 2.0 + 0.22}]
    stub down $source [expr {$cx - $column}] $bottom
    stub down $drain [expr {$cx + $column}] $bottom
}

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
    set tx [track_x $net]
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
    set tx [track_x $net]
    set low [lindex $span($net) 0]
    layout::rect m4 [expr {$tx - 0.15}] [expr {$low - 0.15}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
}
set index 1
foreach net $pins {
    set tx [track_x $net]
    layout::port $net $index m4 [expr {$tx - 0.15}] [expr {$top - 0.85}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
    incr index
}

layout::write_gds lshift build/layout/lshift.gds
quit -noprompt
