import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "tm2": (134, 0)}


def draw(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def figures(tmp_path, shapes):
    values, _, _ = rules.measure(draw(tmp_path / "case.gds", shapes), "top")
    return values


# LU.b

def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def test_lub_tie_within_reach(tmp_path):
    # the far edge of the N+ area is 19.9 um from the tie
    shapes = nplus(0, 0, 2, 2) + tie(19.9, 0, 21, 2)
    assert figures(tmp_path, shapes)["lub_violations"] == 0


def test_lub_tie_out_of_reach(tmp_path):
    shapes = nplus(0, 0, 2, 2) + tie(20.2, 0, 21, 2)
    assert figures(tmp_path, shapes)["lub_violations"] == 1


def test_lub_far_end_of_a_long_strip(tmp_path):
    # The kit's deck passes an area that touches the reach at all; every part must be inside it.
    shapes = nplus(0, 0, 45, 1) + tie(-2, 0, -1, 1)
    assert figures(tmp_path, shapes)["lub_violations"] == 1
    shapes = nplus(0, 0, 18, 1) + tie(-2, 0, -1, 1)
    assert figures(tmp_path, shapes)["lub_violations"] == 0


def test_lub_counts_each_area(tmp_path):
    shapes = nplus(0, 0, 2, 2) + nplus(0, 60, 2, 62) + tie(30, 30, 31, 31)
    assert figures(tmp_path, shapes)["lub_violations"] == 2


def test_lub_no_tie_at_all(tmp_path):
    assert figures(tmp_path, nplus(0, 0, 2, 2))["lub_violations"] == 1


def test_lub_ignores_nplus_in_nwell(tmp_path):
    shapes = nplus(0, 0, 2, 2) + [(NWELL, (-1, -1, 3, 3))] + tie(40, 0, 41, 1)
    assert figures(tmp_path, shapes)["lub_violations"] == 0


def test_lub_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))]
    assert figures(tmp_path, shapes)["lub_violations"] == 1


# space beside wide metal

def pair(layer, wide_width, space, length=5.0, other_width=0.2, other_length=None):
    other_length = length if other_length is None else other_length
    return [(layer, (0, 0, length, wide_width)),
            (layer, (0, wide_width + space, other_length, wide_width + space + other_width))]


def test_metal1_wide_space(tmp_path):
    assert figures(tmp_path, pair(METAL[1], 0.31, 0.21))["m1_e_violations"] == 1
    assert figures(tmp_path, pair(METAL[1], 0.31, 0.22))["m1_e_violations"] == 0


def test_metal1_width_at_threshold_is_not_wide(tmp_path):
    assert figures(tmp_path, pair(METAL[1], 0.30, 0.19))["m1_e_violations"] == 0


def test_metal1_run_threshold(tmp_path):
    assert figures(tmp_path, pair(METAL[1], 0.5, 0.2, other_length=1.0))["m1_e_violations"] == 0
    assert figures(tmp_path, pair(METAL[1], 0.5, 0.2, other_length=1.1))["m1_e_violations"] == 1


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_space(tmp_path, number):
    name = f"m{number}_e_violations"
    assert figures(tmp_path, pair(METAL[number], 0.40, 0.23))[name] == 1
    assert figures(tmp_path, pair(METAL[number], 0.40, 0.24))[name] == 0
    assert figures(tmp_path, pair(METAL[number], 0.39, 0.22))[name] == 0


@pytest.mark.parametrize("number", [1, 2, 5])
def test_very_wide_space(tmp_path, number):
    name = f"m{number}_f_violations"
    assert figures(tmp_path, pair(METAL[number], 10.5, 0.55, length=12))[name] == 1
    assert figures(tmp_path, pair(METAL[number], 10.5, 0.60, length=12))[name] == 0
    assert figures(tmp_path, pair(METAL[number], 10.0, 0.55, length=12))[name] == 0
    assert figures(tmp_path, pair(METAL[number], 10.5, 0.55, length=12, other_length=10.0))[name] == 0


def test_topmetal2_wide_space(tmp_path):
    layer = METAL["tm2"]
    assert figures(tmp_path, pair(layer, 5.5, 4.9, length=60, other_width=2))["tm2_br_violations"] == 1
    assert figures(tmp_path, pair(layer, 5.5, 5.0, length=60, other_width=2))["tm2_br_violations"] == 0
    assert figures(tmp_path, pair(layer, 5.0, 4.9, length=60, other_width=2))["tm2_br_violations"] == 0
    assert figures(tmp_path, pair(layer, 5.5, 4.9, length=60, other_width=2,
                                  other_length=50))["tm2_br_violations"] == 0


def test_total_adds_every_rule(tmp_path):
    shapes = pair(METAL[1], 0.31, 0.21) + [(METAL[3], (0, 20, 5, 20.4)), (METAL[3], (0, 20.63, 5, 20.83))]
    values = figures(tmp_path, shapes)
    assert values["m1_e_violations"] == 1 and values["m3_e_violations"] == 1
    assert values["metal_wide_violations"] == 2


def test_lone_wide_line_is_clean(tmp_path):
    assert figures(tmp_path, [(METAL[2], (0, 0, 20, 12))])["metal_wide_violations"] == 0


# inputs that can't be measured

def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_prints_figures(tmp_path):
    path = draw(tmp_path / "case.gds", pair(METAL[1], 0.31, 0.21) + nplus(0, 50, 2, 52))
    result = run_script(path, "top")
    assert result.returncode == 0
    assert "metal_wide_violations = 1" in result.stdout.splitlines()
    assert "lub_violations = 1" in result.stdout.splitlines()


def test_missing_gds_fails(tmp_path):
    result = run_script(str(tmp_path / "none.gds"), "top")
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run_script(str(path), "top")
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_truncated_gds_fails(tmp_path):
    good = draw(tmp_path / "good.gds", pair(METAL[1], 0.31, 0.21))
    data = open(good, "rb").read()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    assert run_script(str(path), "top").returncode != 0


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", pair(METAL[1], 0.31, 0.21))
    assert run_script(path, "array").returncode != 0


def test_empty_top_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [])
    assert run_script(path, "top").returncode != 0


# the netlist that the layout must match

def transistors(path, count, cell="top"):
    lines = [f".subckt {cell} a b"]
    lines += [f"X{k} a b a 0 sg13_hv_nmos w=3u l=8u" for k in range(count)]
    lines += [".ends", ""]
    path.write_text("\n".join(lines))
    return str(path)


def two_gates(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 3)), ((5, 0), (1, -0.5, 3, 3.5)), ((5, 0), (5, -0.5, 7, 3.5))]
    shapes += tie(0, 5, 10, 5.5)
    return draw(tmp_path / "gates.gds", shapes)


def test_netlist_with_as_many_devices(tmp_path):
    result = run_script(two_gates(tmp_path), "top", "--netlist", transistors(tmp_path / "n.spice", 2))
    assert result.returncode == 0


def test_netlist_with_other_device_count_fails(tmp_path):
    for count in (1, 3):
        result = run_script(two_gates(tmp_path), "top", "--netlist", transistors(tmp_path / "n.spice", count))
        assert result.returncode != 0


def test_netlist_of_another_cell_fails(tmp_path):
    result = run_script(two_gates(tmp_path), "top", "--netlist", transistors(tmp_path / "n.spice", 2, cell="other"))
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert run_script(two_gates(tmp_path), "top", "--netlist", str(tmp_path / "none.spice")).returncode != 0
