import math

import numpy as np
import pytest

from kakrxsizer import spice, tables
from kakrxsizer.lookup import RangeError, Table, TableError

AXES = {
    "l": np.array([0.5, 1.0, 2.0, 4.0, 8.0]),
    "vsb": np.array([0.0, 0.5, 1.0, 1.5]),
    "vds": np.array([0.0, 0.5, 1.0, 1.5, 2.0]),
    "vgs": np.round(np.arange(0, 61) * 0.025, 6),
}
STORED = ("id", "gm", "gds", "cgg", "cgd", "vth")


def synthetic(gm_id=None):
    """A table of known functions: an exponential current, and gm/ID as given."""
    l, vsb, vds, vgs = np.meshgrid(*AXES.values(), indexing="ij")
    current = 1e-12 * np.exp(vgs / 0.035) * (1 + 0.1 * vsb) / l
    profile = 1 / 0.035 if gm_id is None else gm_id(vgs)
    arrays = dict(AXES)
    arrays.update({
        "id": current,
        "gm": current * profile,
        "gds": 1e-6 + 0 * vgs,
        "cgg": 2e-15 * l + 0 * vgs,
        "cgd": 1e-16 * vds + 0 * vgs,
        "vth": 0.6 + 0.1 * vsb + 0 * vgs,
    })
    meta = {"device": "sg13_hv_nmos", "corner": "typical", "stored": list(STORED), "intensive": ["vth"]}
    return Table(arrays, meta, "synthetic")


# INTERPOLATION, BY HAND

def test_exponential_current_between_grid_points():
    table = synthetic()
    expected = 1e-12 * np.exp(0.5137 / 0.035) * (1 + 0.1 * 0.3129) / 1.37
    assert table("id", l=1.37, vds=1.2371, vsb=0.3129, vgs=0.5137) == pytest.approx(expected, rel=1e-3)
    assert table("gm_id", l=1.37, vds=1.2371, vsb=0.3129, vgs=0.5137) == pytest.approx(1 / 0.035, rel=1e-6)


def test_quantity_that_reaches_zero_is_interpolated_as_values():
    table = synthetic()
    assert table("cgd", l=1.0, vds=0.1234, vsb=0.0, vgs=0.3) == pytest.approx(1.234e-17, rel=1e-6)


def test_width_scales_every_stored_quantity_but_the_threshold():
    table = synthetic()
    bias = {"l": 2.0, "vds": 1.0, "vsb": 0.5, "vgs": 0.4}
    assert table("id", **bias, w=8.0) == pytest.approx(8.0 * table("id", **bias))
    assert table("cgg", **bias, w=8.0) == pytest.approx(32e-15)
    assert table("vth", **bias, w=8.0) == pytest.approx(0.65)
    assert table("gm_id", **bias) == table("gm_id", **bias, w=8.0)
    with pytest.raises(TableError, match="width"):
        table("id", **bias, w=0.0)


def test_derived_quantities_by_hand():
    table = synthetic()
    bias = {"l": 2.0, "vds": 1.0, "vsb": 0.0, "vgs": 0.5}
    current = 1e-12 * np.exp(0.5 / 0.035) / 2.0
    assert table("id_w", **bias) == pytest.approx(current, rel=1e-6)
    assert table("gm_gds", **bias) == pytest.approx(current / 0.035 / 1e-6, rel=1e-6)
    assert table("ft", **bias) == pytest.approx(current / 0.035 / (2 * np.pi * 4e-15), rel=1e-6)


# INVERSE: THE BIAS FOR A WANTED GM/ID

def bump(peak):
    return lambda vgs: 30 - 40 * (vgs - peak) ** 2


@pytest.mark.parametrize("peak, expected", [(0.3, 0.8), (0.9, 1.4)])
def test_inverse_takes_the_branch_above_the_peak(peak, expected):
    """A peak early in the sweep and one late: 20 1/V is reached on both sides of the
    late one, and the answer is the root above it."""
    table = synthetic(bump(peak))
    vgs = table.vgs_for(20.0, l=1.0, vds=1.0, vsb=0.0)
    assert vgs == pytest.approx(expected, abs=2e-4)
    assert table("gm_id", l=1.0, vds=1.0, vsb=0.0, gm_id=20.0) == pytest.approx(20.0, rel=1e-6)


def test_inverse_returns_vgs_and_current_density():
    table = synthetic(bump(0.3))
    vgs, id_w = table.bias_for(20.0, l=1.0, vds=1.0, vsb=0.0)
    assert vgs == pytest.approx(0.8, abs=2e-4)
    assert id_w == pytest.approx(1e-12 * np.exp(vgs / 0.035), rel=1e-3)


@pytest.mark.parametrize("wanted", [30.01, 30 - 40 * 0.45 ** 2 - 0.01])
def test_inverse_just_outside_the_reached_gm_id_fails(wanted):
    table = synthetic(bump(1.05))
    with pytest.raises(RangeError, match="1/V is outside what sg13_hv_nmos at typical"):
        table.vgs_for(wanted, l=1.0, vds=1.0, vsb=0.0)


def test_inverse_where_the_current_is_zero_fails():
    table = synthetic()
    table.values["id"][:, :, 0, :] = 0.0
    with pytest.raises(RangeError, match="not defined at VDS = 0"):
        table.vgs_for(20.0, l=1.0, vds=0.0, vsb=0.0)


def test_request_with_both_or_neither_bias_fails():
    table = synthetic()
    with pytest.raises(TableError, match="either vgs or gm_id"):
        table("gm", l=1.0, vds=1.0, vgs=0.5, gm_id=20.0)
    with pytest.raises(TableError, match="either vgs or gm_id"):
        table("gm", l=1.0, vds=1.0)
    with pytest.raises(TableError, match="no quantity 'gain'"):
        table("gain", l=1.0, vds=1.0, vgs=0.5)


# INVERSE: THE BIAS FOR A CURRENT DENSITY

def test_vgs_for_a_current_density_by_hand():
    table = synthetic()
    # 1e-12 exp(VGS / 0.035) (1 + 0.1 x 0.5) / 2 = 1e-7 A/um
    expected = 0.035 * math.log(1e-7 * 2 / (1e-12 * 1.05))
    assert table.vgs_at(1e-7, l=2.0, vds=1.0, vsb=0.5) == pytest.approx(expected, abs=1e-4)


def test_vgs_for_a_current_density_of_a_built_table_round_trips(gmid_table):
    table = gmid_table("sg13_hv_pmos", "fast_hot")
    vgs = table.vgs_at(2e-6, l=1.0, vds=0.45, vsb=0.3)
    assert table("id_w", l=1.0, vds=0.45, vsb=0.3, vgs=vgs) == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("density", [0.99e-10, "top", float("nan")])
def test_current_density_just_outside_the_table_fails(density):
    table = synthetic()
    top = table("id", l=1.0, vds=1.0, vsb=0.0, vgs=AXES["vgs"][-1])
    density = top * 1.001 if density == "top" else density
    with pytest.raises(RangeError):
        table.vgs_at(density, l=1.0, vds=1.0, vsb=0.0)


# RANGE EDGES OF THE BUILT TABLES

EDGES = {
    "sg13_hv_nmos": {"l": (0.45, 8.0), "vsb": (0.0, 2.0), "vds": (0.0, 3.3), "vgs": (0.0, 3.3)},
    "sg13_hv_pmos": {"l": (0.4, 8.0), "vsb": (0.0, 2.0), "vds": (0.0, 3.3), "vgs": (0.0, 3.3)},
}
MIDDLE = {"l": 1.0, "vsb": 0.5, "vds": 1.5, "vgs": 1.2}


@pytest.mark.parametrize("side", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("axis", ["l", "vsb", "vds", "vgs"])
@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_lookup_at_and_just_past_each_edge(gmid_table, device, axis, side):
    table = gmid_table(device, "typical")
    edge = EDGES[device][axis][side]
    bias = dict(MIDDLE, **{axis: edge})
    assert np.isfinite(table("gds", **bias))
    bias[axis] = edge + (1e-3 if side else -1e-3)
    low, high = EDGES[device][axis]
    with pytest.raises(RangeError, match=f"{axis} = .* is outside the table of {device} at typical "
                                         f"\\({low:g} to {high:g} "):
        table("gds", **bias)


# MISSING AND GARBLED TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table of sg13_hv_nmos at typical .*run make tables"):
        tables.load("sg13_hv_nmos", "typical", folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tables.table_path(tmp_path, "sg13_hv_pmos", "fast_hot", tables.table_key(spice.corner("fast_hot")))
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="unreadable table"):
        tables.load("sg13_hv_pmos", "fast_hot", folder=tmp_path)


def test_table_with_a_missing_quantity_fails():
    arrays = dict(AXES)
    meta = {"device": "sg13_hv_nmos", "corner": "typical", "stored": ["id"], "intensive": []}
    with pytest.raises(TableError, match="no id in the table"):
        Table(arrays, meta)


def test_table_with_a_wrong_shape_or_no_finite_value_fails():
    table = synthetic()
    arrays = dict(AXES, **table.values)
    arrays["gm"] = arrays["gm"][:, :, :, :-1]
    with pytest.raises(TableError, match="gm has shape"):
        Table(arrays, table.meta)
    arrays = dict(AXES, **table.values)
    arrays["gds"] = arrays["gds"].copy()
    arrays["gds"][0, 0, 0, 0] = np.nan
    with pytest.raises(TableError, match="gds has values that are not finite"):
        Table(arrays, table.meta)


def test_unknown_device_corner_or_kit_fails(tmp_path):
    with pytest.raises(TableError, match="device 'sg13_lv_nmos' has no table"):
        tables.load("sg13_lv_nmos", "typical", folder=tmp_path)
    with pytest.raises(spice.SpiceError, match="'slow_hot' is not in"):
        tables.load("sg13_hv_nmos", "slow_hot", folder=tmp_path)
    with pytest.raises(spice.SpiceError, match="kit 'nokit'"):
        tables.load("sg13_hv_nmos", "typical", folder=tmp_path, kit="nokit")
