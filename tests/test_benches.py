import pytest

from conftest import ROOT, bench_deck
from kakrxsizer import design, nodeset, spice

CORNERS = spice.corners()
SIZES = design.load(ROOT / "design" / "tia.toml")


def test_a_gain_change_while_active_runs_through_and_settles(tmp_path):
    # one copy at 6.25 kOhm, switched to 50 kOhm while active
    deck = bench_deck(ROOT / "tests" / "cases" / "gain_change.sp", CORNERS["typical"],
                      nodeset.render(SIZES, copies=("x6k25",)))
    run = spice.run(deck, tmp_path / "gain")
    figures = run.figures(["before", "after", "vref"])
    vref = SIZES["figures"]["typical"]["vref_v"]
    assert figures["before"] == pytest.approx(vref, abs=0.02)
    assert figures["after"] == pytest.approx(figures["vref"], abs=0.01)
