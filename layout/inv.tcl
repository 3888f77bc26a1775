# inv: follower of the tap (2 in + inn)/3 (sg13_hv, kit generators)

source [file join [file dirname [info script]] common.tcl]
layout::start inv

# Terminals: drain gate source of every transistor, top and bottom end of
# every resistor, top and bottom plate of every capacitor. The chain
# segments alternate their ends, so each joint is one track above or
# below the bank. The dummies RD1 and RD2 have both ends on vss. RZ has
# its o1 end at the bottom, so that o1's metal4 track ends at the pair rows.
array set terminals {
    MB {ib ib vdd}       MP1 {ib en_h vdd}
    MT {tail ib vdd}     ML {out ib vdd}
    M1 {o1m fb tail}     M2 {o1 tap tail}
    M3 {o1m o1m vss}     M4 {o1 o1m vss}
    MN1 {o1m en_hb vss}  MN2 {o1 en_hb vss}
    M6 {out o1 vss}      MS {rb2s en_h rb2}
    RA0 {ra1 in}    RA1 {ra1 tap}
    RB0 {rb1 inn}   RB1 {rb1 rb2}   RB2 {rb3 rb2s}  RB3 {rb3 tap}
    RD1 {vss vss}   RD2 {vss vss}   RZ {cz o1}
    CA {in tap}     CB {inn tap}    CC {cz out}
}

# Vertical metal4 tracks, one a net, between the resistor bank and the
# transistor rows; ports at the top in the schematic's pin order. The
# first stage's outputs o1 and o1m stand two empty slots from vdd shields
# (vdd:1, vdd:2) and vdd, and their channel tracks two slots from shields
# on the channel's tie net. Side by side with the other nets they coupled
# to each other and to tail, cz and fb, and shields at the plain 0.6 um pitch
# turned that into as much capacitance to the rails, which costs the
# buffer loop's phase margin just the same.
set nets {vss in inn tap rb2 rb2s cz tail fb out ib en_h en_hb vdd:1 - - o1 - - vdd:2 - - o1m - - vdd}
set guarded {o1 o1m}
set spacing 2
set pins {vdd vss in inn out fb ib en_h en_hb}
set bank_local {ra1 rb1 rb3}

# Resistor bank: RA and RB interleaved in one row so that both have the
# row's centre as centroid (RA at the 2nd and 5th place of six), a dummy
# at each end, RZ beside the dummies
set bank {}
foreach name {RD1 RB0 RA0 RB1 RB2 RA1 RB3 RD2} {
    lappend bank [list $name rppd 1 96]
}
lappend bank {RZ rppd 2 80}

# Capacitors over the rows, left to right: name and side
set caps {CA 25 CB 14 CC 28}

source [file join [file dirname [info script]] amplifier.tcl]

layout::write_gds inv build/layout/inv.gds
layout::add_gds_rects build/layout/inv.gds inv 111 0 $blocks
quit -noprompt
