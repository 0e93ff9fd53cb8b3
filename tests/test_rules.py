import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

CASES = ROOT / "tests" / "cases" / "rules"
NM = 0.0005  # half of the 1 nm print step
LUB_TOLERANCE = rules.LUB_RESOLUTION_UM

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


@pytest.fixture
def case_dir(request):
    # Each test writes its small GDS cases afresh into its own folder.
    folder = CASES / re.sub(r"[^A-Za-z0-9_.-]", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def write_gds(path, shapes, top="core"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def figures(case_dir, shapes):
    lines, errors = rules.measure(str(write_gds(case_dir / "case.gds", shapes)))
    assert errors == []
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


# LU.B
def test_lub_passes_by_known_margin(case_dir):
    result = figures(case_dir, tie((0, 0, 1, 1)) + [(ACTIV, (10, 0, 15, 1))])
    assert result["lub_margin_um"] == pytest.approx(6.0, abs=LUB_TOLERANCE)
    assert result["lub_checked"] == 1
    assert result["lub_ties"] == 1


def test_lub_passes_on_the_diagonal(case_dir):
    result = figures(case_dir, tie((0, 0, 1, 1)) + [(ACTIV, (13, 10, 16, 13))])
    assert result["lub_margin_um"] == pytest.approx(20 - math.hypot(15, 12), abs=LUB_TOLERANCE)


def test_lub_fails_on_the_diagonal(case_dir):
    result = figures(case_dir, tie((0, 0, 1, 1)) + [(ACTIV, (17, 13, 19, 17))])
    assert result["lub_margin_um"] == pytest.approx(20 - math.hypot(18, 16), abs=LUB_TOLERANCE)


def test_lub_finds_the_farthest_point_between_two_ties(case_dir):
    # The farthest point is mid-strip, not a corner of the N+.
    shapes = tie((0, 0, 1, 1)) + tie((42, 0, 43, 1)) + [(ACTIV, (2, 0, 41, 1))]
    result = figures(case_dir, shapes)
    assert result["lub_margin_um"] == pytest.approx(-0.5, abs=LUB_TOLERANCE)


def test_lub_fails_where_the_kit_would_pass(case_dir):
    # One end of the strip is within reach of the tie, the other is 30 um away.
    result = figures(case_dir, tie((0, 0, 1, 1)) + [(ACTIV, (5, 0, 31, 1))])
    assert result["lub_margin_um"] == pytest.approx(-10.0, abs=LUB_TOLERANCE)


def test_lub_skips_well_blocked_and_gate_areas(case_dir):
    shapes = tie((0, 0, 1, 1)) + [
        (ACTIV, (5, 0, 30, 1)),
        (GATPOLY, (24, -0.5, 30, 1.5)),
        (ACTIV, (60, 0, 61, 1)),
        (NWELL, (59, -1, 62, 2)),
        (ACTIV, (70, 0, 71, 1)),
        (NSD_BLOCK, (69, -1, 72, 2)),
        (ACTIV, (80, 0, 81, 1)),
        (PWELL_BLOCK, (79, -1, 82, 2)),
    ]
    result = figures(case_dir, shapes)
    assert result["lub_margin_um"] == pytest.approx(-3.0, abs=LUB_TOLERANCE)
    assert result["lub_checked"] == 1


def test_lub_without_nplus_prints_the_full_space(case_dir):
    result = figures(case_dir, tie((0, 0, 1, 1)))
    assert result["lub_margin_um"] == 20.0
    assert result["lub_checked"] == 0


def test_lub_without_a_tie_fails(case_dir):
    # P+ Activ inside NWell is no substrate tie.
    shapes = tie((0, 0, 1, 1)) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1)), (METAL1, (0, 0, 1, 5))]
    result = run(write_gds(case_dir / "case.gds", shapes))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert "lub_margin_um" not in result.stdout
    assert "m1_wide_margin_um" in result.stdout


# WIDE-METAL SPACING
WIDE = (0, 0, 1, 5)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("side", ["left", "right"])
def test_m1_wide_beside_narrow_fails(case_dir, wide_first, side):
    narrow = (1.2, 0, 1.36, 5) if side == "right" else (-0.36, 0, -0.2, 5)
    shapes = [(METAL1, WIDE), (METAL1, narrow)]
    if not wide_first:
        shapes.reverse()
    result = figures(case_dir, shapes)
    assert result["m1_wide_margin_um"] == pytest.approx(-0.02, abs=NM)
    assert result["m1_wide_checked"] >= 1
    assert result["m1_wide_shapes"] == 1


def test_m1_wide_passes_by_known_margin(case_dir):
    result = figures(case_dir, [(METAL1, WIDE), (METAL1, (1.25, 0, 1.41, 5))])
    assert result["m1_wide_margin_um"] == pytest.approx(0.03, abs=NM)


def test_m1_two_wide_lines_fail_by_known_margin(case_dir):
    result = figures(case_dir, [(METAL1, WIDE), (METAL1, (1.2, 0, 2.2, 5))])
    assert result["m1_wide_margin_um"] == pytest.approx(-0.02, abs=NM)
    assert result["m1_wide_shapes"] == 2


def test_m1_notch_between_wide_arms_fails(case_dir):
    result = figures(case_dir, [(METAL1, WIDE), (METAL1, (1.2, 0, 2.2, 5)), (METAL1, (0, 5, 2.2, 6))])
    assert result["m1_wide_margin_um"] == pytest.approx(-0.02, abs=NM)
    assert result["m1_wide_shapes"] == 1


def test_m1_line_of_exactly_the_width_is_not_wide(case_dir):
    result = figures(case_dir, [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.8, 5))])
    assert result["m1_wide_shapes"] == 0
    assert result["m1_wide_checked"] == 0
    assert result["m1_wide_margin_um"] == 1.0


def test_m1_line_just_over_the_width_is_wide(case_dir):
    result = figures(case_dir, [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.51, 0, 0.67, 5))])
    assert result["m1_wide_margin_um"] == pytest.approx(-0.02, abs=NM)


@pytest.mark.parametrize("run_um, checked", [(0.99, False), (1.0, False), (1.01, True)])
def test_m1_run_limit(case_dir, run_um, checked):
    result = figures(case_dir, [(METAL1, WIDE), (METAL1, (1.2, 2, 1.36, 2 + run_um))])
    if checked:
        assert result["m1_wide_margin_um"] == pytest.approx(-0.02, abs=NM)
        assert result["m1_wide_checked"] >= 1
    else:
        assert result["m1_wide_margin_um"] == 1.0
        assert result["m1_wide_checked"] == 0


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
def test_mx_wide_fails_on_every_layer(case_dir, layer):
    result = figures(case_dir, [(layer, (0, 0, 0.2, 5)), (layer, (0.43, 0, 1.43, 5))])
    assert result["mx_wide_margin_um"] == pytest.approx(-0.01, abs=NM)
    assert result["m1_wide_checked"] == 0


def test_mx_wide_passes_by_known_margin(case_dir):
    result = figures(case_dir, [(METAL2, (0, 0, 1, 5)), (METAL2, (1.3, 0, 1.5, 5))])
    assert result["mx_wide_margin_um"] == pytest.approx(0.06, abs=NM)


def test_mx_line_of_exactly_the_width_is_not_wide(case_dir):
    result = figures(case_dir, [(METAL2, (0, 0, 0.39, 5)), (METAL2, (0.6, 0, 0.8, 5))])
    assert result["mx_wide_shapes"] == 0
    assert result["mx_wide_margin_um"] == 1.0


def test_mx_wide_takes_the_worst_layer(case_dir):
    shapes = [(METAL2, (0, 0, 1, 5)), (METAL2, (1.3, 0, 1.5, 5)), (METAL4, (0, 0, 1, 5)), (METAL4, (1.22, 0, 1.42, 5))]
    result = figures(case_dir, shapes)
    assert result["mx_wide_margin_um"] == pytest.approx(-0.02, abs=NM)
    assert result["mx_wide_shapes"] == 2


@pytest.mark.parametrize("layer, wide_rule", [(METAL1, "m1_wide"), (METAL5, "mx_wide")])
def test_10um_rule_fails_by_known_margin(case_dir, layer, wide_rule):
    result = figures(case_dir, [(layer, (12.5, 0, 14, 20)), (layer, (0, 0, 12, 20))])
    assert result["mx_10um_margin_um"] == pytest.approx(-0.1, abs=NM)
    assert result["mx_10um_shapes"] == 1
    assert result[f"{wide_rule}_margin_um"] > 0


def test_10um_rule_passes_by_known_margin(case_dir):
    result = figures(case_dir, [(METAL3, (0, 0, 12, 20)), (METAL3, (12.65, 0, 14, 20))])
    assert result["mx_10um_margin_um"] == pytest.approx(0.05, abs=NM)


def test_10um_rule_needs_a_run_over_10um(case_dir):
    result = figures(case_dir, [(METAL1, (0, 0, 12, 20)), (METAL1, (12.5, 5, 14, 14.99))])
    assert result["mx_10um_checked"] == 0
    assert result["mx_10um_margin_um"] == 1.0
    assert result["m1_wide_margin_um"] == pytest.approx(0.28, abs=NM)


def test_10um_rule_needs_a_line_over_10um(case_dir):
    result = figures(case_dir, [(METAL1, (0, 0, 10, 20)), (METAL1, (10.5, 0, 12, 20))])
    assert result["mx_10um_shapes"] == 0
    assert result["mx_10um_margin_um"] == 1.0


@pytest.mark.parametrize("wide_first", [True, False])
def test_tm2_wide_fails_by_known_margin(case_dir, wide_first):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.5, 0, 12.5, 60))]
    if not wide_first:
        shapes.reverse()
    result = figures(case_dir, shapes)
    assert result["tm2_wide_margin_um"] == pytest.approx(-0.5, abs=NM)


def test_tm2_wide_passes_by_known_margin(case_dir):
    result = figures(case_dir, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (-11.2, 0, -5.2, 60))])
    assert result["tm2_wide_margin_um"] == pytest.approx(0.2, abs=NM)
    assert result["tm2_wide_shapes"] == 2


def test_tm2_run_under_50um_is_not_checked(case_dir):
    result = figures(case_dir, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.5, 0, 12.5, 49.9))])
    assert result["tm2_wide_checked"] == 0
    assert result["tm2_wide_margin_um"] == 5.0


def test_tm2_inductor_is_not_a_wide_line(case_dir):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.5, 0, 12.5, 60)), (IND, (-1, -1, 7, 61))]
    result = figures(case_dir, shapes)
    assert result["tm2_wide_shapes"] == 0
    assert result["tm2_wide_margin_um"] == 5.0


def test_empty_rules_print_their_reach(case_dir):
    result = figures(case_dir, [(METAL1, (0, 0, 0.16, 5))])
    assert result == {
        "lub_margin_um": 20.0,
        "lub_checked": 0,
        "lub_ties": 0,
        "m1_wide_margin_um": 1.0,
        "m1_wide_checked": 0,
        "m1_wide_shapes": 0,
        "mx_wide_margin_um": 1.0,
        "mx_wide_checked": 0,
        "mx_wide_shapes": 0,
        "mx_10um_margin_um": 1.0,
        "mx_10um_checked": 0,
        "mx_10um_shapes": 0,
        "tm2_wide_margin_um": 5.0,
        "tm2_wide_checked": 0,
        "tm2_wide_shapes": 0,
    }


# COMMAND LINE
def test_command_line_prints_every_figure(case_dir):
    path = write_gds(case_dir / "case.gds", tie((0, 0, 1, 1)) + [(ACTIV, (10, 0, 15, 1)), (METAL1, WIDE)])
    result = run(path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[0] == "lub_margin_um"
    assert {"m1_wide_margin_um", "mx_wide_margin_um", "mx_10um_margin_um", "tm2_wide_margin_um"} <= set(names)
    assert "m1_wide_checked" in names


def test_command_line_takes_a_top_cell(case_dir):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(kdb.DBox(0, 0, 1, 5))
    path = case_dir / "two.gds"
    layout.write(str(path))
    assert run(path).returncode != 0
    assert run(path, "core").returncode == 0
    assert run(path, "nocell").returncode != 0


def test_missing_file_fails(case_dir):
    result = run(case_dir / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "content",
    [b"", b"not a layout\n", bytes(range(256)) * 4, b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"],
    ids=["empty", "text", "noise", "truncated"],
)
def test_garbled_file_fails(case_dir, content):
    path = case_dir / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr
    assert result.stdout == ""


def test_layout_without_top_cell_fails(case_dir):
    path = case_dir / "blank.gds"
    kdb.Layout().write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


# PORTS AGAINST THE NETLIST
def labelled_gds(path, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    metal = layout.layer(*METAL2)
    for index, name in enumerate(labels):
        cell.shapes(metal).insert(kdb.DBox(index, 0, index + 0.5, 0.5))
        cell.shapes(metal).insert(kdb.DText(name, index + 0.25, 0.25))
    layout.write(str(path))
    return path


def test_netlist_ports_all_labelled(case_dir):
    gds = labelled_gds(case_dir / "core.gds", ["vdd", "vss", "a"])
    netlist = case_dir / "core.spice"
    netlist.write_text("* extracted\n.subckt core vdd vss a\n.ends\n")
    result = run(gds, "core", "--netlist", netlist)
    assert result.returncode == 0
    assert "ports_labelled = 3" in result.stdout


def test_netlist_port_without_label_fails(case_dir):
    gds = labelled_gds(case_dir / "core.gds", ["vdd", "vss"])
    netlist = case_dir / "core.spice"
    netlist.write_text(".SUBCKT core vdd vss a\n.ends\n")
    result = run(gds, "core", "--netlist", netlist)
    assert result.returncode == 1
    assert "a" in result.stderr.split(":")[-1]


@pytest.mark.parametrize("text", [None, ".subckt other vdd vss\n.ends\n"])
def test_netlist_missing_or_without_the_cell_fails(case_dir, text):
    gds = labelled_gds(case_dir / "core.gds", ["vdd", "vss"])
    netlist = case_dir / "core.spice"
    if text is not None:
        netlist.write_text(text)
    result = run(gds, "core", "--netlist", netlist)
    assert result.returncode == 1
    assert result.stdout == ""
