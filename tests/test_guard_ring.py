import subprocess
from pathlib import Path

import pytest

from conftest import drawn

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "guard_ring.py"
NETLISTS = ROOT / "tests" / "cases" / "guard_ring"
DRAW = NETLISTS / "draw.py"
BUILT = ROOT / "build" / "layout" / "tia_amp.gds"


@pytest.fixture
def case(python_exe, tmp_path):
    return drawn(python_exe, DRAW, tmp_path)


@pytest.fixture
def check(python_exe):
    def run(gds, *options, cell="amp", gates="in,vref", net="vss"):
        return subprocess.run([python_exe, str(SCRIPT), str(gds), "--cell", cell, "--gates", gates,
                               "--net", net, *options], capture_output=True, text=True, timeout=120)
    return run


def failed(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "guard_ring_amp = 0", result.stdout
    return result.stdout


def test_good_ring_passes(case, check):
    result = check(case("good"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "guard_ring_amp = 1\n"


def test_labels_as_texts_on_the_metal(case, check):
    result = check(case("text_on_metal"))
    assert result.stdout == "guard_ring_amp = 1\n", result.stdout + result.stderr


def test_figure_name_from_option(case, check):
    result = check(case("good"), "--figure", "ring_in")
    assert result.stdout == "ring_in = 1\n", result.stdout + result.stderr


def test_no_ring(case, check):
    output = failed(check(case("no_ring")))
    assert "in gate at (1.000, 0.500): no ring" in output
    assert "vref gate at (5.000, 0.500): no ring" in output


def test_gap_of_one_grid_step_opens_the_ring(case, check):
    output = failed(check(case("gap")))
    assert "ring open, gap at (3.250, -2.180) to (3.255, -1.820)" in output


def test_device_outside_the_ring(case, check):
    output = failed(check(case("moved")))
    assert "vref gate at (11.000, 0.500): outside the ring" in output
    assert "in gate" not in output


def test_gates_in_different_rings(case, check):
    output = failed(check(case("two_rings")))
    assert "in a different ring" in output


def test_contacts_on_three_sides(case, check):
    output = failed(check(case("three_sides")))
    assert "no contact within 1 um from (7.820, -0.925) to (8.180, 2.925)" in output


def test_ring_labelled_vdd(case, check):
    output = failed(check(case("vdd")))
    assert "on net vdd, not vss" in output


def test_ring_wired_to_vdd(case, check):
    output = failed(check(case("to_vdd")))
    assert "on net vdd, not vss" in output


def test_ring_on_no_labelled_net(case, check):
    output = failed(check(case("floating")))
    assert "connects to no labelled metal" in output


def test_gate_net_without_label(case, check):
    output = failed(check(case("no_label")))
    assert "net vref: no label on metal names it" in output


def test_gate_net_reaching_no_gate(case, check):
    output = failed(check(case("good"), gates="in,vss"))
    assert "net vss: reaches no gate" in output


def test_missing_file(check, tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "guard_ring_amp" not in result.stdout


def test_garbled_file(check, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = check(path)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr
    assert "guard_ring_amp" not in result.stdout


def test_missing_cell(case, check):
    result = check(case("good"), cell="tia_amp")
    assert result.returncode != 0
    assert "no cell tia_amp" in result.stderr


def test_built_amplifier(check):
    assert BUILT.exists(), f"{BUILT.relative_to(ROOT)} is missing: run make layout"
    result = check(BUILT, cell="tia_amp")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "guard_ring_amp = 1\n", result.stdout


def test_outer_ring_of_the_cell_is_not_the_pair_ring(case, check):
    output = failed(check(case("outer_only")))
    assert "also holds 1 gates of other devices, at (15.000, 0.500)" in output


def test_open_pair_ring_inside_an_outer_ring(case, check):
    output = failed(check(case("outer_and_open")))
    assert "ring open" in output or "also holds" in output


def test_pair_ring_inside_an_outer_ring(case, check):
    result = check(case("outer_and_good"))
    assert result.stdout == "guard_ring_amp = 1\n", result.stdout + result.stderr


def test_dummy_on_the_ring_net_may_share_the_ring(case, check):
    result = check(case("dummy"))
    assert result.stdout == "guard_ring_amp = 1\n", result.stdout + result.stderr


def test_gates_as_in_the_netlist(case, check):
    result = check(case("good"), "--netlist", str(NETLISTS / "amp.spice"))
    assert result.stdout == "guard_ring_amp = 1\n", result.stdout + result.stderr


def test_netlist_with_a_gate_the_layout_lacks(case, check):
    output = failed(check(case("good"), "--netlist", str(NETLISTS / "amp_third.spice")))
    assert "net in: 1 gates in the layout, 2 MOS fingers in the netlist" in output
    assert "net vref" not in output


def test_missing_netlist(case, check, tmp_path):
    result = check(case("good"), "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_netlist_without_the_cell(case, check):
    result = check(case("good"), "--netlist", str(NETLISTS / "amp.spice"), cell="amp", gates="in,vref")
    assert result.returncode == 0
    other = check(case("good"), "--netlist", str(ROOT / "tests" / "cases" / "gain_change.sp"))
    assert other.returncode != 0
    assert "no subcircuit amp" in other.stderr
