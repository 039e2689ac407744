import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import drawn

from kakrxsizer.topology import TOPOLOGY

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "area.py"
DRAW = ROOT / "tests" / "cases" / "area" / "draw.py"
BUILT = ROOT / "build" / "layout" / "tia_bias.gds"


@pytest.fixture
def area(python_exe):
    def run(*arguments):
        return subprocess.run([python_exe, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120)
    return run


@pytest.fixture
def case(python_exe, tmp_path):
    return drawn(python_exe, DRAW, tmp_path)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# A CASE OF KNOWN AREAS

def test_known_case_by_hand(area, case):
    values = figures(area(case("known")))
    assert values["box_um2"] == pytest.approx(1000.0)
    assert values["rppd_um2"] == pytest.approx(40.0)
    assert values["cmim_um2"] == pytest.approx(41.0)
    assert values["cmim_over_rppd_um2"] == pytest.approx(16.0)
    assert values["gate_um2"] == pytest.approx(1.0)
    assert values["rest_um2"] == pytest.approx(1000.0 - 40.0 - 1.0 - 25.0)


# THE BUILT BIAS CELL AGAINST ITS DESIGN FILE

def test_bias_cell_holds_the_design_file_areas(area):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is not built; make layout builds it")
    sizes = tomllib.loads((ROOT / "design" / "tia.toml").read_text())["bias"]
    resistors = sizes["resistors"]
    capacitors = sizes["capacitors"]
    bodies = plates = 0.0
    for name, role, _ in TOPOLOGY:
        if name.startswith("R"):
            size = resistors[role]
            bodies += size["w"] * size["l"] * size["count"]
        elif name.startswith("C"):
            size = capacitors[role]
            plates += size["side"] ** 2 * size["count"]
    values = figures(area(BUILT))

    # the arrays add a dummy segment at each end, a few percent of their bodies
    assert bodies <= values["rppd_um2"] <= 1.04 * bodies
    assert values["cmim_um2"] == pytest.approx(plates, rel=0.005)
    assert values["cmim_over_rppd_um2"] == pytest.approx(plates, rel=0.005)


# INPUTS THAT MUST FAIL

def test_missing_gds_fails(area, tmp_path):
    result = area(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_garbled_gds_fails(area, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"not a stream" * 8)
    result = area(garbled)
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_empty_cell_fails(area, case):
    result = area(case("empty"))
    assert result.returncode != 0
    assert "is empty" in result.stderr


def test_two_top_cells_need_a_name(area, case):
    result = area(case("two_tops"))
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
    assert figures(area(case("two_tops"), "--cell", "known"))["rppd_um2"] == pytest.approx(40.0)


def test_unknown_cell_fails(area, case):
    result = area(case("known"), "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr
