"""LU.b and wide-metal spacing on small layouts drawn from text."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from klavo import rules

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def shapes(case):
    """(layer name, coordinates in um) for every line of a case, comments dropped."""
    found = []
    for line in (CASES / case).read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            found.append((line[0], [float(value) for value in line[1:]]))
    return found


def build(case, tmp_path, reverse=False):
    """Draw a case into a leaf cell placed in klavo_core, so that the check has to flatten."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaf = library.new_cell("leaf")
    listed = shapes(case)
    for name, values in reversed(listed) if reverse else listed:
        layer, datatype = rules.LAYERS[name]
        if len(values) == 4:
            leaf.add(gdstk.rectangle(values[:2], values[2:], layer=layer, datatype=datatype))
        else:
            leaf.add(gdstk.Polygon(list(zip(values[::2], values[1::2])), layer=layer, datatype=datatype))
    top = library.new_cell("klavo_core")
    top.add(gdstk.Reference(leaf))
    path = tmp_path / (Path(case).stem + ("_reversed" if reverse else "") + ".gds")
    library.write_gds(path)
    return path


def layout(case, tmp_path, reverse=False):
    return rules.load(build(case, tmp_path, reverse))


def margin(pairs):
    return min(pair.margin_um for pair in pairs)


# LU.b

def test_tie_at_19um_from_the_far_corner(tmp_path):
    tie = rules.latchup(layout("rules_lub_tie_19um.txt", tmp_path))
    assert tie.regions == 1
    assert tie.distance_um == pytest.approx(19.0, abs=1e-3)
    assert tie.point_um == pytest.approx((10.0, 1.0))


def test_tie_at_21um_from_the_far_corner(tmp_path):
    tie = rules.latchup(layout("rules_lub_tie_21um.txt", tmp_path))
    assert tie.distance_um == pytest.approx(21.0, abs=1e-3)
    assert tie.distance_um > 20.0


@pytest.mark.parametrize("reverse", [False, True])
def test_far_region_wins_in_either_order(tmp_path, reverse):
    tie = rules.latchup(layout("rules_lub_two_regions.txt", tmp_path, reverse))
    assert tie.regions == 2
    assert tie.distance_um == pytest.approx(18.0, abs=1e-3)


def test_wells_and_blocks_follow_the_kit(tmp_path):
    tie = rules.latchup(layout("rules_lub_wells.txt", tmp_path))
    assert tie.regions == 1
    assert tie.distance_um == pytest.approx(12.0, abs=1e-3)


def test_nplus_without_a_tie_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no substrate tie"):
        rules.latchup(layout("rules_lub_no_tie.txt", tmp_path))


def test_no_nplus_gives_no_figure(tmp_path):
    tie = rules.latchup(layout("rules_m1_pass.txt", tmp_path))
    assert tie == rules.Latchup(0, None, None)


# wide-metal spacing

@pytest.mark.parametrize("case, space, expected", [
    ("rules_m1_pass.txt", 0.23, 0.01),
    ("rules_m1_fail.txt", 0.21, -0.01),
    ("rules_m1_narrow_beside_wide.txt", 0.21, -0.01),
    ("rules_m1_run_over_1um.txt", 0.2, -0.02),
])
def test_metal1(tmp_path, case, space, expected):
    pairs = rules.wide_spacing(layout(case, tmp_path))
    assert {pair.rule for pair in pairs} == {"m1"}
    assert min(pair.space_um for pair in pairs) == pytest.approx(space)
    assert margin(pairs) == pytest.approx(expected)


@pytest.mark.parametrize("case", [
    "rules_m1_run_1um.txt",
    "rules_m1_narrow_pair.txt",
    "rules_m2_narrow_pair.txt",
    "rules_m1_notch.txt",
    "rules_tm2_inductor.txt",
    "rules_m2_plate_left_of_origin.txt",
])
def test_no_pair(tmp_path, case):
    assert rules.wide_spacing(layout(case, tmp_path)) == []


@pytest.mark.parametrize("case, expected", [
    ("rules_m3_10um_pass.txt", 0.01),
    ("rules_m3_10um_fail.txt", -0.01),
])
def test_metal3_plates(tmp_path, case, expected):
    pairs = rules.wide_spacing(layout(case, tmp_path))
    assert {pair.rule for pair in pairs} == {"m2_m5", "10um"}
    assert margin(pairs) == pytest.approx(expected)
    assert max(pair.run_um for pair in pairs) == pytest.approx(12.0)


@pytest.mark.parametrize("case, expected", [
    ("rules_tm2_pass.txt", 0.1),
    ("rules_tm2_fail.txt", -0.1),
])
def test_topmetal2(tmp_path, case, expected):
    pairs = rules.wide_spacing(layout(case, tmp_path))
    assert {pair.rule for pair in pairs} == {"tm2"}
    assert margin(pairs) == pytest.approx(expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_tighter_pair_wins_in_either_order(tmp_path, reverse):
    pairs = rules.wide_spacing(layout("rules_wide_two_pairs.txt", tmp_path, reverse))
    lines = rules.wide_lines(pairs)
    assert "wide_space_m1_um = 0.210" in lines
    assert "wide_space_m2_m5_um = 0.250" in lines
    assert "wide_space_min_margin_um = -0.010" in lines


def test_no_pair_is_not_a_pass():
    lines = rules.wide_lines([])
    assert lines[0] == "wide_space_pairs = 0"
    assert not any(line.startswith("wide_space_min_margin_um") for line in lines)


def test_slanted_metal_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="non-Manhattan"):
        rules.wide_spacing(layout("rules_slanted.txt", tmp_path))


# reading

def test_text_file_is_refused():
    with pytest.raises(rules.RulesError, match="not a readable GDS"):
        rules.load(CASES / "rules_not_a_layout.txt")


def test_missing_file_and_cell_are_refused(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.load(tmp_path / "absent.gds")
    with pytest.raises(rules.RulesError, match="no cell named"):
        rules.load(build("rules_m1_pass.txt", tmp_path), cell="nokit_top")


# command

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "klavo.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command(tmp_path):
    done = run(build("rules_lub_tie_19um.txt", tmp_path), "--cell", "klavo_core")
    assert done.returncode == 0, done.stderr
    assert "lub_tie_distance_um = 19.000" in done.stdout
    assert "lub_regions = 1" in done.stdout
    assert "wide_space_pairs = 0" in done.stdout
    assert "wide_space_min_margin_um" not in done.stdout


def test_command_refuses_text():
    done = run(CASES / "rules_not_a_layout.txt")
    assert done.returncode != 0
    assert "error" in done.stderr
    assert done.stdout == ""
