import math

import numpy as np
import pytest

from kakrxsizer import loop

R1 = loop.Feedback(rf=6250, cf=1.5e-12, cin=3.5e-12)


# HAND-WORKED CASE OF DESIGN REVIEW R1

def test_r1_case_by_hand():
    # fu 80 MHz, follower pole 92 MHz, zero 1/(2 pi Rf Cf) = 16.98 MHz, pole
    # 1/(2 pi Rf Ct) = 5.093 MHz. At 26.8 MHz: |T| = 2.985 x 0.960 x 0.349 = 1.00 and
    # the phase is -90 - 16.24 + 57.65 - 79.24 = -127.83 degrees.
    result = loop.solve(loop.Amplifier.from_fu(80e6, follower_pole=92e6), R1)
    assert result.crossover == pytest.approx(26.8e6, rel=0.01)
    assert result.margin == pytest.approx(52.17, abs=1.0)


def test_r1_case_with_a_fold_pole_by_hand():
    # a 600 MHz fold pole takes atan(26.8 / 600) = 2.56 degrees more
    result = loop.solve(loop.Amplifier.from_fu(80e6, follower_pole=92e6, fold=600e6), R1)
    assert result.margin == pytest.approx(49.61, abs=1.0)


def test_follower_under_its_real_load_is_near_the_series_estimate():
    # 2 pF, 0.15 pF of junctions and Cf in series with Cin (1.05 pF) give 92 MHz
    conductance = 2 * math.pi * 92e6 * (2e-12 + 0.15e-12 + 1.05e-12)
    amplifier = loop.Amplifier.from_fu(80e6, gm_follower=conductance, gf=conductance)
    result = loop.solve(amplifier, loop.Feedback(rf=6250, cf=1.5e-12, cin=3.5e-12, cload=2.15e-12))
    assert result.margin == pytest.approx(52.17, abs=2.0)


def test_switch_resistance_costs_margin_and_adds_to_the_gain():
    amplifier = loop.Amplifier.from_fu(80e6, follower_pole=92e6)
    plain = loop.solve(amplifier, R1)
    switched = loop.solve(amplifier, loop.Feedback(rf=6250, cf=1.5e-12, cin=3.5e-12, rsw=125))
    assert switched.margin < plain.margin - 0.5
    assert switched.tz == pytest.approx(6250 + 125, rel=1e-3)


def test_second_order_bandwidth_and_peaking_by_hand():
    # Without Cf and with one amplifier pole the loop is second order with
    # f0 = sqrt(fu / (2 pi Rf Cin)) and Q = fu / f0, so fu = 1 / (2 pi Rf Cin) gives Q = 1:
    # peaking 20 log10(Q^2 / sqrt(Q^2 - 1/4)) = 1.249 dB and a -3 dB frequency of
    # f0 sqrt(a + sqrt(a^2 + 1)) with a = 1 - 1/(2 Q^2), which is 1.272 f0.
    rf, cin = 5e3, 4e-12  # f0 near 8 MHz, far above the 100 kHz reference
    fu = 1 / (2 * math.pi * rf * cin)
    amplifier = loop.Amplifier.from_fu(fu, follower_pole=1e15, gain=1e7)
    tz, edge, peaking = loop.bandwidth(loop.FREQUENCIES, loop.transimpedance(
        amplifier, loop.Feedback(rf=rf, cf=1e-21, cin=cin)))
    assert edge == pytest.approx(1.272 * fu, rel=0.005)
    assert peaking == pytest.approx(1.249, abs=0.02)
    assert tz == pytest.approx(rf, rel=1e-3)


# MARGIN MEASURE

def delayed(margin_deg, crossover=10e6, gain=1e5):
    """One pole and a delay, crossing at crossover with the given margin."""
    frequencies = loop.FREQUENCIES
    lag = math.radians(90 - margin_deg) * frequencies / crossover
    return frequencies, gain / (1 + 1j * frequencies * gain / crossover) * np.exp(-1j * lag)


@pytest.mark.parametrize("wanted", [0.5, -0.5, 179.5, 180.5, -179.5, -180.5, 60.0])
def test_margin_just_either_side_of_0_and_180_degrees(wanted):
    frequencies, gain = delayed(wanted)
    crossover, margin = loop.margin(frequencies, gain)
    assert crossover == pytest.approx(10e6, rel=1e-3)
    assert margin == pytest.approx(wanted, abs=0.05)


def test_loop_that_lags_past_180_degrees_is_negative_not_near_360():
    frequencies, gain = delayed(-7.0)
    assert loop.margin(frequencies, gain)[1] == pytest.approx(-7.0, abs=0.05)


def test_loop_below_one_at_the_start_fails():
    frequencies, gain = delayed(60.0, crossover=500.0)
    with pytest.raises(loop.LoopError, match="not above 1"):
        loop.margin(frequencies, gain)


def test_loop_that_never_crosses_fails():
    with pytest.raises(loop.LoopError, match="stays above 1"):
        loop.margin(loop.FREQUENCIES, 1e12 / (1 + 1j * loop.FREQUENCIES))


def test_loop_of_the_wrong_sign_fails():
    frequencies, gain = delayed(52.0)
    assert loop.margin(frequencies, gain)[1] == pytest.approx(52.0, abs=0.05)
    with pytest.raises(loop.LoopError, match="inverted"):
        loop.margin(frequencies, -gain)


@pytest.mark.parametrize("pole", [0.01, 1e5])
def test_loop_with_its_first_pole_far_below_or_above_the_lowest_frequency(pole):
    frequencies = loop.FREQUENCIES
    gain = 10e6 / pole
    lag = math.radians(30.0) * frequencies / 10e6
    values = gain / (1 + 1j * frequencies / pole) * np.exp(-1j * lag)
    crossover = pole * math.sqrt(gain ** 2 - 1)
    wanted = 180 - math.degrees(math.atan(crossover / pole)) - 30.0 * crossover / 10e6
    assert loop.margin(frequencies, values)[1] == pytest.approx(wanted, abs=0.05)
    with pytest.raises(loop.LoopError, match="inverted"):
        loop.margin(frequencies, -values)


@pytest.mark.parametrize("garble", ["nan", "short", "order"])
def test_garbled_loop_gain_fails(garble):
    frequencies, gain = delayed(60.0)
    if garble == "nan":
        gain[100] = np.nan
    elif garble == "short":
        gain = gain[:-1]
    else:
        frequencies = frequencies[::-1]
    with pytest.raises(loop.LoopError):
        loop.margin(frequencies, gain)


def test_response_that_never_falls_fails():
    with pytest.raises(loop.LoopError, match="does not fall"):
        loop.bandwidth(loop.FREQUENCIES, np.ones(loop.FREQUENCIES.size))


# WORST CASES OVER SETTINGS AND CORNERS

def results(values):
    return {key: loop.Result(tz=1.0, bandwidth=value, peaking=0.0, crossover=1.0, margin=value)
            for key, value in values.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    values = {("6k25", "fast_hot"): 58.3, ("12k5", "fast_hot"): 61.0, ("50k", "typical"): 57.9,
              ("25k", "slow_cold"): 63.2}
    picked = loop.worst(results(dict(list(values.items())[::order])), "margin")
    assert picked == (("50k", "typical"), 57.9)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_figure_in_both_orders(order):
    values = {"typical": {"noise": 0.91}, "fast_hot": {"noise": 0.98}, "slow_cold": {"noise": 0.87}}
    picked = loop.worst(dict(list(values.items())[::order]), "noise", least=False)
    assert picked == ("fast_hot", 0.98)


def test_worst_of_nothing_or_of_a_missing_value_fails():
    with pytest.raises(loop.LoopError):
        loop.worst({}, "margin")
    with pytest.raises(loop.LoopError, match="not a finite number"):
        loop.worst({"typical": {"margin": float("nan")}}, "margin")


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_corners_in_both_orders(order):
    margins = {"fast_hot": 58.2, "typical": 60.4, "slow_cold": 62.3}
    keys = list(margins)[::order]
    assert loop.least_over(keys, margins.get) == ("fast_hot", 58.2)


def test_least_over_corners_stops_below_the_floor():
    seen = []
    margins = {"fast_hot": 57.9, "typical": 56.0, "slow_cold": 62.3}

    def evaluate(key):
        seen.append(key)
        return margins[key]

    assert loop.least_over(["slow_cold", "fast_hot", "typical"], evaluate, floor=58.0) == ("fast_hot", 57.9)
    assert seen == ["slow_cold", "fast_hot"]


def test_least_over_nothing_or_a_missing_value_fails():
    with pytest.raises(loop.LoopError):
        loop.least_over([], lambda key: 1.0)
    with pytest.raises(loop.LoopError, match="not a number"):
        loop.least_over(["typical"], lambda key: None)
