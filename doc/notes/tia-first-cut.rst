tia and clamp: clamped-loop stability and the vmid step at release
==================================================================

Clamped loop with plain Miller compensation
-------------------------------------------

The first cut of the TIA had its Miller capacitors from out to the output gates (a and b), 0.6 pF
each. The running loop (R_F, C_F and 2 pF) was fine, but with the R_F bypass closed the loop
gain is that of a unity follower, and its phase margin at tt was only 40 deg at 40 MHz with
7 dB of gain margin.

The cause is the second pole of the output stage together with the right-half-plane zero of
plain Miller compensation. The feedback factor in the clamped state is close to 1, so the loop
crosses over at the full GBW instead of at about a quarter of it.

The capacitors now go from out to the folding node f2 (source of the PMOS cascode M6) and to s8
(source of the NMOS cascode M10), at 0.8 pF each. The cascodes carry 40 uA instead of 20 uA, and
the summing mirror has L = 1 um, which moves the mirror pole at d9 up. At tt the clamped loop
now has 74 deg at 35 MHz and 10 dB of gain margin, and the running loop has 64 deg at 10.5 MHz.

vmid step at release of the precharge divider
---------------------------------------------

In the first cut the precharge divider (2 x 12 kOhm) was tied to vmid directly and switched
only at its ends. At release vmid jumped by 10 mV and took about 1.5 us to return through the
main divider, which also spoiled the output settling.

The PMOS and NMOS end switches do not turn off at the same instant. While one is already off
and the other still conducts, vmid is pulled towards a rail through 12 kOhm at about 20 mV/ns.
The switches also had unequal gate areas, so their channel charges did not cancel.

The precharge divider now meets at its own tap node, and a small transmission gate (MTN, MTP,
driven by hold and holdb) joins the tap to vmid. The end switches are driven by hold delayed by
two inverters, so the tap is open before either end switch turns off. The end switches are
both 10 x 12/0.5 um, and the bottom resistors are 0.14 um longer to make up for the higher
on-resistance of the PMOS. The main divider uses one unit of each switch and the same resistor
lengths, so both dividers have the same ratio. The step at release is now below 0.1 mV, with
a transient dip of 0.7 to 0.8 mV at tt, ss_cold and ff_hot.
