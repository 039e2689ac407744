import pytest

from conftest import ROOT
from kakrxsizer import design, predict, spice

CORNERS = spice.corners()
SIZES = design.load(ROOT / "design" / "tia.toml")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Rows of every corner, from one ngspice run each on the netlists that make netlist built."""
    folder = tmp_path_factory.mktemp("predict")
    rows = {}
    for name in CORNERS:
        for row in predict.measure(SIZES, CORNERS, ROOT / "build" / "netlist", folder, [name]):
            rows[(row.corner, row.figure)] = row
    return rows


# PREDICTIONS OF THE SIZING TOOL AGAINST NGSPICE

@pytest.mark.parametrize("figure", predict.FIGURES)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_prediction_within_20_percent(measured, corner, figure):
    row = measured[(corner, figure)]
    assert row.held, predict.report([row])


# THE CHECK'S OWN CODE

@pytest.mark.parametrize("measured_value, held", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_tolerance_just_either_side_of_20_percent(measured_value, held):
    assert predict.Row("typical", "fu_mhz", 1.0, measured_value).held is held


def test_missing_figures_of_a_corner_fail():
    with pytest.raises(predict.PredictionError, match="no figures for corner nokit_corner"):
        predict.predicted(SIZES, "nokit_corner")


@pytest.mark.parametrize("value", ["fast", -1.0, float("nan"), None])
def test_garbled_predicted_figure_fails(value):
    sizes = {"figures": {"typical": {**SIZES["figures"]["typical"], "fu_mhz": value}}}
    with pytest.raises(predict.PredictionError, match="fu_mhz"):
        predict.predicted(sizes, "typical")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        predict.measure(SIZES, CORNERS, tmp_path / "nothing", tmp_path / "runs", ["typical"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="not in the limits file"):
        predict.measure(SIZES, CORNERS, ROOT / "build" / "netlist", tmp_path, ["nokit_corner"])
