import math
import statistics

import pytest

from kakrxsizer import mismatch, spice

PARAMS = mismatch.kit()
TYPICAL = spice.corners()["typical"]
# the typical corner with the kit's mismatch libraries, as signoff runs its samples
SAMPLES = spice.Corner(name="typical_mismatch", temp=TYPICAL.temp, vdd=TYPICAL.vdd,
                       mos="mos_tt_mismatch", res="res_typ_mismatch", cap="cap_typ_mismatch")


# KIT PARAMETERS

MOS_LIB = """* mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
"""

RES_LIB = """.subckt rppd 1 2 bn
.ends rppd
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]

.model res_rhigh r3_cmc
+smm_rsh=9.9
"""


def test_kit_parameters_are_read_from_their_lines(tmp_path):
    (tmp_path / "mos.lib").write_text(MOS_LIB)
    (tmp_path / "res.lib").write_text(RES_LIB)
    assert mismatch.read_mos(tmp_path / "mos.lib", "sg13g2_hv_nmos") == mismatch.Mos(0.007, 0.005, 3e-9, 3e-9)
    # the next card's smm_rsh is not rppd's
    assert mismatch.read_rppd(tmp_path / "res.lib") == mismatch.Rppd(1.5, 0.01, 0.01)


@pytest.mark.parametrize("text, message", [
    (MOS_LIB.replace(".param sg13g2_hv_nmos_dl_mm      = 3e-9\n", ""), "dl_mm is set 0 times"),
    (MOS_LIB + ".param sg13g2_hv_nmos_dw_mm = 4e-9\n", "dw_mm is set 2 times"),
    (MOS_LIB.replace("= 0.005", "= 0.5%"), "is not a number"),
    (MOS_LIB.replace("= 0.005", "= -0.005"), "non-negative"),
])
def test_a_missing_twice_set_or_garbled_mos_parameter_fails(tmp_path, text, message):
    (tmp_path / "mos.lib").write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_mos(tmp_path / "mos.lib", "sg13g2_hv_nmos")


@pytest.mark.parametrize("text, message", [
    (RES_LIB.replace("+smm_w=0.01", "+smm_x=0.01"), "smm_w is set 0 times"),
    (RES_LIB.replace(".model res_rppd", ".model res_rppx"), "no .model res_rppd"),
    (RES_LIB.replace("smm_l=0.01", "smm_l=one"), "not a number"),
])
def test_a_missing_or_garbled_rppd_parameter_fails(tmp_path, text, message):
    (tmp_path / "res.lib").write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_rppd(tmp_path / "res.lib")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.read_rppd(tmp_path / "nothing.lib")


# ONE DEVICE BY HAND

def test_rppd_of_the_stack_by_hand():
    # 1 um by 192.675 um, width 1.006 um with the kit's 6 nm:
    # sheet 1.5 % / sqrt(1.006 * 192.675) = 0.10774 %, width 0.01 / (1.006 * sqrt(192.675)) =
    # 0.07161 %, length 0.01 / (192.675 * sqrt(1.006)) = 0.00517 %, together 0.12947 %
    assert mismatch.rppd_sigma(PARAMS["rppd"], 1.0, 192.675) == pytest.approx(0.0012947, rel=1e-4)
    # ten in parallel: each term over sqrt(10)
    assert mismatch.rppd_sigma(PARAMS["rppd"], 1.0, 192.675, 10) == pytest.approx(0.0012947 / math.sqrt(10), rel=1e-4)


def test_pmos_feed_source_by_hand():
    # 20 um by 2 um: threshold 4.5 mV / sqrt(40) = 0.7115 mV; current factor from
    # 0.4 % / sqrt(40) = 0.0632 %, 3 nm / 20 um = 0.015 % and 3 nm / 2 um = 0.15 %: 0.1635 %
    vt, beta = mismatch.mos_sigma(PARAMS["pmos"], 20.0, 2.0)
    assert vt == pytest.approx(0.7115e-3, rel=1e-3)
    assert beta == pytest.approx(0.1635e-2, rel=1e-3)


@pytest.mark.parametrize("w, l", [(0.0, 2.0), (20.0, -1.0), (float("nan"), 2.0)])
def test_a_size_that_is_not_positive_fails(w, l):
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.mos_sigma(PARAMS["pmos"], w, l)


def test_pairs_add_as_root_sum_of_squares():
    assert mismatch.total({"a": 3e-3, "b": 4e-3}) == pytest.approx(5e-3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.total({})


# THE VREF PATH BY HAND

SIZES = {
    "devices": {"feed_p": {"w": 20.0, "l": 2.0}, "boost": {"w": 200.0, "l": 2.0},
                "stack": {"w": 320.0, "l": 1.0}, "units": {"w": 3200.0, "l": 1.0}},
    "resistors": {"stack": {"w": 1.0, "l": 192.675}, "units": {"w": 1.0, "l": 192.675, "count": 10},
                  "degeneration": {"w": 2.0, "l": 567.175}, "boost_degeneration": {"w": 2.0, "l": 567.175, "count": 10}},
}
POINT = mismatch.StackPoint(feed=15e-6, drop=0.7, gm_id_feed=6.0, gm_id_diode=25.0, degeneration=1.0)


def test_source_resistors_divide_the_ratio_error_by_one_plus_gm_r():
    feed, boost = mismatch.mos_sigma(PARAMS["pmos"], 20.0, 2.0), mismatch.mos_sigma(PARAMS["pmos"], 200.0, 2.0)
    # feed 0.7115 mV and 0.1635 %, boost 0.2250 mV and 0.1513 % (0.0200 %, 0.0015 %, 0.15 %):
    # sqrt((6 * 0.7462 mV)^2 + 0.1635^2 % + 0.1513^2 %) = sqrt(0.4477^2 + 0.2228^2) % = 0.5001 %
    assert mismatch.ratio_sigma(feed, boost, 6.0) == pytest.approx(0.5001e-2, rel=1e-3)
    # 1 V across 2 by 567.175 um: sheet 1.5 % / sqrt(2.006 * 567.175) = 0.04447 %, width
    # 0.01 / (2.006 * sqrt(567.175)) = 0.02093 %, length 0.00124 %, so 0.04917 % and 0.01555 %
    # for ten in parallel; gm R = 6, and sqrt(0.5001^2 + 36 * (0.04917^2 + 0.01555^2)) % / 7 = 0.0840 %
    resistors = (mismatch.rppd_sigma(PARAMS["rppd"], 2.0, 567.175), mismatch.rppd_sigma(PARAMS["rppd"], 2.0, 567.175, 10))
    assert resistors[0] == pytest.approx(0.04917e-2, rel=1e-3)
    assert mismatch.ratio_sigma(feed, boost, 6.0, 1.0, resistors) == pytest.approx(0.0840e-2, rel=2e-3)


def test_contributions_at_one_point_by_hand():
    parts = mismatch.contributions(SIZES, POINT, PARAMS)
    # the ratio of 0.0840 % above, times 0.7 V + 1 / 25 V = 0.74 V: 0.622 mV
    assert parts["boost/feed sources"] == pytest.approx(0.622e-3, rel=2e-3)
    # 0.12947 % and 0.04094 %: 0.13579 % of 0.7 V
    assert parts["units/stack resistor"] == pytest.approx(0.9505e-3, rel=2e-3)
    # threshold 7 mV / sqrt(320) = 0.3913 mV and 0.1237 mV, factor terms over gm/ID are small:
    # (0.5 % / sqrt(320) = 0.02795 %, 0.3 %, 0.00094 %) and (0.00884 %, 0.3 %, 0.00009 %)
    # give 0.4256 % / 25 = 0.1702 mV, so sqrt(0.3913^2 + 0.1237^2 + 0.1702^2) = 0.4443 mV
    assert parts["units/stack diode"] == pytest.approx(0.4443e-3, rel=2e-3)


def test_missing_sizes_or_a_garbled_point_fail():
    with pytest.raises(mismatch.MismatchError, match="lack"):
        mismatch.contributions({"devices": SIZES["devices"], "resistors": {}}, POINT, PARAMS)
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.contributions(SIZES, mismatch.StackPoint(0.0, 0.7, 6.0, 25.0, 1.0), PARAMS)
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.contributions(SIZES, mismatch.StackPoint(15e-6, 0.7, 6.0, 25.0, float("nan")), PARAMS)


# SECOND SIMULATIONS: THE KIT'S OWN DRAWS

def _spread(deck, folder, names):
    run = spice.run(deck, folder)
    values = run.figures(names)
    return [values[name] for name in names]


@pytest.mark.parametrize("copies", [1, 10])
def test_rppd_spread_of_200_kit_samples_matches_the_estimate(tmp_path, copies):
    # ten in parallel as one instance with m, as RB and the units are drawn
    count = 200
    names = [f"i{k}" for k in range(count)]
    # each resistor gets its own ammeter
    lines = [f"vm{k} a m{k} 0\nxr{k} m{k} 0 0 rppd w=1u l=192.675u m={copies} b=0" for k in range(count)]
    deck = "\n".join([
        "* rppd mismatch samples", *SAMPLES.lines(), ".option seed=7",
        "va a 0 0.7", *lines, ".control", "set num_threads=1", "op",
        *(f"let i{k} = i(vm{k})" for k in range(count)), *(f"print i{k}" for k in range(count)),
        ".endc", ".end", ""])
    currents = _spread(deck, tmp_path, names)
    spread = statistics.stdev(currents) / statistics.mean(currents)
    # 200 samples know a standard deviation to about 5 %
    assert spread == pytest.approx(mismatch.rppd_sigma(PARAMS["rppd"], 1.0, 192.675, copies), rel=0.15)


def test_pmos_ratio_spread_of_100_kit_pairs_matches_the_estimate(tmp_path):
    # the feed source and the boost of the stack at about their gate and drain voltages
    count = 100
    lines = []
    for k in range(count):
        lines += [f"xs{k} d g s{k} s{k} sg13_hv_pmos w=20u l=2u ng=4 m=1",
                  f"vs{k} vdd s{k} 0",
                  f"xb{k} d g t{k} t{k} sg13_hv_pmos w=200u l=2u ng=40 m=1", f"vb{k} vdd t{k} 0"]
    names = [f"r{k}" for k in range(count)] + ["gm_id"]
    deck = "\n".join([
        "* hv PMOS ratio samples", *SAMPLES.lines(), ".option seed=7",
        f"vdd vdd 0 {TYPICAL.vdd:g}", "vg g 0 2.34", "vd d 0 1.3", *lines,
        ".control", "set num_threads=1", "op",
        *(f"let r{k} = i(vb{k}) / (10 * i(vs{k}))" for k in range(count)),
        *(f"print r{k}" for k in range(count)),
        "let gm_id = @n.xs0.nsg13_hv_pmos[gm] / abs(@n.xs0.nsg13_hv_pmos[ids])", "print gm_id",
        ".endc", ".end", ""])
    values = _spread(deck, tmp_path, names)
    ratios, gm_id = values[:-1], values[-1]
    spread = statistics.stdev(ratios) / statistics.mean(ratios)
    first = mismatch.mos_sigma(PARAMS["pmos"], 20.0, 2.0)
    second = mismatch.mos_sigma(PARAMS["pmos"], 200.0, 2.0)
    # 100 pairs know a standard deviation to about 7 %
    assert spread == pytest.approx(mismatch.ratio_sigma(first, second, gm_id), rel=0.2)


def test_degenerated_ratio_spread_of_100_kit_pairs_matches_the_estimate(tmp_path):
    # the same pairs with 1 V across rppd in their sources, the boost's as ten in parallel
    count = 100
    lines = []
    for k in range(count):
        lines += [f"xs{k} d g s{k} vdd sg13_hv_pmos w=20u l=2u ng=4 m=1",
                  f"xrs{k} vdd m{k} 0 rppd w=2u l=567.175u m=1 b=0", f"vs{k} m{k} s{k} 0",
                  f"xb{k} d g t{k} vdd sg13_hv_pmos w=200u l=2u ng=40 m=1",
                  f"xrb{k} vdd n{k} 0 rppd w=2u l=567.175u m=10 b=0", f"vb{k} n{k} t{k} 0"]
    names = [f"r{k}" for k in range(count)] + ["gm_id", "drop"]
    deck = "\n".join([
        "* degenerated hv PMOS ratio samples", *SAMPLES.lines(), ".option seed=7",
        f"vdd vdd 0 {TYPICAL.vdd:g}", "vg g 0 0.95", "vd d 0 1.3", *lines,
        ".control", "set num_threads=1", "op",
        *(f"let r{k} = i(vb{k}) / (10 * i(vs{k}))" for k in range(count)),
        *(f"print r{k}" for k in range(count)),
        "let gm_id = @n.xs0.nsg13_hv_pmos[gm] / abs(@n.xs0.nsg13_hv_pmos[ids])", "print gm_id",
        "let drop = v(vdd) - v(s0)", "print drop",
        ".endc", ".end", ""])
    values = _spread(deck, tmp_path, names)
    ratios, gm_id, drop = values[:-2], values[-2], values[-1]
    spread = statistics.stdev(ratios) / statistics.mean(ratios)
    first = mismatch.mos_sigma(PARAMS["pmos"], 20.0, 2.0)
    second = mismatch.mos_sigma(PARAMS["pmos"], 200.0, 2.0)
    resistors = (mismatch.rppd_sigma(PARAMS["rppd"], 2.0, 567.175), mismatch.rppd_sigma(PARAMS["rppd"], 2.0, 567.175, 10))
    assert 0.7 < drop < 1.3
    assert spread == pytest.approx(mismatch.ratio_sigma(first, second, gm_id, drop, resistors), rel=0.2)
