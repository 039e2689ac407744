from concurrent.futures import Future

import numpy as np
import pytest

from conftest import ngspice
from kakrxsizer import cli, spice, tables
from kakrxsizer.lookup import RangeError, TableError

CORNERS = ("typical", "slow_cold", "fast_hot")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# Sections and temperatures written out from the limits file, so that a swapped
# mapping in kakrxsizer.spice shows up as a disagreement with the table.
SECTIONS = {"typical": ("mos_tt", 27), "slow_cold": ("mos_ss", 0), "fast_hot": ("mos_ff", 85)}

# Unrounded biases between the table's grid points (VSG, VSD, VBS for the PMOS)
POINTS = {
    "sg13_hv_nmos": {"l": 1.0, "vgs": 0.8137, "vds": 1.2371, "vsb": 0.3129},
    "sg13_hv_pmos": {"l": 0.5, "vgs": 1.0913, "vds": 1.4633, "vsb": 0.4417},
}

BOLTZMANN_OVER_Q = 8.617333e-5


def device_lines(device, bias, w=tables.WIDTH, ng=tables.FINGERS):
    sign = 1 if device == "sg13_hv_nmos" else -1
    return f"""vd d 0 {sign * bias['vds']}
vg g 0 dc {sign * bias['vgs']}
vb b 0 {-sign * bias['vsb']}
xm d g 0 b {device} w={w}u l={bias['l']}u ng={ng}"""


def operating_point(folder, device, corner, bias, w=tables.WIDTH, ng=tables.FINGERS):
    section, temp = SECTIONS[corner]
    probe = f"@n.xm.n{device}"
    return ngspice(folder, f"""* operating point of {device} at {corner}
.lib cornerMOShv.lib {section}
.temp {temp}
{device_lines(device, bias, w, ng)}
.control
set num_threads=1
op
let id = {probe}[ids]
let gm = {probe}[gm]
let gds = {probe}[gds]
let cgg = {probe}[cgg] + {probe}[cgsol] + {probe}[cgdol]
print id gm gds cgg
.endc
.end
""")


# HAND CHECK AGAINST A SEPARATE OPERATING POINT

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_lookup_agrees_with_an_operating_point(tmp_path, gmid_table, device, corner):
    bias = POINTS[device]
    figures = operating_point(tmp_path, device, corner, bias)
    table = gmid_table(device, corner)
    for name in ("id", "gm", "cgg"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[name], rel=0.02), name


# PMOS bias where the table holds gm <= 0 at low VSG, so the inverse must decide
# between logarithms and values exactly as a point lookup does.
@pytest.mark.parametrize("wanted", [8.0, 15.38, 20.0, 28.0])
def test_inverse_agrees_with_an_operating_point(tmp_path, gmid_table, wanted):
    bias = {"l": 1.605, "vds": 2.0827, "vsb": 1.5544}
    table = gmid_table("sg13_hv_pmos", "typical")
    vgs = table.vgs_for(wanted, **bias)
    assert table("gm_id", **bias, vgs=vgs) == pytest.approx(wanted, rel=1e-6)
    figures = operating_point(tmp_path, "sg13_hv_pmos", "typical", dict(bias, vgs=vgs))
    assert figures["gm"] / figures["id"] == pytest.approx(wanted, rel=0.02)


# Deep in weak inversion at high VSD the PMOS table holds gm of 0 or below, where the
# ratio of a combined gm to a combined current can show gm/ID far above 1/(kT/q).
@pytest.mark.parametrize("corner, bias, wanted", [
    ("typical", {"l": 1.3929, "vds": 0.36407, "vsb": 1.91134}, 30.776),
    ("slow_cold", {"l": 1.8168, "vds": 0.825, "vsb": 1.844}, 60.0),
])
def test_inverse_beyond_the_weak_inversion_limit_fails(gmid_table, corner, bias, wanted):
    table = gmid_table("sg13_hv_pmos", corner)
    with pytest.raises(RangeError, match="is outside what sg13_hv_pmos"):
        table.vgs_for(wanted, **bias)
    limit = 1 / (BOLTZMANN_OVER_Q * (SECTIONS[corner][1] + 273.15))
    vgs = table.vgs_for(0.6 * limit, **bias)
    assert table("gm_id", **bias, vgs=vgs) == pytest.approx(0.6 * limit, rel=1e-6)


# Windows that reach down to VDS = 0, where the current and gm are 0. In weak inversion
# a lookup that combines such a window as values on every axis is 7% to 12% low.
@pytest.mark.parametrize("device, corner, vgs", [
    ("sg13_hv_nmos", "typical", 0.625), ("sg13_hv_nmos", "typical", 0.725), ("sg13_hv_nmos", "typical", 1.225),
    ("sg13_hv_pmos", "slow_cold", 0.725), ("sg13_hv_pmos", "slow_cold", 0.825), ("sg13_hv_pmos", "slow_cold", 1.425),
])
@pytest.mark.parametrize("vds", [0.008, 0.02])
def test_lookup_next_to_zero_vds(tmp_path, gmid_table, device, corner, vgs, vds):
    bias = {"l": 0.55, "vsb": 0.3, "vds": vds, "vgs": vgs}
    figures = operating_point(tmp_path, device, corner, bias)
    table = gmid_table(device, corner)
    for name in ("id", "gm", "gds"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[name], rel=0.02), name


@pytest.mark.parametrize("vgs", [0.5637, 0.6137])
def test_lookup_near_zero_vds(tmp_path, gmid_table, vgs):
    bias = {"l": 0.5, "vsb": 0.0, "vds": 0.03, "vgs": vgs}
    figures = operating_point(tmp_path, "sg13_hv_nmos", "typical", bias)
    table = gmid_table("sg13_hv_nmos", "typical")
    for name in ("id", "gm", "gds"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[name], rel=0.02), name


def test_inverse_near_zero_vds(gmid_table):
    table = gmid_table("sg13_hv_nmos", "slow_cold")
    bias = {"l": 0.561, "vds": 0.0148, "vsb": 1.9383}
    vgs = table.vgs_for(16.96, **bias)
    assert table("gm_id", **bias, vgs=vgs) == pytest.approx(16.96, rel=1e-6)


@pytest.mark.parametrize("device", DEVICES)
def test_every_stored_quantity_agrees_with_an_operating_point(tmp_path, gmid_table, device):
    bias = POINTS[device]
    probe = f"@n.xm.n{device}"
    figures = ngspice(tmp_path, f"""* operating point of {device} at typical
.lib cornerMOShv.lib mos_tt
{device_lines(device, bias)}
.control
set num_threads=1
op
let gds = {probe}[gds]
let gmb = {probe}[gmb]
let vth = {probe}[vth]
let cgs = {probe}[cgs] + {probe}[cgsol]
let cgd = {probe}[cgd] + {probe}[cgdol]
let cdd = {probe}[cdd] + {probe}[cgdol] + {probe}[cjd]
let sth = {probe}[sid]
print gds gmb vth cgs cgd cdd sth
.endc
.end
""")
    table = gmid_table(device, "typical")
    for name in ("gds", "gmb", "cgs", "cgd", "cdd", "sth"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[name], rel=0.02), name
    assert table("vth", **bias, w=tables.WIDTH) == pytest.approx(figures["vth"], rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_capacitances_agree_with_an_ac_run(tmp_path, gmid_table, device):
    """The table adds the overlap and junction parts to PSP's intrinsic capacitances; an AC
    run sees the terminals. The gate is driven for cgg, the drain for cgd and cdd."""
    bias = POINTS[device]
    figures = ngspice(tmp_path, f"""* terminal capacitances of {device} from the AC currents at 1 MHz
.lib cornerMOShv.lib mos_tt
{device_lines(device, bias)}
.control
set num_threads=1
alter vg ac = 1
ac lin 1 1e6 1e6
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgg_ac
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cgd_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
let cdd_ac = abs(imag(i(vd))) / (2 * pi * 1e6)
print cgd_ac cdd_ac
.endc
.end
""")
    table = gmid_table(device, "typical")
    for name in ("cgg", "cgd", "cdd"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[f"{name}_ac"], rel=0.02), name


@pytest.mark.parametrize("device", DEVICES)
def test_noise_densities_agree_with_a_noise_run(tmp_path, gmid_table, device):
    """Drain current noise from .noise, read as a voltage across 1 Ohm of a CCVS."""
    bias = POINTS[device]
    lines = device_lines(device, bias).replace("xm d g", "xm dd g")
    figures = ngspice(tmp_path, f"""* drain current noise of {device}
.lib cornerMOShv.lib mos_tt
{lines}
vsense dd d 0
hout out 0 vsense 1
rout out 0 1e12
.control
set num_threads=1
alter vg ac = 1
noise v(out) vg lin 2 1e5 2e6
setplot noise1
let low = onoise_spectrum[0] * onoise_spectrum[0]
let high = onoise_spectrum[1] * onoise_spectrum[1]
print low high
.endc
.end
""")
    table = gmid_table(device, "typical")
    thermal = table("sth", **bias, w=tables.WIDTH)
    assert thermal + table("sfl_100k", **bias, w=tables.WIDTH) == pytest.approx(figures["low"], rel=0.03)
    assert thermal + table("sfl_2meg", **bias, w=tables.WIDTH) == pytest.approx(figures["high"], rel=0.03)


@pytest.mark.parametrize("device", DEVICES)
def test_width_scaling_at_another_width(tmp_path, gmid_table, device):
    """Eight fingers of 5 um against the table's four."""
    bias = POINTS[device]
    figures = operating_point(tmp_path, device, "typical", bias, w=40.0, ng=8)
    table = gmid_table(device, "typical")
    for name in ("id", "gm", "cgg"):
        assert table(name, **bias, w=40.0) == pytest.approx(figures[name], rel=0.02), name


# The hv narrow-width effect moves the current by more than 2% at a finger width
# other than the table's 5 um. The failing cases are listed misses in signoff/pending.
MISS = pytest.mark.xfail(strict=True, reason="listed as misses:tables:finger_width_* in signoff/pending")


@pytest.mark.parametrize("device, w, ng", [
    pytest.param("sg13_hv_nmos", 20.0, 2, marks=MISS, id="nmos-10um_fingers"),
    pytest.param("sg13_hv_nmos", 2.0, 1, marks=MISS, id="nmos-2um_finger"),
    pytest.param("sg13_hv_pmos", 20.0, 2, id="pmos-10um_fingers"),
    pytest.param("sg13_hv_pmos", 2.0, 1, marks=MISS, id="pmos-2um_finger"),
])
def test_width_scaling_at_another_finger_width(tmp_path, gmid_table, device, w, ng):
    bias = POINTS[device]
    figures = operating_point(tmp_path, device, "typical", bias, w=w, ng=ng)
    table = gmid_table(device, "typical")
    for name in ("id", "gm"):
        assert table(name, **bias, w=w) == pytest.approx(figures[name], rel=0.02), name


# Biases between table lengths where study/table_accuracy found a lookup more than 2%
# off, on this grid or on an earlier, coarser one. Those still past 2% are listed misses.
BETWEEN = pytest.mark.xfail(strict=True, reason="listed as misses:tables:between_lengths_* in signoff/pending")


@pytest.mark.parametrize("device, corner, bias", [
    pytest.param("sg13_hv_nmos", "slow_cold", {"l": 6.967, "vgs": 1.4807, "vds": 0.0428, "vsb": 0.8704},
                 id="nmos-long-triode"),
    pytest.param("sg13_hv_pmos", "typical", {"l": 6.429, "vgs": 1.5531, "vds": 0.058, "vsb": 0.6654},
                 id="pmos-long-triode"),
    pytest.param("sg13_hv_pmos", "typical", {"l": 0.432, "vgs": 1.818, "vds": 1.7367, "vsb": 0.1369},
                 id="pmos-short-saturated"),
    pytest.param("sg13_hv_pmos", "typical", {"l": 0.42, "vgs": 1.6032, "vds": 1.1368, "vsb": 0.8417},
                 id="pmos-short-saturated-2"),
    pytest.param("sg13_hv_pmos", "slow_cold", {"l": 0.438, "vgs": 1.8079, "vds": 1.9459, "vsb": 0.1387},
                 id="pmos-short-saturated-cold"),
    pytest.param("sg13_hv_nmos", "fast_hot", {"l": 5.795, "vgs": 0.5719, "vds": 0.1697, "vsb": 0.0656},
                 id="nmos-long-knee"),
    pytest.param("sg13_hv_pmos", "typical", {"l": 0.478, "vgs": 2.4071, "vds": 1.7558, "vsb": 0.6411},
                 marks=BETWEEN, id="pmos-short-strong"),
    pytest.param("sg13_hv_nmos", "slow_cold", {"l": 0.66, "vgs": 0.6589, "vds": 2.3214, "vsb": 0.0988},
                 marks=BETWEEN, id="nmos-rolloff-moderate"),
    pytest.param("sg13_hv_pmos", "slow_cold", {"l": 0.474, "vgs": 1.7606, "vds": 1.2025, "vsb": 0.7279},
                 marks=BETWEEN, id="pmos-short-saturated-cold-2"),
])
def test_lookup_between_table_lengths(tmp_path, gmid_table, device, corner, bias):
    figures = operating_point(tmp_path, device, corner, bias)
    table = gmid_table(device, corner)
    for name in ("id", "gm", "gds"):
        assert table(name, **bias, w=tables.WIDTH) == pytest.approx(figures[name], rel=0.02), name


# PHYSICS

def peak_gm_id(table, l=1.0, vds=1.65, vsb=0.0):
    profile = np.array([table("gm_id", l=l, vds=vds, vsb=vsb, vgs=vgs) for vgs in table.axes["vgs"]])
    return profile, int(np.argmax(profile))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_approaches_the_weak_inversion_limit_and_falls(gmid_table, device, corner):
    table = gmid_table(device, corner)
    profile, peak = peak_gm_id(table)
    thermal_voltage = BOLTZMANN_OVER_Q * (SECTIONS[corner][1] + 273.15)
    slope_factor = 1 / (profile[peak] * thermal_voltage)
    assert 1.05 < slope_factor < 1.8
    assert table.axes["vgs"][peak] < 0.6
    above = table.axes["vgs"] > table.axes["vgs"][peak] + 0.1
    assert np.all(np.diff(profile[above]) < 0)
    assert profile[-1] < 0.15 * profile[peak]


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_gm_id_falls_with_temperature(gmid_table, device):
    peaks = [peak_gm_id(gmid_table(device, corner)) for corner in ("slow_cold", "typical", "fast_hot")]
    values = [profile[index] for profile, index in peaks]
    assert values[0] > values[1] > values[2]


@pytest.mark.parametrize("length", [0.5, 1.0, 4.0])
@pytest.mark.parametrize("vgs", [0.9, 1.2])
@pytest.mark.parametrize("device", DEVICES)
def test_slow_cold_gives_less_current_than_fast_hot(gmid_table, device, vgs, length):
    """Near threshold the process and the temperature move the current the same way, so a
    swap of the ss and ff sections between slow_cold and fast_hot reverses the order."""
    current = [gmid_table(device, corner)("id", l=length, vds=1.65, vsb=0.0, vgs=vgs)
               for corner in ("slow_cold", "typical", "fast_hot")]
    assert current[0] < current[1] < current[2]


# STORAGE

class Finished:
    """An executor that returns flat planes at once, in place of ngspice sweeps."""

    def __init__(self):
        self.calls = []

    def submit(self, function, device, corner, length, *rest):
        self.calls.append((device, corner, length))
        future = Future()
        shape = (tables.VSB.size, tables.VDS.size, tables.VGS.size)
        future.set_result({name: np.full(shape, length) for name in tables.STORED})
        return future

    def shutdown(self, **options):
        pass


def names(folder):
    return sorted(path.name for path in folder.glob("*.npz"))


def test_tables_are_rebuilt_when_the_model_hash_changes(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "model_hash", lambda kit=tables.KIT: "a" * 64)
    sweeps = sum(len(device.lengths) for device in tables.DEVICES.values())
    executor = Finished()
    first = tables.build(["typical"], folder=tmp_path, executor=executor, progress=lambda line: None)
    key = tables.table_key(spice.corner("typical"))[:16]
    assert [path.name for path in first] == [f"typical-sg13_hv_nmos-{key}.npz", f"typical-sg13_hv_pmos-{key}.npz"]
    assert len(executor.calls) == sweeps

    lines = []
    tables.build(["typical"], folder=tmp_path, executor=executor, progress=lines.append)
    assert len(executor.calls) == sweeps
    assert lines == ["tables: typical sg13_hv_nmos is up to date", "tables: typical sg13_hv_pmos is up to date"]

    monkeypatch.setattr(tables, "model_hash", lambda kit=tables.KIT: "b" * 64)
    with pytest.raises(TableError, match="run make tables"):
        tables.load("sg13_hv_nmos", "typical", folder=tmp_path)
    tables.build(["typical"], folder=tmp_path, executor=executor, progress=lambda line: None)
    assert len(executor.calls) == 2 * sweeps
    key = tables.table_key(spice.corner("typical"))[:16]
    assert names(tmp_path) == [f"typical-sg13_hv_nmos-{key}.npz", f"typical-sg13_hv_pmos-{key}.npz"]
    table = tables.load("sg13_hv_pmos", "typical", folder=tmp_path)
    assert table.axes["l"].tolist() == list(tables.DEVICES["sg13_hv_pmos"].lengths)
    assert table.values["gm"][6, 0, 0, 0] == pytest.approx(1.0)


def test_tables_are_rebuilt_when_a_corner_changes(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "model_hash", lambda kit=tables.KIT: "a" * 64)
    executor = Finished()
    tables.build(["slow_cold"], folder=tmp_path, executor=executor, progress=lambda line: None)
    before = names(tmp_path)

    limits = tmp_path / "limits.toml"
    limits.write_text(spice.LIMITS.read_text().replace("temp = 0\n", "temp = -40\n"))
    assert spice.corner("slow_cold", limits).temp == -40
    with pytest.raises(TableError, match="run make tables"):
        tables.load("sg13_hv_nmos", "slow_cold", folder=tmp_path, limits=limits)
    tables.build(["slow_cold"], folder=tmp_path, executor=executor, limits=limits, progress=lambda line: None)
    after = names(tmp_path)
    assert len(after) == 2 and not set(after) & set(before)
    assert tables.load("sg13_hv_nmos", "slow_cold", folder=tmp_path, limits=limits).meta["temp"] == -40

    # the MOS tables do not depend on the supply or the resistor and capacitor sections
    other = tmp_path / "other.toml"
    other.write_text(spice.LIMITS.read_text().replace('res = "wcs"', 'res = "typ"').replace("vdd = 3.3", "vdd = 3.0"))
    assert spice.corner("slow_cold", other).res == "res_typ"
    assert tables.table_key(spice.corner("slow_cold", other)) == tables.table_key(spice.corner("slow_cold"))


def test_build_of_a_corner_not_in_the_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="slow_hot"):
        tables.build(["slow_hot"], folder=tmp_path, executor=Finished())


def test_build_with_no_workers_fails(tmp_path):
    with pytest.raises(TableError, match="workers"):
        tables.build(["typical"], folder=tmp_path, workers=0)


def test_command_with_a_corner_not_in_the_limits_file_fails(tmp_path, capsys):
    assert cli.main(["tables", "--corner", "slow_hot", "--tables", str(tmp_path)]) == 1
    assert "'slow_hot' is not in tia.limits.toml" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_chart_is_written(tmp_path, gmid_table):
    path = tables.chart(gmid_table("sg13_hv_nmos", "typical"), tmp_path)
    assert path.name == "gmid-sg13_hv_nmos-typical.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
