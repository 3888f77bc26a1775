# half: inverting buffer of gain -1/2 about vb (sg13_hv, kit generators)

source [file join [file dirname [info script]] common.tcl]
layout::start half

# Terminals: drain gate source of every transistor, top and bottom end of
# every resistor, top and bottom plate of every capacitor. The chain
# segments alternate their ends, so each joint is one track above or
# below the bank. The dummies RD1 and RD2 have both ends on vss. RZ has
# its o1 end at the bottom, so that o1's metal4 track ends at the pair rows.
array set terminals {
    MB {ib ib vdd}       MP1 {ib en_h vdd}
    MT {tail ib vdd}     ML {out ib vdd}
    M1 {o1m neg tail}    M2 {o1 vb tail}
    M3 {o1m o1m vss}     M4 {o1 o1m vss}
    MN1 {o1m en_hb vss}  MN2 {o1 en_hb vss}
    M6 {out o1 vss}      MS {neg en_h negs}
    RI7 {ri1 in}    RI6 {ri1 ri2}   RI5 {ri3 ri2}   RI4 {ri3 ri4}
    RI3 {ri5 ri4}   RI2 {ri5 ri6}   RI1 {ri7 ri6}   RI0 {ri7 neg}
    RF0 {rf1 negs}  RF1 {rf1 rf2}   RF2 {rf3 rf2}   RF3 {rf3 fb}
    RD1 {vss vss}   RD2 {vss vss}   RZ {cz o1}
    CF {negs fb}    CI {in neg}     CC {cz out}
}

# Vertical metal4 tracks, one a net, between the resistor bank and the
# transistor rows; ports at the top in the schematic's pin order. The
# first stage's outputs o1 and o1m stand two empty slots from vdd shields
# (vdd:1, vdd:2) and vdd, and their channel tracks two slots from shields
# on the channel's tie net. Side by side with the other nets they coupled
# to each other and to vb, tail and cz, and shields at the plain 0.6 um pitch
# turned that into as much capacitance to the rails, which costs the
# buffer loop's phase margin just the same.
set nets {vss in neg negs fb cz tail vb out ib en_h en_hb vdd:1 - - o1 - - vdd:2 - - o1m - - vdd}
set guarded {o1 o1m}
set spacing 2
set pins {vdd vss in vb out fb ib en_h en_hb}
set bank_local {ri1 ri2 ri3 ri4 ri5 ri6 ri7 rf1 rf2 rf3}

# Resistor bank: RI and RF interleaved in one row so that both have the
# row's centre as centroid (RF at the 3rd, 6th, 7th and 10th place of
# twelve), a dummy at each end, RZ beside the dummies
set bank {}
foreach name {RD1 RI7 RI6 RF0 RI5 RI4 RF1 RF2 RI3 RI2 RF3 RI1 RI0 RD2} {
    lappend bank [list $name rppd 2 192]
}
lappend bank {RZ rppd 2 100}

# Capacitors over the rows, left to right: name and side
set caps {CF 24 CI 17 CC 22}

source [file join [file dirname [info script]] amplifier.tcl]

layout::write_gds half build/layout/half.gds
layout::add_gds_rects build/layout/half.gds half 111 0 $blocks
quit -noprompt
