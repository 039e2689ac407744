import tomllib

import pytest

from conftest import ROOT, ngspice

SIZES = tomllib.loads((ROOT / "design" / "tia.toml").read_text())
BANK = SIZES["fb"]


# HAND CALCULATIONS FROM THE KIT'S MODEL CONSTANTS

def rppd_ohm(w, l, sheet=260.0):
    return sheet * l / (w + 0.006) + 35.0 / w


def cmim_pf(side, count):
    return count * (1.5e-3 * side * side + 4 * side * 40e-6)


def test_unit_resistor_by_hand():
    unit = BANK["unit"]
    assert rppd_ohm(unit["w"], unit["l"]) == pytest.approx(unit["r_ohm"], rel=1e-3)
    assert unit["r_ohm"] == pytest.approx(6250, rel=2e-3)


@pytest.mark.parametrize("branch", range(4))
def test_feedback_capacitor_by_hand(branch):
    cf = BANK["cf"]
    assert cf["side"][branch] <= 30.0
    assert cmim_pf(cf["side"][branch], cf["count"][branch]) == pytest.approx(cf["c_pf"][branch], rel=5e-3)


# SECOND SIMULATION IN NGSPICE

def test_unit_resistor_in_ngspice(tmp_path):
    unit = BANK["unit"]
    figures = ngspice(tmp_path, f"""* rppd unit at the typical corner
.lib cornerRES.lib res_typ
vtest a 0 1
xr a 0 0 rppd w={unit['w']}u l={unit['l']}u b=0 m=1
.control
set num_threads=1
op
let unit_ohm = 1/abs(i(vtest))
print unit_ohm
.endc
.end
""")
    assert figures["unit_ohm"] == pytest.approx(unit["r_ohm"], rel=2e-3)


def test_switch_resistance_at_slow_cold(tmp_path):
    """Largest on-resistance of the gate over the output swing, 1 mV across it."""
    nmos, pmos = BANK["switch"]["nmos"], BANK["switch"]["pmos"]
    low, high = BANK["swing"]
    figures = ngspice(tmp_path, f"""* transmission gate at slow_cold
.lib cornerMOShv.lib mos_ss
.temp 0
vdd vdd 0 3.3
vlevel level 0 1.3
vsense level a 1m
xn a vdd level2 0 sg13_hv_nmos w={nmos['w']}u l={nmos['l']}u ng={nmos['ng']}
xp a 0 level2 vdd sg13_hv_pmos w={pmos['w']}u l={pmos['l']}u ng={pmos['ng']}
vhold level2 level 0
.control
set num_threads=1
dc vlevel {low} {high} 0.02
let ron = 1m/abs(i(vsense))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
meas dc ron_vref find ron at={SIZES['amp']['vref']}
print ron_max ron_min
.endc
.end
""")
    assert 10 < figures["ron_min"] < figures["ron_max"] <= BANK["switch"]["ron_max_ohm"]
    # the sizing tool's figure from the tables, at out = vref
    assert BANK["switch"]["ron_vref_ohm"] == pytest.approx(figures["ron_vref"], rel=0.05)
