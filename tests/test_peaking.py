import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("peaking", ROOT / "study" / "tia_results" / "peaking.py")
peaking = importlib.util.module_from_spec(spec)
spec.loader.exec_module(peaking)

RF, CF = 50e3, 0.6e-12


def two_pole(second_pole_hz, gain=1e4, first_pole_hz=1e3):
    """The ac.dat columns of a transimpedance -Zf L / (1 + L), L of two poles, at 20 points a
    decade from 10 kHz to 500 MHz, and the margin of L found on a dense grid."""
    def loop(f):
        return gain / ((1 + 1j * f / first_pole_hz) * (1 + 1j * f / second_pole_hz))
    frequencies = [10 ** (4 + k / 20) for k in range(int(20 * math.log10(500e6 / 10e3)) + 1)]
    columns = {"frequency": frequencies, "re_50k": [], "im_50k": []}
    for f in frequencies:
        value = -RF / (1 + 2j * math.pi * f * RF * CF) * loop(f) / (1 + loop(f))
        columns["re_50k"].append(value.real)
        columns["im_50k"].append(value.imag)
    f = 1e3
    while abs(loop(f)) > 1:
        f *= 1.0001
    return columns, 180 + math.degrees(math.atan2(loop(f).imag, loop(f).real))


@pytest.mark.parametrize("second_pole_hz", [10e6, 20e6, 40e6])
def test_both_readings_give_the_margin_of_a_two_pole_loop(second_pole_hz):
    columns, margin = two_pole(second_pole_hz)
    assert 40 < margin < 80
    assert peaking.direct_margin(columns, "50k", RF, CF) == pytest.approx(margin, abs=0.5)
    assert peaking.margin_from_q(peaking.closed_loop_q(columns, "50k", RF, CF)) == pytest.approx(margin, abs=1.5)


def test_a_lower_second_pole_reads_a_lower_margin():
    low, _ = two_pole(10e6)
    high, _ = two_pole(40e6)
    assert peaking.direct_margin(low, "50k", RF, CF) < peaking.direct_margin(high, "50k", RF, CF)


def test_a_garbled_or_empty_ac_file_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency re_50k im_50k\n 1e4 1.0\n")
    with pytest.raises(peaking.PeakingError, match="line 2 has 2 values for 3 names"):
        peaking.read_columns(path)
    path.write_text("")
    with pytest.raises(peaking.PeakingError, match="is empty"):
        peaking.read_columns(path)


def test_a_run_without_the_margins_of_its_corner_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npm_6k25,typical,59.8,deg,layout\n")
    with pytest.raises(peaking.PeakingError, match="no pm at fast_hot for 6k25, 12k5, 25k, 50k"):
        peaking.loop_margins(tmp_path, "fast_hot")
