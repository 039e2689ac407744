import importlib.util
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, bench_deck
from kakrxsizer import bias, design, spice

CORNERS = spice.corners()
SIZES = design.load(ROOT / "design" / "tia.toml")
SETTINGS = ("6k25", "12k5", "25k", "50k")

_spec = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(settle)


# PRECHARGE WORKED BY HAND

def test_precharge_below_the_knee_is_charge_over_current():
    # 6.7 pF and 0.5 pF of unit gates to 0.6 V on 100 uA: 7.2e-12 * 0.6 / 100e-6 = 43.2 ns,
    # then 6.7 pF * 0.7 V / 100 uA = 46.9 ns times ln(0.7 / 0.005) = 4.9416, or 231.8 ns
    time = bias.precharge_time(6.7e-12, 0.5e-12, 0.6, 1.3, 100e-6, error=5e-3)
    assert time == pytest.approx(43.2e-9 + 231.76e-9, rel=1e-3)


def test_precharge_tail_shrinks_with_the_error_allowed():
    tight = bias.precharge_time(6.7e-12, 0.0, 0.6, 1.3, 100e-6, error=1e-3)
    loose = bias.precharge_time(6.7e-12, 0.0, 0.6, 1.3, 100e-6, error=10e-3)
    assert tight - loose == pytest.approx(46.9e-9 * math.log(10), rel=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 0.6, 1.3, 1e-4), (6.7e-12, 0.0, 0.6, 1.3, 0.0),
                                       (6.7e-12, 0.0, 1.3, 1.3, 1e-4), (6.7e-12, 0.0, 0.6, 0.603, 1e-4)])
def test_precharge_without_a_way_to_vref_fails(arguments):
    with pytest.raises(bias.BiasError):
        bias.precharge_time(*arguments)


def test_boost_ratio_meets_the_window_with_its_margin():
    sizes = design.bias(SIZES, "design/tia.toml")
    ratio = SIZES["bias"]["ratio"]
    for name in CORNERS:
        figures = SIZES["figures"][name]["wake"]
        window = SIZES["figures"][name]["bias"]["window_us"]
        assert figures["precharge_us"] * bias.BOOST_MARGIN <= window * 1.001, name
    assert ratio >= 1 and sizes["devices"]["units"]["ng"] == ratio * bias.STACK_FINGERS


# ESTIMATE AGAINST THE WAKE BENCH

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """t_wake of each setting at each corner, from one run of the wake bench each."""
    folder = tmp_path_factory.mktemp("wake")

    def one(name):
        try:
            run = spice.run(bench_deck(ROOT / "benches" / "wake.sp", CORNERS[name]), folder / name)
        except spice.SpiceError as error:
            return name, error
        figures, _ = settle.wake(run.folder / "wake.dat")
        return name, figures

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(pool.map(one, CORNERS))


# The estimate falls further short as the feedback resistor grows (0.33 against 0.49 us at
# 50 kOhm and typical), and the cause is not found yet. These cases are listed as
# misses:wake_estimate:* in signoff/pending.
MISSES = {("typical", "12k5"), ("typical", "25k"), ("typical", "50k"), ("slow_cold", "25k"),
          ("slow_cold", "50k"), ("fast_hot", "12k5"), ("fast_hot", "25k"), ("fast_hot", "50k")}
CASES = [pytest.param(corner, setting, marks=pytest.mark.xfail(
             strict=True, reason="listed as misses:wake_estimate:* in signoff/pending"))
         if (corner, setting) in MISSES else (corner, setting)
         for corner in CORNERS for setting in SETTINGS]


@pytest.mark.parametrize("corner, setting", CASES)
def test_wake_estimate_within_20_percent_of_the_bench(bench, corner, setting):
    if isinstance(bench[corner], Exception):
        pytest.fail(f"the wake bench did not finish at {corner}: {bench[corner]}")
    predicted = SIZES["figures"][corner]["wake"][f"burst_{setting}_us"]
    measured = bench[corner][f"t_wake_{setting}"]
    assert abs(predicted - measured) <= 0.2 * measured, f"{predicted:.3f} us predicted, {measured:.3f} us measured"
