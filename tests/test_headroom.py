import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402
import measure  # noqa: E402

CELLS = """* two blocks
.subckt tia vdd vss sum out en_h en_hb
XM1 f1 sum tail vss sg13_hv_nmos w=30u l=1u ng=2 m=1
XMOP out a vdd vdd sg13_hv_pmos w=180u l=0.5u ng=12 m=1
XMXA a en_h vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XRF fb sum vss rppd w=2u l=96u m=1 b=0
.ends
.subckt mdcc vdd vss x1 en_h en_hb
XMP1[1] replica ib vdd vdd sg13_hv_pmos w=20u l=3u ng=2 m=1
XMXN1 nbias en_hb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
"""

TOP = """.subckt camdcc vdd vss out
xmdcc vdd vss x1 en_h en_hb mdcc
xtia vdd vss sum out en_h en_hb tia
.ends camdcc
"""

PATHS = ["n.xdut.xtia.xm1.nsg13_hv_nmos", "n.xdut.xtia.xmop.nsg13_hv_pmos",
         "n.xdut.xmdcc.xmp1[1].nsg13_hv_pmos"]


def printed(table):
    """ngspice's output for the given {(case, index): (vds, vdss)}."""
    lines = ["Circuit: headroom"]
    for (case, index), (vds, vdss) in table.items():
        lines += [f"headroom device {case} {index}", " PSP103VA: A simulator independent device loaded with OSDI",
                  "     device n.xdut.xtia.xm1.nsg13_h", f"        vds {vds:g}", f"       vdss {vdss:g}"]
    return "\n".join(lines) + "\n"


def test_switches_and_resistors_are_left_out():
    assert headroom.probes(CELLS, TOP) == PATHS


def test_missing_required_block_fails():
    with pytest.raises(measure.MeasureError):
        headroom.probes(CELLS.split(".subckt mdcc")[0], TOP)


def test_block_not_placed_fails():
    with pytest.raises(measure.MeasureError):
        headroom.probes(CELLS, TOP.replace("xtia vdd vss sum out en_h en_hb tia\n", ""))


def test_least_margin_is_found_in_either_order():
    cases = ["rest", "plus_fs"]
    table = {("rest", 0): (1.0, 0.3), ("rest", 1): (0.5, 0.42), ("rest", 2): (0.9, 0.2),
             ("plus_fs", 0): (1.0, 0.3), ("plus_fs", 1): (0.7, 0.2), ("plus_fs", 2): (0.9, 0.2)}
    margin, path, case = headroom.least_margin(headroom.parse(printed(table), PATHS, cases), PATHS, cases)
    assert (margin, path, case) == (pytest.approx(0.08), PATHS[1], "rest")
    table[("rest", 1)], table[("plus_fs", 1)] = table[("plus_fs", 1)], table[("rest", 1)]
    margin, path, case = headroom.least_margin(headroom.parse(printed(table), PATHS, cases), PATHS, cases)
    assert (margin, path, case) == (pytest.approx(0.08), PATHS[1], "plus_fs")


def test_triode_device_gives_a_negative_margin():
    table = {("rest", 0): (0.1, 0.3), ("rest", 1): (0.5, 0.2), ("rest", 2): (0.9, 0.2)}
    margin, path, _ = headroom.least_margin(headroom.parse(printed(table), PATHS, ["rest"]), PATHS, ["rest"])
    assert margin == pytest.approx(-0.2)
    assert path == PATHS[0]


def test_device_missing_from_the_output_fails():
    table = {("rest", 0): (1.0, 0.3), ("rest", 2): (0.9, 0.2)}
    with pytest.raises(measure.MeasureError):
        headroom.parse(printed(table), PATHS, ["rest"])


def test_garbled_value_fails():
    text = printed({("rest", 0): (1.0, 0.3), ("rest", 1): (0.5, 0.2), ("rest", 2): (0.9, 0.2)})
    with pytest.raises(measure.MeasureError):
        headroom.parse(text.replace("vds 0.5", "vds nan?"), PATHS, ["rest"])
    with pytest.raises(measure.MeasureError):
        headroom.parse(text.replace("vds 0.5", "vds nan"), PATHS, ["rest"])
