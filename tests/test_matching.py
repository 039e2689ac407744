import subprocess
from pathlib import Path

import pytest

from conftest import drawn

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "matching.py"
DRAW = ROOT / "tests" / "cases" / "matching" / "draw.py"
BUILT = ROOT / "build" / "layout"


@pytest.fixture
def case(python_exe, tmp_path):
    return drawn(python_exe, DRAW, tmp_path)


@pytest.fixture
def check(python_exe):
    def run(gds, cell, group=None):
        options = ["--group", group] if group else []
        return subprocess.run([python_exe, str(SCRIPT), str(gds), "--cell", cell, *options],
                              capture_output=True, text=True, timeout=300)
    return run


def verdict(result, figure):
    assert result.returncode == 0, result.stderr
    last = result.stdout.splitlines()[-1]
    assert last in (f"{figure} = 0", f"{figure} = 1"), result.stdout
    return int(last[-1]), result.stdout


# INPUT PAIR, CENTROIDS EQUAL

def test_common_centroid_pair_passes(case, check):
    passed, output = verdict(check(case("pair_good"), "tia_amp", "input pair"), "matching_amp")
    assert passed, output
    assert "MI1 4 at (7.500, 5.000), MI2 4 at (7.500, 5.000)" in output


def test_aabb_pair_fails(case, check):
    passed, output = verdict(check(case("pair_aabb"), "tia_amp", "input pair"), "matching_amp")
    assert not passed
    # by hand: MI1 at 3 and 6 um, MI2 at 9 and 12 um in both rows
    assert "centroids of MI1 and MI2 apart by 6.000 um in x" in output


def test_pair_just_inside_the_equal_limit_passes(case, check):
    passed, output = verdict(check(case("pair_inside_equal"), "tia_amp", "input pair"), "matching_amp")
    assert passed, output
    assert "largest offset 0.009 um in x" in output


def test_pair_just_past_the_equal_limit_fails(case, check):
    passed, output = verdict(check(case("pair_past_equal"), "tia_amp", "input pair"), "matching_amp")
    assert not passed
    assert "apart by 0.011 um in x" in output


def test_row_without_its_end_dummies_fails(case, check):
    passed, output = verdict(check(case("pair_right_dummy_missing"), "tia_amp", "input pair"), "matching_amp")
    assert not passed
    assert "no dummy on vss at the right end of the row at y = 0.000 um" in output
    assert "no dummy on vss at the right end of the row at y = 10.000 um" in output
    assert "left end" not in output


def test_group_with_no_devices_fails(case, check):
    passed, output = verdict(check(case("pair_no_devices"), "tia_amp", "input pair"), "matching_amp")
    assert not passed
    assert "input pair: no devices of MI1, MI2" in output


# OTHER PAIRS, HALF A UNIT PITCH

def test_ab_ba_pair_passes(case, check):
    passed, output = verdict(check(case("mirror_good"), "tia_amp", "mirror"), "matching_amp")
    assert passed, output


def test_ab_ab_pair_fails(case, check):
    passed, output = verdict(check(case("mirror_ab_ab"), "tia_amp", "mirror"), "matching_amp")
    assert not passed
    assert "centroids of MNM1 and MNM2 apart by 3.000 um, over half the unit pitch of 3.000 um" in output


def test_pair_just_inside_half_a_pitch_passes(case, check):
    passed, output = verdict(check(case("mirror_inside_half"), "tia_amp", "mirror"), "matching_amp")
    assert passed, output
    assert "largest offset 1.490 um" in output


def test_pair_just_past_half_a_pitch_fails(case, check):
    passed, output = verdict(check(case("mirror_past_half"), "tia_amp", "mirror"), "matching_amp")
    assert not passed
    assert "apart by 1.510 um" in output


def test_three_members_report_the_pair_furthest_apart_in_either_order(case, check):
    passed, output = verdict(check(case("core_good"), "tia_bias", "core"), "matching_bias")
    assert passed, output
    passed, output = verdict(check(case("core_first_pair_apart"), "tia_bias", "core"), "matching_bias")
    assert not passed
    assert "centroids of MN1 and MN2 apart by 12.000 um" in output
    passed, output = verdict(check(case("core_last_pair_apart"), "tia_bias", "core"), "matching_bias")
    assert not passed
    assert "centroids of MN2 and MNK apart by 12.000 um" in output


def test_the_pair_furthest_apart_is_judged_when_another_is_further_apart_in_x(case, check):
    passed, output = verdict(check(case("core_diagonal"), "tia_bias", "core"), "matching_bias")
    assert not passed
    # by hand: sqrt(9^2 + 10^2) against the 12 um of MN1 and MN2, over half their 12 um pitch
    assert "centroids of MN1 and MNK apart by 13.454 um, over half the unit pitch of 12.000 um" in output


# RESISTOR CHAINS

def test_resistor_chains_around_their_centre_pass(case, check):
    passed, output = verdict(check(case("stack_resistors_good"), "tia_bias", "stack resistors"), "matching_bias")
    assert passed, output
    assert "RT 2 at (10.500, 5.000), RTX 4 at (10.500, 5.000)" in output


def test_resistor_chains_side_by_side_fail(case, check):
    passed, output = verdict(check(case("stack_resistors_apart"), "tia_bias", "stack resistors"), "matching_bias")
    assert not passed
    assert "centroids of RT and RTX apart by 9.000 um" in output


# BUILT CELLS

@pytest.mark.parametrize("cell, figure", [("tia_amp", "matching_amp"), ("tia_fb", "matching_fb"),
                                          ("tia_bias", "matching_bias")])
def test_built_cells_hold(check, cell, figure):
    gds = BUILT / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; make layout builds it")
    passed, output = verdict(check(gds, cell), figure)
    assert passed, output


# INPUTS THAT MUST FAIL

def test_missing_gds_fails(check, tmp_path):
    result = check(tmp_path / "none.gds", "tia_amp")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_gds_fails(check, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"not a stream" * 8)
    result = check(garbled, "tia_amp")
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_cell_without_groups_fails(case, check):
    result = check(case("pair_good"), "nocell")
    assert result.returncode == 2
    assert "no matched groups are listed for cell nocell" in result.stderr


def test_unknown_group_fails(case, check):
    result = check(case("pair_good"), "tia_amp", "nogroup")
    assert result.returncode == 2
    assert "has no group nogroup" in result.stderr


# THE EXTRACTED NETLIST

def netlist_check(python_exe, gds, netlist):
    return subprocess.run([python_exe, str(SCRIPT), str(gds), "--cell", "tia_amp", "--group", "input pair",
                           "--netlist", str(netlist)], capture_output=True, text=True, timeout=300)


def test_netlist_with_every_finger_passes(python_exe, case):
    result = netlist_check(python_exe, case("pair_good"), DRAW.parent / "pair.spice")
    passed, output = verdict(result, "matching_amp")
    assert passed, output


def test_netlist_short_of_a_finger_fails(python_exe, case):
    result = netlist_check(python_exe, case("pair_good"), DRAW.parent / "pair_mi1_short.spice")
    passed, output = verdict(result, "matching_amp")
    assert not passed
    assert "MI1 has 4 fingers in the layout and 3 in the netlist" in output
    assert "MI2 has" not in output


def test_missing_netlist_fails(python_exe, case, tmp_path):
    result = netlist_check(python_exe, case("pair_good"), tmp_path / "none.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_a_merged_device_counts_its_fingers(python_exe, tmp_path):
    # the netlist of a cell whose parallel fingers were merged gives one device of ng fingers
    read = ("import sys; sys.path.insert(0, sys.argv[1]); from guard_ring import CheckError, subcircuit_mos\n"
            "try:\n    print(subcircuit_mos(sys.argv[2], 'one'))\nexcept CheckError as error:\n    print(error)\n")
    netlist = tmp_path / "merged.spice"

    def devices(text):
        netlist.write_text(text)
        result = subprocess.run([python_exe, "-c", read, str(ROOT / "layout"), str(netlist)],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        return result.stdout.strip()

    assert devices(".subckt one d g s vss\nX0 d g s vss sg13_hv_nmos w=15u l=1u ng=3\n"
                   "X1 d2 g2 s vss sg13_hv_nmos w=5u l=1u\n.ends one\n") == \
        "[('d', 'g', 's', 3), ('d2', 'g2', 's', 1)]"
    assert "ng=three, not a whole number" in devices(
        ".subckt one d g s vss\nX0 d g s vss sg13_hv_nmos w=15u l=1u ng=three\n.ends one\n")
