# tia: folded cascode and class-AB output in matched rows, R_F bank beside, wired on channel and net tracks (sg13_hv, kit generators)

source [file join [file dirname [info script]] common.tcl]
layout::start tia

# Terminals: drain gate source of every transistor
array set terminals {
    MPB {ib ib vdd}        MPC1 {vbn ib vdd}      MPC3 {vnc ib vdd}
    MPC2 {nb ib vdd}       MPR1 {p1 p1 vdd}       MPV {vpc vpc vdd}
    MPR2 {vbp vbp p1}      M3 {f1 ib vdd}         M4 {f2 ib vdd}
    M5 {d5 vpc f1}         M6 {a vpc f2}          MFP {d9 vbp d5}
    MABP {b vbp a}         MOP {out a vdd}
    MXIB {ib en_h vdd}     MXPC {vpc en_h vdd}    MXBP {vbp en_h vdd}
    MXP1 {p1 en_h vdd}     MXA {a en_h vdd}
    MNR2 {vbn vbn n1}      MNR1 {n1 n1 vss}       MNV {vnc vnc vss}
    MNB {nb nb vss}        MNS1 {vbp nb vss}      MNS2 {vpc nb vss}
    MFN {d5 vbn d9}        MABN {a vbn b}         M9 {d9 vnc s7}
    M10 {b vnc s8}         M7 {s7 d9 vss}         M8 {s8 d9 vss}
    M1 {f1 sum tail}       M2 {f2 vmid tail}      MNT {tail nb vss}
    MON {out b vss}
    MXNB {nb en_hb vss}    MXNC {vnc en_hb vss}   MXBN {vbn en_hb vss}
    MXN1 {n1 en_hb vss}    MXD9 {d9 en_hb vss}    MXB {b en_hb vss}
}

# Vertical metal4 tracks, one a net. vss stands first, so that the bank's
# vss track to its left meets no other net's channel track. Every
# high-impedance node of the signal path has a bias line or an enable on
# each side, never another signal node: side by side over the block's
# height, a and b, f1 and f2 or b and d9 couple by 20 to 40 fF. tail lives
# in one channel and gets no metal4 track.
set nets {vss fb sum vmid ib f1 vnc f2 en_h a en_hb b nb d5 n1 d9 p1 s7 vpc s8 vbn vbp vdd out}
set local {tail}
set pins {vdd vss sum vmid out fb ib en_h en_hb}

# Supplies and the output carry the output stage's current
proc width {net} {
    expr {$net in {vdd vss out} ? 1.0 : 0.3}
}

# Channel between two rows, local nets included
proc channel {below above tie} {
    global nets local
    return [layout::new_channel [concat {*}[layout::channel_groups [concat $nets $local] $below $above $tie]]]
}

# Tracks of a channel from y up, 0.3 um apart edge to edge; returns the
# top edge of the last track
proc channel_place {k y} {
    global channel_nets channel_y
    set edge $y
    foreach net $channel_nets($k) {
        set w [width $net]
        set channel_y($k,$net) [expr {$edge + $w / 2.0}]
        set edge [expr {$edge + $w + 0.3}]
    }
    return [expr {$edge - 0.3}]
}

# R_F bank: sixteen segments in series, joined end to end alternately at
# the bottom and the top, a dummy at each end with both ends on vss
set segments {}
for {set i 15} {$i >= 0} {incr i -1} { lappend segments RF$i }
set bank [list {RDL rppd 2 96}]
foreach name $segments { lappend bank [list $name rppd 2 96] }
lappend bank {RDR rppd 2 96}
lassign [layout::size [layout::resistor 2 96]] rx1 ry1 rx2 ry2
set bank_right [expr {[llength $bank] * ($rx2 - $rx1 + 1.2) - 1.2}]
set bank_height [expr {$ry2 - $ry1}]

# Metal4 track positions, 0.3 um apart edge to edge
set track_left [expr {$bank_right + 3}]
set edge $track_left
foreach net $nets {
    set w [width $net]
    set track_xs($net) [expr {$edge + $w / 2.0}]
    set edge [expr {$edge + $w + 0.3}]
}
set x0 [expr {$edge + 2.5}]
proc track_x {net} {
    global track_xs
    return $track_xs($net)
}

# Row contents, bottom to top. Mirror pairs interdigitated in common
# centroid; the class-AB control pair beside its replica, each split in
# two fingers about one centre (MFN MABN MABN MFN, MFP MABP MABP MFP);
# the input pair ABBA between the two halves of its tail.
set sink_items [layout::fingers {M7 M8 M8 M7} sg13_hv_nmos 10 1]
lappend sink_items {*}[layout::fingers {MON MON MON MON MON MON} sg13_hv_nmos 10 1]
set pattern {M9 M10 M10 M9 M9 M10 M10 M9 M9 M10 M10 M9}
set cascode_items [layout::fingers $pattern sg13_hv_nmos 10 0.5]
lappend cascode_items {*}[layout::fingers {MFN MABN MABN MFN} sg13_hv_nmos 5 0.5]
set input_items [list {MNT_f1 sg13_hv_nmos 12 2}]
lappend input_items {*}[layout::fingers {M1 M2 M2 M1} sg13_hv_nmos 15 1]
lappend input_items {MNT_f2 sg13_hv_nmos 12 2}
set small_items {
    {MNB sg13_hv_nmos 4 2} {MNS1 sg13_hv_nmos 4 2} {MNS2 sg13_hv_nmos 4 2}
    {MNR1 sg13_hv_nmos 4 1} {MNR2 sg13_hv_nmos 5 0.5} {MNV sg13_hv_nmos 0.35 0.55}
}
foreach name {MXNB MXNC MXBN MXN1 MXD9} { lappend small_items [list $name sg13_hv_nmos 1 0.5] }
lappend small_items {MXB sg13_hv_nmos 2 0.5}
set pcas_items [layout::fingers {M5 M6 M6 M5 M5 M6 M6 M5} sg13_hv_pmos 10 0.5]
lappend pcas_items {*}[layout::fingers {MFP MABP MABP MFP} sg13_hv_pmos 10 0.5]
set pattern {}
for {set i 0} {$i < 7} {incr i} { lappend pattern M3 M4 M4 M3 }
set psrc_items [layout::fingers $pattern sg13_hv_pmos 5 1]
set out_items [layout::fingers {MPB MPC1 MPC3 MPC2 MPC2 MPC3 MPC1 MPB} sg13_hv_pmos 5 1]
lappend out_items {MPR1 sg13_hv_pmos 8 1}
lappend out_items {*}[layout::fingers {MOP MOP MOP MOP MOP MOP MOP MOP MOP MOP MOP MOP} sg13_hv_pmos 10 1]
lappend out_items {MPR2 sg13_hv_pmos 10 0.5} {MPV sg13_hv_pmos 0.6 0.5}
foreach name {MXIB MXPC MXBP MXP1} { lappend out_items [list $name sg13_hv_pmos 1 0.5] }
lappend out_items {MXA sg13_hv_pmos 2 0.5}

set rows {sink cascode input small pcas psrc out}
foreach row $rows {
    lassign [layout::row_nets [layout::names_of [set ${row}_items]]] up($row) down($row)
}

# Channels, bottom to top: under the output NMOS row, between every two
# rows, and over the output PMOS row with the caps' bottom plates
set ch(sink) [channel {} $down(sink) vss]
set ch(cascode) [channel $up(sink) $down(cascode) vss]
set ch(input) [channel $up(cascode) $down(input) vss]
set ch(small) [channel $up(input) $down(small) vss]
set ch(pcas) [channel $up(small) $down(pcas) vdd]
set ch(psrc) [channel $up(pcas) $down(psrc) vdd]
set ch(out) [channel $up(psrc) $down(out) vdd]
set ch(top) [channel $up(out) {f2 s8 sum} vdd]

# NMOS rows, each with a substrate tie below. The cascode row stands
# 1.5 um to the right, where MON's gate stubs would meet its stubs on
# the d9 and b tracks.
set previous {0 0 0 0}
array set shift {sink 0 cascode 1.5 input 0 small 0}
foreach row {sink cascode input small} {
    set last [channel_place $ch($row) [expr {[lindex $previous 3] + 1.0}]]
    set tie_y [expr {max($last + 1.0, [lindex $previous 3] + 2.5)}]
    set extent($row) [layout::row [expr {$x0 + $shift($row)}] [expr {$tie_y + 1.5}] [set ${row}_items]]
    layout::tie $x0 $tie_y [lindex $extent($row) 2] $tie_y
    layout::wire_tie $ch($row) vss [expr {$x0 - 1.0}] $tie_y
    set previous $extent($row)
}

# PMOS rows in one N-well, a well tie below, between and above the rows
set last [channel_place $ch(pcas) [expr {[lindex $previous 3] + 1.0}]]
set well_bottom [expr {max($last + 1.0, [lindex $previous 3] + 4)}]
set tie_y [expr {$well_bottom + 1.5}]
set well_right 0
set ntie_rows {}
foreach row {pcas psrc out} {
    if {$row ne "pcas"} {
        set last [channel_place $ch($row) [expr {[lindex $previous 3] + 1.0}]]
        set tie_y [expr {max($last + 1.0, [lindex $previous 3] + 2)}]
    }
    set extent($row) [layout::row $x0 [expr {$tie_y + 2}] [set ${row}_items]]
    set well_right [expr {max($well_right, [lindex $extent($row) 2])}]
    lappend ntie_rows $tie_y
    set previous $extent($row)
}
set tie_y [expr {[lindex $previous 3] + 2}]
lappend ntie_rows $tie_y
set last [channel_place $ch(top) [expr {$tie_y + 1.0}]]
foreach y $ntie_rows k [list $ch(pcas) $ch(psrc) $ch(out) $ch(top)] {
    layout::ntie $x0 $y $well_right
    layout::wire_tie $k vdd [expr {$x0 - 1.0}] $y
}
layout::rect nwell [expr {$x0 - 2}] $well_bottom [expr {$well_right + 2}] [expr {$tie_y + 1.5}]

foreach row $rows above {cascode input small pcas psrc out top} {
    layout::wire_row [layout::names_of [set ${row}_items]] $ch($row) $ch($above)
}

# The bottom gate contact of a gate under 0.6 um long is under Metal1's
# least area (0.46 by 0.16 um): grow it down to 0.22 um
foreach row $rows {
    foreach instance [layout::names_of [set ${row}_items]] {
        lassign $placed($instance) cx cy w l
        if {$l >= 0.6} continue
        set y [expr {$cy - $w / 2.0}]
        layout::rect m1 [expr {$cx - 0.23}] [expr {$y - 0.36}] [expr {$cx + 0.23}] [expr {$y - 0.14}]
    }
}

# Miller caps and C_F side by side above the PMOS rows. Bottom plates
# (metal5) go down to their tracks in the top channel, top plates
# (TopMetal1) up to a via stack. C_F's stack sits 1.2 um above the
# others, so that its track passes over theirs.
proc cap {size} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $size
    dict set p l $size
    dict set p doports 0
    if {[dict exists $p guard]} { dict set p guard 0 }
    return [magic::gencell_makecell sg13g2::cap_cmim {*}$p]
}
set capy [expr {$last + 2.5}]
set tallest 0
foreach size {23 15.8} {
    lassign [layout::size [cap $size]] cx1 cy1 cx2 cy2
    set tallest [expr {max($tallest, $cy2 - $cy1)}]
}
set stack_y [expr {$capy + $tallest + 3.0}]
set x $x0
foreach {name size top bottom dy} {CCA 23 out f2 0 CCB 23 out s8 0 CF 15.8 fb sum 1.2} {
    set cell [cap $size]
    lassign [layout::size $cell] cx1 cy1 cx2 cy2
    set cx [expr {$x - $cx1}]
    set cy [expr {$capy - $cy1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $cx $cy
    set vy $channel_y($ch(top),$bottom)
    layout::rect m5 [expr {$cx - 0.5}] [expr {$vy - 0.2}] [expr {$cx + 0.5}] [expr {$capy + 0.5}]
    layout::pad_via via4 m4 m5 $cx $vy
    layout::pad_via via3 m3 m4 $cx $vy
    layout::reach $ch(top) $bottom $cx
    set ty [expr {$stack_y + $dy}]
    layout::rect m6 [expr {$cx - 1.1}] [expr {$cy + $cy2 - 2.0}] [expr {$cx + 1.1}] [expr {$ty + 1.1}]
    layout::rect m5 [expr {$cx - 0.8}] [expr {$ty - 0.8}] [expr {$cx + 0.8}] [expr {$ty + 0.8}]
    layout::rect via5 [expr {$cx - 0.6}] [expr {$ty - 0.6}] [expr {$cx + 0.6}] [expr {$ty + 0.6}]
    layout::pad_via via4 m4 m5 $cx $ty
    layout::pad_via via3 m3 m4 $cx $ty
    set channel_y(cap,$top) $ty
    layout::reach cap $top $cx
    set x [expr {$x + $cx2 - $cx1 + 2}]
}
set caps_top [expr {$stack_y + 1.2 + 1.1}]

# The bank stands left of the tracks with its top tracks above every
# other metal3, so that no channel track meets them
set bank_top [expr {$caps_top + 1.0}]
set bank_bottom [expr {$bank_top - $bank_height}]
set bank_extent [layout::row 0 $bank_bottom $bank]
set tie_y [expr {$bank_bottom - 2}]
layout::tie 0 $tie_y $bank_right $tie_y
set channel_y(banktop,fb) [expr {$bank_top + 1.5}]
set channel_y(banktop,sum) [expr {$bank_top + 2.1}]
set channel_y(bankbottom,vss) [expr {$tie_y - 1.0}]

proc head {name end} {
    global placed
    lassign $placed($name) cx cy w l
    return [expr {$cy + $end * ($l / 2.0 + 0.24)}]
}
proc bank_stub {name end k net} {
    global placed channel_y
    set cx [lindex $placed($name) 0]
    set y [head $name $end]
    set ty $channel_y($k,$net)
    layout::via2 $cx $ty
    layout::rect m2 [expr {$cx - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$cx + 0.15}] [expr {max($y, $ty) + 0.15}]
    layout::reach $k $net $cx
}

# Series joints on the ends' metal2: the first joint at the bottom
set end -1
foreach left [lrange $segments 0 end-1] right [lrange $segments 1 end] {
    set y [head $left $end]
    set xl [lindex $placed($left) 0]
    set xr [lindex $placed($right) 0]
    layout::rect m2 [expr {$xl - 0.5}] [expr {$y - 0.15}] [expr {$xr + 0.5}] [expr {$y + 0.15}]
    set end [expr {-$end}]
}
bank_stub [lindex $segments 0] 1 banktop fb
bank_stub [lindex $segments end] 1 banktop sum

# Dummies shorted over their length and taken down to the bank's tie
foreach name {RDL RDR} {
    set cx [lindex $placed($name) 0]
    layout::rect m2 [expr {$cx - 0.15}] [expr {$tie_y - 0.15}] [expr {$cx + 0.15}] [expr {[head $name 1] + 0.15}]
    layout::via1 $cx $tie_y
}
layout::bank_tie $bank_right $tie_y

# Channel tracks (metal3) from their metal4 track to their last stub
array set span {}
foreach key [array names track_end] {
    lassign [split $key ,] k net
    set y $channel_y($k,$net)
    set half [expr {[width $net] / 2.0}]
    lassign $track_end($key) low high
    if {$net in $local} {
        layout::rect m3 [expr {$low - 0.15}] [expr {$y - $half}] [expr {$high + 0.15}] [expr {$y + $half}]
        continue
    }
    set tx [track_x $net]
    layout::rect m3 [expr {min($tx, $low) - 0.15}] [expr {$y - $half}] [expr {max($tx, $high) + 0.15}] [expr {$y + $half}]
    layout::via3 $tx $y
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Metal4 tracks up to a common top, port labels at the top in the
# schematic's pin order
set top [expr {$channel_y(banktop,sum) + 1.5}]
foreach net $nets {
    if {![info exists span($net)]} { error "net $net has no track" }
    set tx [track_x $net]
    set half [expr {[width $net] / 2.0}]
    set low [lindex $span($net) 0]
    set high [expr {$net in $pins ? $top : [lindex $span($net) 1]}]
    layout::rect m4 [expr {$tx - $half}] [expr {$low - 0.15}] [expr {$tx + $half}] [expr {$high + 0.15}]
}
set index 1
foreach net $pins {
    set tx [track_x $net]
    set half [expr {[width $net] / 2.0}]
    layout::port $net $index m4 [expr {$tx - $half}] [expr {$top - 0.85}] [expr {$tx + $half}] [expr {$top + 0.15}]
    incr index
}

# Stubs of two nets must keep Metal2's 0.21 um space: two rows' stubs can
# meet in x in the channel between them
set meets {}
foreach a $stubs {
    lassign $a net ax1 ay1 ax2 ay2
    foreach b $stubs {
        lassign $b other bx1 by1 bx2 by2
        if {!($ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21)} continue
        if {$net ne $other} {
            lappend meets "$net/$other at x $ax1 y $ay1"
            continue
        }
        # two stubs of one net side by side: fill the notch between them
        set y1 [expr {max($ay1, $by1)}]
        set y2 [expr {min($ay2, $by2)}]
        if {$y2 > $y1} {
            layout::rect m2 [expr {min($ax1, $bx1)}] $y1 [expr {max($ax2, $bx2)}] $y2
        }
    }
}
if {[llength $meets]} { error "metal2 stubs meet: [join $meets {, }]" }

set blocks [layout::resistor_blocks [layout::names_of $bank]]

layout::write_gds tia build/layout/tia.gds
layout::add_gds_rects build/layout/tia.gds tia 111 0 $blocks
quit -noprompt
