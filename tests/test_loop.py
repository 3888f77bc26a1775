import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def netlist():
    with open(os.path.join(CASES, "loop_netlist.spice")) as handle:
        return handle.read()


def test_break_moves_one_terminal_of_the_named_device():
    text, drive, load = loop.break_terminal(netlist(), "amp", "XM2", 1, "0")
    assert (drive, load) == ("n1", "loop_0_load")
    assert "iloop_0 0 n1 dc 0 ac 0" in text.splitlines()
    lines = text.splitlines()
    device = next(line for line in lines if line.startswith("XM2 out"))
    assert device.split()[:5] == ["XM2", "out", "loop_0_load", "vdd", "vdd"]
    assert "w=2u" in device
    assert "vloop_0 loop_0_load n1 dc 0 ac 0" in lines
    assert "iloop_0 0 n1 dc 0 ac 0" in lines
    # the device of the same name in another subcircuit is left alone
    assert "XM2 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1" in lines
    # XM1 still drives n1
    assert any(line.startswith("XM1 n1 inp") for line in lines)


def test_break_at_an_output_puts_the_injection_on_the_moved_side():
    text, drive, load = loop.break_terminal(netlist(), "amp", "XM2", 0, "0", moved="drive")
    assert (drive, load) == ("loop_0_drive", "out")
    lines = text.splitlines()
    assert next(line for line in lines if line.startswith("XM2 ")).split()[1] == "loop_0_drive"
    assert "vloop_0 out loop_0_drive dc 0 ac 0" in lines
    assert "iloop_0 0 loop_0_drive dc 0 ac 0" in lines
    with pytest.raises(measure.MeasureError):
        loop.break_terminal(netlist(), "amp", "XM2", 0, "0", moved="sideways")


def test_break_refuses_a_missing_device_or_terminal():
    with pytest.raises(measure.MeasureError):
        loop.break_terminal(netlist(), "amp", "XM9", 1, "0")
    with pytest.raises(measure.MeasureError):
        loop.break_terminal(netlist(), "nosuch", "XM1", 1, "0")
    with pytest.raises(measure.MeasureError):
        loop.break_terminal(netlist(), "amp", "XM1", 6, "0")


def test_node_names_from_the_bench():
    assert loop.node_path("camdcc", "out", ["vdd", "vss", "out"]) == "out"
    assert loop.node_path("camdcc", "vss", ["vdd", "vss", "out"]) == "0"
    assert loop.node_path("camdcc", "tout", ["vdd", "vss", "out"]) == "xdut.tout"
    assert loop.node_path("mdcc", "sink1", ["x1", "x2"]) == "xdut.xmdcc.sink1"
    assert loop.node_path("half", "loop_0_load", ["in", "out"]) == "xdut.xhalf1.loop_0_load"
    assert loop.node_path("inv", "neg", ["in", "out"]) == "xdut.xinv1.neg"
    with pytest.raises(measure.MeasureError):
        loop.node_path("inv", "out", ["in", "out"])
    with pytest.raises(measure.MeasureError):
        loop.node_path("clamp", "hold", ["out"])
    with pytest.raises(measure.MeasureError):
        loop.node_path("mdcc", "x1", ["x1", "x2"])


TOP = """.subckt camdcc vdd vss in1 out
xinv1 vdd vss in1 inn1
+ inp1 inv
xhalf1 vdd vss in1 inn1 half
.ends camdcc
"""


def test_a_port_of_a_probed_cell_is_named_by_its_net_in_the_macro():
    nets = loop.connections(TOP, "inv", ["vdd", "vss", "in", "inn", "out"])
    assert nets == {"vdd": "vdd", "vss": "0", "in": "in1", "inn": "xdut.inn1", "out": "xdut.inp1"}
    assert loop.node_path("inv", "out", ["in", "inn", "out"], nets) == "xdut.inp1"
    assert loop.node_path("inv", "in", ["in", "inn", "out"], nets) == "in1"
    # an inner node keeps the instance's own path
    assert loop.node_path("inv", "tap", ["in", "inn", "out"], nets) == "xdut.xinv1.tap"


def test_connections_refuse_a_missing_or_mismatched_instance():
    with pytest.raises(measure.MeasureError):
        loop.connections(TOP, "inv", ["vdd", "vss", "in", "out"])
    with pytest.raises(measure.MeasureError):
        loop.connections(TOP.replace("xinv1", "xinv2"), "inv", ["vdd", "vss", "in", "inn", "out"])
    with pytest.raises(measure.MeasureError):
        loop.connections(TOP.replace("inp1 inv", "inp1 half"), "inv", ["vdd", "vss", "in", "inn", "out"])


def test_nodesets_keep_the_macro_nets_only():
    text = "\n".join([
        "xdut.sum = 1.6500000000e+00",
        "xdut.xtia.rf[3] = 1.6512000000e+00",
        "n.xdut.xtia.xm1.nsg13_hv_nmos#di = 1.0e+00",
        "vdd#branch = -9.3e-04",
        "in1 = 8.0e-01",
        "",
    ])
    lines = loop.nodesets(text).splitlines()
    assert lines == [".nodeset v(xdut.sum)=1.65", ".nodeset v(xdut.xtia.rf[3])=1.6512"]


def test_nodesets_refuse_an_empty_or_garbled_operating_point():
    with pytest.raises(measure.MeasureError):
        loop.nodesets("vdd#branch = -9.3e-04\n")
    with pytest.raises(measure.MeasureError):
        loop.nodesets("xdut.sum = nan\n")
    with pytest.raises(measure.MeasureError):
        loop.nodesets("xdut.sum = 1.6x\n")
