import pytest

from conftest import ROOT
from kakrxsizer import design, nodeset, spice

CORNERS = spice.corners()
SIZES = design.load(ROOT / "design" / "tia.toml")


def gain_change_deck(corner):
    """One copy at 6.25 kOhm, switched to 50 kOhm while active (tests/cases/gain_change.sp)."""
    title, body = (ROOT / "tests" / "cases" / "gain_change.sp").read_text().split("\n", 1)
    return "\n".join([title, *corner.lines(), f".param vdd={corner.vdd:g}",
                      f".include {ROOT / 'build' / 'netlist' / 'tia.spice'}",
                      nodeset.render(SIZES, copies=("x6k25",)), body])


def test_a_gain_change_while_active_runs_through_and_settles(tmp_path):
    corner = CORNERS["typical"]
    run = spice.run(gain_change_deck(corner), tmp_path / "gain")
    figures = run.figures(["before", "after", "vref"])
    vref = SIZES["figures"]["typical"]["vref_v"]
    assert figures["before"] == pytest.approx(vref, abs=0.02)
    assert figures["after"] == pytest.approx(figures["vref"], abs=0.01)
