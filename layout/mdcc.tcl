# mdcc: conveyor devices in matched groups, wired on channel and net tracks (sg13_hv, kit generators)

source [file join [file dirname [info script]] common.tcl]
layout::start mdcc

# Terminals: drain gate source of every transistor, top and bottom end of
# every resistor. The dummies RD1 and RD2 have both ends on vss.
array set terminals {
    MZ1 {zcas1 mirror zdeg1}  MZ2 {zcas2 mirror zdeg2}
    MZC1 {mirror pcas zcas1}  MZC2 {z pcas zcas2}
    MK1 {z gate copy1}        MK2 {mirror gate copy2}
    MC1 {copy1 lag1 cdeg1}    MC2 {copy2 sink2 cdeg2}
    MS1 {x1 sink1 sdeg1}      MS2 {x2 sink2 sdeg2}
    MP2 {drain1 ib pdeg4}     MP5 {drain2 ib pdeg5}
    MF1 {drain1 cas fol1}     MF2 {drain2 cas fol2}
    M2 {fol1 gate x1}         M5 {fol2 gate x2}
    MXN3 {drain1 en_hb vss}   MXN4 {drain2 en_hb vss}
    MP1A {cas ib pdeg2}       MP1B {cas ib pdeg3}
    MKR {cas cas replica}     M1 {replica gate b}
    MNR {b nbias vss}         MKS {gate gate shift}
    MNS {shift nbias vss}     MXN2 {gate en_hb vss}
    MXP1 {ib en_h vdd}        MPB {ib ib pdeg0}
    MPN {nbias ib pdeg1}      MNB {nbias nbias vss}
    MXN1 {nbias en_hb vss}    MPC {pcas pcas pcdeg}
    MNC {pcas nbias vss}      MXP2 {pcas en_h vdd}
    MXP3 {mirror en_h vdd}
    RZ1 {vdd zdeg1}    RZ2 {vdd zdeg2}
    RC1 {cdeg1 vss}    RC2 {cdeg2 vss}
    RS1 {sdeg1 vss}    RS2 {sdeg2 vss}
    RMP2 {vdd pdeg4}   RMP5 {vdd pdeg5}
    RMP1A {vdd pdeg2}  RMP1B {vdd pdeg3}
    RMPB {vdd pdeg0}   RMPN {vdd pdeg1}
    RPC {vdd pcdeg}    RSH {cas gate}
    RD1 {vss vss}      RD2 {vss vss}
    RG1A {lagm1 sink1} RG1B {lagm1 lag1}
    RCC1 {comp1 vss}   RCC2 {comp2 vss}
}

# Vertical metal4 tracks, one a net, between the resistor bank and the
# transistor rows. The nets of side 2 stand in the mirror order of side 1
# about the x1-x2 pair, so every net of a pair has its partner's
# neighbours; vss and vdd close the two ends.
set side1 {comp1 drain1 pdeg4 zdeg1 zcas1 z copy1 cdeg1 sdeg1 fol1 sink1 x1}
set side2 {comp2 drain2 pdeg5 zdeg2 zcas2 mirror copy2 cdeg2 sdeg2 fol2 sink2 x2}
set nets [concat vss {b replica gate shift cas ib pdeg0 pdeg1 pdeg2 pdeg3 nbias pcas pcdeg en_h en_hb lag1} \
    $side1 [lreverse $side2] vdd]
set pins {vdd vss x1 x2 b z ib en_h en_hb nbias drain1 drain2 sink1 sink2}

# The joint of the two lag halves stays on its metal3 track above the bank
set bank_local {lagm1}

# Channel between two rows, paired nets shielded in every group
proc channel {below above tie} {
    global nets
    set tracks {}
    set shields 0
    foreach group [layout::channel_groups $nets $below $above $tie] {
        lappend tracks {*}[shield_pairs $group $tie shields]
    }
    return [layout::new_channel $tracks]
}

# Shield tracks on the tie net close a group's paired nets at both ends,
# so that both nets of a pair have alike neighbours in the channel. Names
# of shields are the tie net with a number, e.g. vdd:1.
proc shield_pairs {group tie counter} {
    global side1 side2
    upvar $counter shields
    set paired [concat $side1 $side2]
    set first -1
    set last -1
    set i 0
    foreach net $group {
        if {[lsearch $paired $net] >= 0} {
            if {$first < 0} { set first $i }
            set last $i
        }
        incr i
    }
    if {$first < 0} { return $group }
    set before "$tie:[incr shields]"
    set after "$tie:[incr shields]"
    return [concat [lrange $group 0 [expr {$first - 1}]] [list $before] \
        [lrange $group $first $last] [list $after] [lrange $group [expr {$last + 1}] end]]
}

# Resistor bank, left: 30 kOhm units, RSH and the two halves of side 1's
# gate lag. Matched pairs mirror about the bank's centre (RS1/RS2 and
# RC1/RC2 common-centroid, RZ1/RZ2, RMP2/RMP5), with a dummy at each end.
# RG1A and RG1B stand beside RZ1 and RZ2 with the same centre, so that the
# lag of side 1 follows the Z mirror's degeneration. The loop zero
# resistors need no match and stand outside the dummies.
set bank {}
foreach name {RCC1 RD1 RS1 RC2 RG1A RZ1 RMP2 RMPB RMP1A RPC RMP1B RMPN RMP5 RZ2 RG1B RC1 RS2 RD2 RCC2} {
    set length [expr {[string match RG1* $name] ? 180 : 232}]
    lappend bank [list $name rppd 2 $length]
}
lappend bank [list RSH rppd 1 154]
set bank_extent [layout::row 0 0 $bank]
set bank_right [lindex $bank_extent 2]
layout::tie 0 -2 $bank_right -2
set track_left [expr {$bank_right + 3}]
set x0 [expr {$track_left + 0.6 * [llength $nets] + 2.5}]

# Row contents
set pattern {MS1 MC1 MC2 MS2 MS2 MC2 MC1 MS1 MS1 MC1 MC2 MS2 MS2 MC2 MC1 MS1}
set sink_items [layout::fingers $pattern sg13_hv_nmos 10 4]
set pattern {M2 M5 M1 M1 M5 M2 M2 M5 M1 M1 M5 M2 MKS MKS MKS MKS}
set follower_items [layout::fingers $pattern sg13_hv_nmos 15 3]
set pattern {MK1 MK2 MK2 MK1 MK1 MK2 MK2 MK1}
set cascode_items [layout::fingers $pattern sg13_hv_nmos 15 1.5]
set pattern {MF1 MKR MF2 MF2 MKR MF1}
lappend cascode_items {*}[layout::fingers $pattern sg13_hv_nmos 10 1]
set small_items [list {MNB sg13_hv_nmos 10 2} {MNR sg13_hv_nmos 10 2} {MNS sg13_hv_nmos 10 2} {MNC sg13_hv_nmos 10 2}]
foreach {name} {MXN1 MXN2 MXN3 MXN4} { lappend small_items [list $name sg13_hv_nmos 2 0.65] }
set pattern {
    MPB MP1A MPN MP1B MP2 MP5 MP5 MP2 MPB MP1A MPN MP1B
    MP1B MPN MP1A MPB MP2 MP5 MP5 MP2 MP1B MPN MP1A MPB
}
set unit_items [layout::fingers $pattern sg13_hv_pmos 10 6]
set pattern {MZ1 MZ2 MZ2 MZ1}
set zmirror_items [layout::fingers $pattern sg13_hv_pmos 12 2]
set pattern {MZC1 MZC2 MZC2 MZC1 MZC1 MZC2 MZC2 MZC1}
set zcas_items [layout::fingers $pattern sg13_hv_pmos 10 1]
lappend zcas_items {MPC sg13_hv_pmos 1.6 1}
foreach {name} {MXP1 MXP2 MXP3} { lappend zcas_items [list $name sg13_hv_pmos 2 0.65] }

set rows {sink follower cascode small unit zmirror zcas}
foreach row $rows {
    lassign [layout::row_nets [layout::names_of [set ${row}_items]]] up($row) down($row)
}

# Channels, bottom to top: under the sinks, between every two rows, and
# over the Z cascodes (with the caps' bottom plates)
set ch(sink) [channel {} $down(sink) vss]
set ch(follower) [channel $up(sink) $down(follower) vss]
set ch(cascode) [channel $up(follower) $down(cascode) vss]
set ch(small) [channel $up(cascode) $down(small) vss]
set ch(unit) [channel $up(small) $down(unit) vdd]
set ch(zmirror) [channel $up(unit) $down(zmirror) vdd]
set ch(zcas) [channel $up(zmirror) $down(zcas) vdd]
set ch(top) [channel $up(zcas) {comp1 comp2} vdd]

# Sinks and copies: the four 4-finger devices in common centroid, so that
# MS1/MC1 and MS2/MC2 match each other (sink to copy) and side to side.
set last [layout::channel_place $ch(sink) 3.0]
set tie_y [expr {$last + 1.0}]
set sinks [layout::row $x0 [expr {$tie_y + 1.5}] $sink_items]
layout::tie $x0 $tie_y [lindex $sinks 2] $tie_y
layout::wire_tie $ch(sink) vss [expr {$x0 - 1.0}] $tie_y

# Followers and replica interdigitated, every device centred on the row's
# middle: the X1-X2 offset is the followers' mismatch, and X - B is M1
# against the followers. Cascodes: MK1/MK2 and MF1/MF2 side to side, MKR
# with the followers' pair. NMOS bias mirror (MNR matches M1's current for
# the B pin) and switches.
set previous $sinks
foreach row {follower cascode small} {
    set last [layout::channel_place $ch($row) [expr {[lindex $previous 3] + 1.0}]]
    set tie_y [expr {max($last + 1.0, [lindex $previous 3] + 2.5)}]
    set extent($row) [layout::row $x0 [expr {$tie_y + 1.5}] [set ${row}_items]]
    layout::tie $x0 $tie_y [lindex $extent($row) 2] $tie_y
    layout::wire_tie $ch($row) vss [expr {$x0 - 1.0}] $tie_y
    set previous $extent($row)
}
set extent(sink) $sinks

# PMOS rows share one N-well, with a well tie below, between and above the
# rows. The six 4-finger source units share one common centroid, MP2 and
# MP5 in two groups among the replica and bias units.
# The Z mirror is common-centroid for the copy-to-Z gain match of the two
# sides; the Z cascodes stand side to side next to the cascode bias and
# the switches.
set last [layout::channel_place $ch(unit) [expr {[lindex $previous 3] + 1.0}]]
set well_bottom [expr {max($last + 1.0, [lindex $previous 3] + 4)}]
set tie_y [expr {$well_bottom + 1.5}]
set well_right 0
foreach row {unit zmirror zcas} {
    if {$row ne "unit"} {
        set last [layout::channel_place $ch($row) [expr {[lindex $previous 3] + 1.0}]]
        set tie_y [expr {max($last + 1.0, [lindex $previous 3] + 2)}]
    }
    set extent($row) [layout::row $x0 [expr {$tie_y + 2}] [set ${row}_items]]
    set well_right [expr {max($well_right, [lindex $extent($row) 2])}]
    lappend ntie_rows $tie_y
    set previous $extent($row)
}
set tie_y [expr {[lindex $previous 3] + 2}]
lappend ntie_rows $tie_y
set last [layout::channel_place $ch(top) [expr {$tie_y + 1.0}]]
set ntie_channels [list $ch(unit) $ch(zmirror) $ch(zcas) $ch(top)]
foreach y $ntie_rows k $ntie_channels {
    layout::ntie $x0 $y $well_right
    layout::wire_tie $k vdd [expr {$x0 - 1.0}] $y
}
layout::rect nwell [expr {$x0 - 2}] $well_bottom [expr {$well_right + 2}] [expr {$tie_y + 1.5}]

# Every transistor row to its channels
foreach row $rows above {follower cascode small unit zmirror zcas top} {
    layout::wire_row [layout::names_of [set ${row}_items]] $ch($row) $ch($above)
}

# Loop compensation caps, one a side, beside each other above the PMOS
# rows. The bottom plates (metal5) go down to the comp tracks, the top
# plates (TopMetal1) up to a via stack on drain1 and drain2. The drain2
# stack sits 0.8 um higher than the drain1 stack, so that its track
# passes the drain1 stack.
set p [sg13g2::cap_cmim_defaults]
dict set p w 18
dict set p l 18
dict set p doports 0
if {[dict exists $p guard]} { dict set p guard 0 }
set cap [magic::gencell_makecell sg13g2::cap_cmim {*}$p]
lassign [layout::size $cap] cx1 cy1 cx2 cy2
set capy [expr {$last + 2.5 - $cy1}]
set cap_tracks {}
foreach {name net plate dx} {CC1 drain1 comp1 0 CC2 drain2 comp2 1} {
    set cx [expr {$x0 - $cx1 + $dx * ($cx2 - $cx1 + 2)}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent $cx $capy
    set vy $channel_y($ch(top),$plate)
    layout::rect m5 [expr {$cx - 0.5}] [expr {$vy - 0.2}] [expr {$cx + 0.5}] [expr {$capy + $cy1 + 0.5}]
    layout::pad_via via4 m4 m5 $cx $vy
    layout::pad_via via3 m3 m4 $cx $vy
    layout::reach $ch(top) $plate $cx
    set ty [expr {$capy + $cy2 + 3.0 + 0.8 * $dx}]
    layout::rect m6 [expr {$cx - 1.1}] [expr {$capy + $cy2 - 2.0}] [expr {$cx + 1.1}] [expr {$ty + 1.1}]
    layout::rect m5 [expr {$cx - 0.8}] [expr {$ty - 0.8}] [expr {$cx + 0.8}] [expr {$ty + 0.8}]
    layout::rect via5 [expr {$cx - 0.6}] [expr {$ty - 0.6}] [expr {$cx + 0.6}] [expr {$ty + 0.6}]
    layout::pad_via via4 m4 m5 $cx $ty
    layout::pad_via via3 m3 m4 $cx $ty
    set channel_y(cap,$net) $ty
    layout::reach cap $net $cx
}
set rows_top [expr {$capy + $cy2 + 5.0}]

# Resistor bank: top ends to tracks above the bank, bottom ends to tracks
# below it. The bank's tie joins the vss track below.
set bank_top [lindex $bank_extent 3]
if {$rows_top > $bank_top} { error "rows reach over the bank's tracks" }
set bank_nets(top) {}
set bank_nets(bottom) {}
foreach name [layout::names_of $bank] {
    lassign $terminals($name) high low
    lappend bank_nets(top) $high
    lappend bank_nets(bottom) $low
}
set ordered(top) {}
set ordered(bottom) {}
foreach net [concat $nets $bank_local] {
    foreach end {top bottom} {
        if {[lsearch $bank_nets($end) $net] >= 0} { lappend ordered($end) $net }
    }
}
set i 0
foreach net $ordered(top) {
    set channel_y(banktop,$net) [expr {$bank_top + 1.5 + 0.6 * $i}]
    incr i
}
set i 0
foreach net $ordered(bottom) {
    set channel_y(bankbottom,$net) [expr {-3.0 - 0.6 * $i}]
    incr i
}
layout::bank_ends [layout::names_of $bank]
layout::bank_tie $bank_right -2

# Shields run the whole length of their channel
foreach k [array names channel_nets] {
    set low {}
    set high {}
    foreach key [array names track_end $k,*] {
        lappend low [lindex $track_end($key) 0]
        lappend high [lindex $track_end($key) 1]
    }
    foreach net $channel_nets($k) {
        if {[string match *:* $net]} {
            set track_end($k,$net) [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
        }
    }
}

# The two tracks of a pair in one channel run to the same ends
foreach net1 $side1 net2 $side2 {
    foreach key [array names track_end *,$net1] {
        set k [lindex [split $key ,] 0]
        if {![info exists track_end($k,$net2)]} continue
        lassign $track_end($k,$net1) low1 high1
        lassign $track_end($k,$net2) low2 high2
        set track_end($k,$net1) [list [expr {min($low1, $low2)}] [expr {max($high1, $high2)}]]
        set track_end($k,$net2) $track_end($k,$net1)
    }
}

# Channel tracks (metal3) from their metal4 track to their last stub
array set span {}
foreach key [array names track_end] {
    lassign [split $key ,] k net
    set y $channel_y($k,$net)
    set net [lindex [split $net :] 0]
    lassign $track_end($key) low high
    if {[lsearch $bank_local $net] >= 0} {
        layout::rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
        continue
    }
    set tx [layout::track_x $net]
    layout::rect m3 [expr {min($tx, $low) - 0.15}] [expr {$y - 0.15}] [expr {max($tx, $high) + 0.15}] [expr {$y + 0.15}]
    layout::via3 $tx $y
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Metal4 tracks up to a common top, port labels at the top in the
# schematic's pin order
set top [expr {$bank_top + 1.5 + 0.6 * [llength $ordered(top)] + 1.0}]
foreach net $nets {
    if {![info exists span($net)]} { error "net $net has no track" }
    set tx [layout::track_x $net]
    set low [lindex $span($net) 0]
    set high [expr {[lsearch $pins $net] >= 0 ? $top : [lindex $span($net) 1]}]
    layout::rect m4 [expr {$tx - 0.15}] [expr {$low - 0.15}] [expr {$tx + 0.15}] [expr {$high + 0.15}]
}
set index 1
foreach net $pins {
    set tx [layout::track_x $net]
    layout::port $net $index m4 [expr {$tx - 0.15}] [expr {$top - 0.85}] [expr {$tx + 0.15}] [expr {$top + 0.15}]
    incr index
}

set blocks [layout::resistor_blocks [layout::names_of $bank]]

layout::write_gds mdcc build/layout/mdcc.gds
layout::add_gds_rects build/layout/mdcc.gds mdcc 111 0 $blocks
quit -noprompt
