# Amplifier shared by half and inv, drawn from the block's terminals, nets, bank and caps

# Channel between two rows, guarded nets shielded
proc channel {below above tie} {
    global nets
    return [layout::new_channel [shield_guarded [concat {*}[layout::channel_groups $nets $below $above $tie]] $tie]]
}

proc is_rail {net} {
    return [expr {[lsearch {vss vdd} [lindex [split $net :] 0]] >= 0}]
}

# Every guarded net gets empty slots (-) on both sides and then a rail or
# a shield track on the tie net (named like vss:1)
proc shield_guarded {tracks tie} {
    global guarded spacing
    set gap [lrepeat $spacing -]
    set result {}
    set count 0
    set open 0
    foreach net $tracks {
        set inside [expr {[lsearch $guarded $net] >= 0}]
        if {$open} {
            lappend result {*}$gap
            if {$inside || ![is_rail $net]} { lappend result "$tie:[incr count]" }
            set open 0
        } elseif {$inside && ([llength $result] == 0 || ![is_rail [lindex $result end]])} {
            lappend result "$tie:[incr count]"
        }
        if {$inside} {
            lappend result {*}$gap
            set open 1
        }
        lappend result $net
    }
    if {$open} { lappend result {*}$gap "$tie:[incr count]" }
    return $result
}

# Gate and contact column x of a row's instances placed from x, as
# layout::row would place them
proc row_columns {x items} {
    set gates {}
    set columns {}
    foreach item $items {
        lassign $item name gen w l
        lassign [layout::size [layout::dev $gen $w $l]] bx1 by1 bx2 by2
        set cx [expr {$x - $bx1}]
        lappend gates $cx
        lappend columns [expr {$cx - $l / 2.0 - 0.19}] [expr {$cx + $l / 2.0 + 0.19}]
        set x [expr {$x + ($bx2 - $bx1) + 1.2}]
    }
    return [list $gates $columns]
}

# Least shift from start (um) that keeps every contact column of a row
# 0.6 um clear of the gate stubs of the row below, so that the metal2
# stubs of the two rows never meet in the channel between them
proc clear_shift {below below_shift items start} {
    global x0
    set gates [lindex [row_columns [expr {$x0 + $below_shift}] $below] 0]
    for {set step 0} {$step <= 50} {incr step} {
        set shift [expr {$start + 0.1 * $step}]
        set clear 1
        foreach c [lindex [row_columns [expr {$x0 + $shift}] $items] 1] {
            foreach g $gates {
                if {abs($g - $c) < 0.6} { set clear 0 }
            }
        }
        if {$clear} { return $shift }
    }
    error "no clear shift for the row of [lindex $items 0 0]"
}

# Bank, then the metal4 tracks and the rows right of it
set bank_extent [layout::row 0 0 $bank]
set bank_right [lindex $bank_extent 2]
layout::tie 0 -2 $bank_right -2
set track_left [expr {$bank_right + 3}]
set x0 [expr {$track_left + 0.6 * [llength $nets] + 2.5}]

# Rows, bottom to top. The input pair takes two rows of 16 fingers, ABBA
# along each row and crossed between the rows, so both devices share one
# centroid. The mirror XM3/XM4 stands side by side, MB in the middle of
# the tail source that copies it.
set nmos_items [concat [layout::fingers {MS MS} sg13_hv_nmos 5 0.45] \
    [list {MN1 sg13_hv_nmos 2 0.5} {M3 sg13_hv_nmos 6 6} {M4 sg13_hv_nmos 6 6} {MN2 sg13_hv_nmos 2 0.5}] \
    [layout::fingers {M6 M6 M6 M6} sg13_hv_nmos 10 0.5]]
set pattern {M1 M2 M2 M1 M1 M2 M2 M1 M1 M2 M2 M1 M1 M2 M2 M1}
set crossed [string map {M1 M2 M2 M1} $pattern]
set pair_items [layout::fingers [concat $pattern $crossed] sg13_hv_pmos 10 2]
set pair_a_items [lrange $pair_items 0 15]
set pair_b_items [lrange $pair_items 16 end]
set source_items [layout::fingers {MT MT MT MT MT MT MB MB MB MB MB MT MT MT MT MT MT} sg13_hv_pmos 2 2]
set load_items [concat [layout::fingers {ML ML ML ML ML ML ML ML ML ML} sg13_hv_pmos 2 2] \
    [list {MP1 sg13_hv_pmos 2 0.5}]]

set cap_bottoms {}
foreach {name side} $caps { lappend cap_bottoms [lindex $terminals($name) 1] }

set rows {nmos pair_a pair_b source load}
foreach row $rows {
    lassign [layout::row_nets [layout::names_of [set ${row}_items]]] up($row) down($row)
}
set ch(nmos) [channel {} $down(nmos) vss]
set ch(pair_a) [channel $up(nmos) $down(pair_a) vdd]
set ch(pair_b) [channel $up(pair_a) $down(pair_b) vdd]
set ch(source) [channel $up(pair_b) $down(source) vdd]
set ch(load) [channel $up(source) $down(load) vdd]
set ch(top) [channel $up(load) $cap_bottoms vdd]

# NMOS row over its substrate tie
set last [layout::channel_place $ch(nmos) 3.0]
set tie_y [expr {$last + 1.0}]
set shift(nmos) 0
set extent(nmos) [layout::row $x0 [expr {$tie_y + 1.5}] $nmos_items]
layout::tie $x0 $tie_y [lindex $extent(nmos) 2] $tie_y
layout::wire_tie $ch(nmos) vss [expr {$x0 - 1.0}] $tie_y
set previous $extent(nmos)

# PMOS rows in one N-well, a well tie below every row and above the last
set last [layout::channel_place $ch(pair_a) [expr {[lindex $previous 3] + 1.0}]]
set well_bottom [expr {max($last + 1.0, [lindex $previous 3] + 4)}]
set tie_y [expr {$well_bottom + 1.5}]
set well_right 0
set ntie_rows {}
set below nmos
foreach row {pair_a pair_b source load} {
    if {$row ne "pair_a"} {
        set last [layout::channel_place $ch($row) [expr {[lindex $previous 3] + 1.0}]]
        set tie_y [expr {max($last + 1.0, [lindex $previous 3] + 2)}]
    }
    set shift($row) [clear_shift [set ${below}_items] $shift($below) [set ${row}_items] $shift($below)]
    set extent($row) [layout::row [expr {$x0 + $shift($row)}] [expr {$tie_y + 2}] [set ${row}_items]]
    set below $row
    set well_right [expr {max($well_right, [lindex $extent($row) 2])}]
    lappend ntie_rows $tie_y
    set previous $extent($row)
}
set tie_y [expr {[lindex $previous 3] + 2}]
lappend ntie_rows $tie_y
set last [layout::channel_place $ch(top) [expr {$tie_y + 1.0}]]
foreach y $ntie_rows k [list $ch(pair_a) $ch(pair_b) $ch(source) $ch(load) $ch(top)] {
    layout::ntie $x0 $y $well_right
    layout::wire_tie $k vdd [expr {$x0 - 1.0}] $y
}
layout::rect nwell [expr {$x0 - 2}] $well_bottom [expr {$well_right + 2}] [expr {$tie_y + 1.5}]

foreach row $rows above {pair_a pair_b source load top} {
    layout::wire_row [layout::names_of [set ${row}_items]] $ch($row) $ch($above)
}

# Lower gate contacts of gates under 1 um grown to Metal1's least area
foreach row $rows {
    foreach instance [layout::names_of [set ${row}_items]] {
        lassign $placed($instance) cx cy w l
        if {$l >= 1} continue
        set half_l [expr {$l / 2.0 - 0.02}]
        layout::rect m1 [expr {$cx - $half_l}] [expr {$cy - $w / 2.0 - 0.4}] \
            [expr {$cx + $half_l}] [expr {$cy - $w / 2.0 - 0.14}]
    }
}

# Capacitors in a row over the top channel. The bottom plate (metal5)
# goes down to its track in the top channel, the top plate (TopMetal1)
# up to a via stack on its own track above the caps. Each stack sits
# 0.8 um higher than the one on its left, so that its track passes them.
set p [sg13g2::cap_cmim_defaults]
dict set p doports 0
if {[dict exists $p guard]} { dict set p guard 0 }
set cap_y [expr {$last + 2.5}]
set cap_x $x0
set cap_height 0
foreach {name side} $caps {
    dict set p w $side
    dict set p l $side
    set cell($name) [magic::gencell_makecell sg13g2::cap_cmim {*}$p]
    lassign [layout::size $cell($name)] cx1 cy1 cx2 cy2
    set cap_height [expr {max($cap_height, $cy2 - $cy1)}]
}
set i 0
foreach {name side} $caps {
    lassign $terminals($name) top_net bottom_net
    set cap $cell($name)
    lassign [layout::size $cap] cx1 cy1 cx2 cy2
    set cx [expr {$cap_x - $cx1}]
    set cy [expr {$cap_y - $cy1}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent $cx $cy
    set vy $channel_y($ch(top),$bottom_net)
    layout::rect m5 [expr {$cx - 0.5}] [expr {$vy - 0.2}] [expr {$cx + 0.5}] [expr {$cy + $cy1 + 0.5}]
    layout::pad_via via4 m4 m5 $cx $vy
    layout::pad_via via3 m3 m4 $cx $vy
    layout::reach $ch(top) $bottom_net $cx
    set ty [expr {$cap_y + $cap_height + 3.0 + 0.8 * $i}]
    layout::rect m6 [expr {$cx - 1.1}] [expr {$cy + $cy2 - 2.0}] [expr {$cx + 1.1}] [expr {$ty + 1.1}]
    layout::rect m5 [expr {$cx - 0.8}] [expr {$ty - 0.8}] [expr {$cx + 0.8}] [expr {$ty + 0.8}]
    layout::rect via5 [expr {$cx - 0.6}] [expr {$ty - 0.6}] [expr {$cx + 0.6}] [expr {$ty + 0.6}]
    layout::pad_via via4 m4 m5 $cx $ty
    layout::pad_via via3 m3 m4 $cx $ty
    set channel_y(cap,$top_net) $ty
    layout::reach cap $top_net $cx
    set cap_x [expr {$cap_x + $cx2 - $cx1 + 2.0}]
    incr i
}
set rows_top [expr {$cap_y + $cap_height + 3.0 + 0.8 * $i + 1.5}]

# Resistor ends: top ends to tracks above the bank and the rows, bottom
# ends to tracks below the bank. The bank's tie joins the vss track below.
set bank_top [lindex $bank_extent 3]
set tracks_base [expr {max($bank_top, $rows_top)}]
set bank_nets(top) {}
set bank_nets(bottom) {}
foreach name [layout::names_of $bank] {
    lassign $terminals($name) high low
    lappend bank_nets(top) $high
    lappend bank_nets(bottom) $low
}
foreach end {top bottom} {
    set ordered($end) {}
    foreach net [concat $nets $bank_local] {
        if {[lsearch $bank_nets($end) $net] >= 0} { lappend ordered($end) $net }
    }
}
set ordered(top) [shield_guarded $ordered(top) vss]
set ordered(bottom) [shield_guarded $ordered(bottom) vss]
set channel_nets(banktop) $ordered(top)
set channel_nets(bankbottom) $ordered(bottom)
set i 0
foreach net $ordered(top) {
    if {$net ne "-"} { set channel_y(banktop,$net) [expr {$tracks_base + 1.5 + 0.6 * $i}] }
    incr i
}
set i 0
foreach net $ordered(bottom) {
    if {$net ne "-"} { set channel_y(bankbottom,$net) [expr {-3.0 - 0.6 * $i}] }
    incr i
}
layout::bank_ends [layout::names_of $bank]
layout::bank_tie $bank_right -2

# Extent of every channel, metal4 tracks of its nets included
foreach key [array names track_end] {
    lassign [split $key ,] k net
    lassign $track_end($key) low high
    if {[lsearch $bank_local $net] < 0} {
        set tx [layout::track_x $net]
        set low [expr {min($low, $tx)}]
        set high [expr {max($high, $tx)}]
    }
    if {![info exists reach_of($k)]} { set reach_of($k) [list $low $high] }
    lassign $reach_of($k) a b
    set reach_of($k) [list [expr {min($a, $low)}] [expr {max($b, $high)}]]
}

# Shields run the whole length of their channel
foreach k [array names channel_nets] {
    foreach net $channel_nets($k) {
        if {[string match *:* $net]} { set track_end($k,$net) $reach_of($k) }
    }
}

# Heights of the signal nets' metal4 tracks
array set span {}
proc widen {net y} {
    global span
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}
foreach key [array names track_end] {
    lassign [split $key ,] k net
    set net [lindex [split $net :] 0]
    if {[lsearch $bank_local $net] >= 0 || [is_rail $net]} continue
    widen $net $channel_y($key)
}

# Channel tracks (metal3) from their metal4 track to their last stub;
# joints inside the bank stay on metal3. The vdd shields beside o1 and
# o1m span both nets' tracks, and every vdd channel track within that
# height takes a via on each of them.
set shield_low [tcl::mathfunc::min {*}[lmap net $guarded {lindex $span($net) 0}]]
set shield_high [tcl::mathfunc::max {*}[lmap net $guarded {lindex $span($net) 1}]]
foreach key [array names track_end] {
    lassign [split $key ,] k net
    set y $channel_y($key)
    set net [lindex [split $net :] 0]
    lassign $track_end($key) low high
    if {[lsearch $bank_local $net] >= 0} {
        layout::rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
        continue
    }
    set xs {}
    foreach track $nets {
        if {[lindex [split $track :] 0] ne $net} continue
        if {$track ne $net && ($y < $shield_low || $y > $shield_high)} continue
        lappend xs [layout::track_x $track]
        set tied($track) 1
    }
    set x1 [tcl::mathfunc::min $low {*}$xs]
    set x2 [tcl::mathfunc::max $high {*}$xs]
    layout::rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach tx $xs { layout::via3 $tx $y }
    widen $net $y
}

# Metal4 tracks up to a common top, port labels at the top
set top [expr {$tracks_base + 1.5 + 0.6 * [llength $ordered(top)] + 1.0}]
foreach net $nets {
    if {$net eq "-"} continue
    set tx [layout::track_x $net]
    if {[string match *:* $net]} {
        if {![info exists tied($net)]} { error "shield $net has no via" }
        set low $shield_low
        set high $shield_high
    } else {
        if {![info exists span($net)]} { error "net $net has no track" }
        set low [lindex $span($net) 0]
        set high [expr {[lsearch $pins $net] >= 0 ? $top : [lindex $span($net) 1]}]
    }
    layout::rect m4 [expr {$tx - 0.15}] [expr {$low - 0.15}] [expr {$tx + 0.15}] [expr {$high + 0.15}]
}
set index 1
foreach net $pins {
    set tx [layout::track_x $net]
    layout::port $net $index m4 [expr {$tx - 0.15}] [expr {$top - 0.85}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
    incr index
}

set blocks [layout::resistor_blocks [layout::names_of $bank]]
