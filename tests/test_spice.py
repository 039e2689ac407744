import shutil
from pathlib import Path

import pytest

from kakrxsizer import spice

CASES = Path(__file__).parent / "cases"

SWEEP = """* five-point sweep of a divider
r1 a d 1k
r2 d 0 1k
va a 0 0
.control
set num_threads=1
save v(d)
dc va 0 0.4 0.1
write sweep.raw
.endc
.end
"""


# CORNERS

def test_corner_sections_follow_the_limits_file():
    known = spice.corners()
    assert list(known) == ["typical", "slow_cold", "fast_hot"]
    assert (known["typical"].mos, known["typical"].res, known["typical"].cap, known["typical"].temp) == \
        ("mos_tt", "res_typ", "cap_typ", 27)
    assert (known["slow_cold"].mos, known["slow_cold"].res, known["slow_cold"].cap, known["slow_cold"].temp) == \
        ("mos_ss", "res_wcs", "cap_wcs", 0)
    assert (known["fast_hot"].mos, known["fast_hot"].res, known["fast_hot"].cap, known["fast_hot"].temp) == \
        ("mos_ff", "res_bcs", "cap_bcs", 85)
    assert known["slow_cold"].lines() == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp 0"]


def test_corner_not_in_the_limits_file_fails():
    with pytest.raises(spice.SpiceError, match="'slow_hot' is not in tia.limits.toml .*typical, slow_cold, fast_hot"):
        spice.corner("slow_hot")


def test_missing_or_garbled_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="limits file not found"):
        spice.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"typical\"\ntemp = \n")
    with pytest.raises(spice.SpiceError, match="not valid TOML"):
        spice.corners(garbled)
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text("[[corner]]\nname = \"typical\"\nvdd = 3.3\n")
    with pytest.raises(spice.SpiceError, match="incomplete"):
        spice.corners(incomplete)
    entry = "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = {}\n"
    flag = tmp_path / "flag.toml"
    flag.write_text(entry.format("true"))
    with pytest.raises(spice.SpiceError, match="must be numbers"):
        spice.corners(flag)
    twice = tmp_path / "twice.toml"
    twice.write_text(entry.format(27) + entry.format(85))
    with pytest.raises(spice.SpiceError, match="'typical' is defined twice"):
        spice.corners(twice)


# KIT

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit 'nokit' is not one this tool simulates"):
        spice.kit_folder("nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(SWEEP, tmp_path, kit="nokit")


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="has no ngspice set-up"):
        spice.model_hash("ihp-sg13g2")


def test_model_hash_follows_each_model_file(tmp_path, monkeypatch):
    """A copy of the kit's MOS files under another PDK_ROOT, changed one file at a time."""
    kit = spice.kit_folder("ihp-sg13g2")
    copy = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    files = [path.relative_to(kit) for path in spice.mos_model_files("ihp-sg13g2")]
    for name in files:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / name, copy / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    original = spice.model_hash("ihp-sg13g2")
    assert spice.model_hash("ihp-sg13g2") == original
    assert spice.model_hash("ihp-sg13g2", "another grid") != original
    for name in files:
        before = (copy / name).read_bytes()
        (copy / name).write_bytes(before + b"\n")
        assert spice.model_hash("ihp-sg13g2") != original, name
        (copy / name).write_bytes(before)
    (copy / files[0]).unlink()
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.model_hash("ihp-sg13g2")


# RUNS

def test_run_reads_back_a_sweep(tmp_path):
    result = spice.run(SWEEP, tmp_path)
    assert (tmp_path / ".spiceinit").is_file()
    vectors = spice.read_raw(tmp_path / "sweep.raw", ["v(d)"], 5)
    assert vectors["v(d)"].tolist() == pytest.approx([0, 0.05, 0.1, 0.15, 0.2])
    assert "Note: No compatibility mode selected" in result.log


@pytest.mark.parametrize("line", ["", "set num_threads=16\n", "* set num_threads=1\n",
                                  "set num_threads=1\nset num_threads=8\n"])
def test_run_without_one_thread_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError, match="num_threads=1"):
        spice.run(SWEEP.replace("set num_threads=1\n", line), tmp_path)


def test_run_with_one_thread_outside_the_control_block_fails(tmp_path):
    deck = SWEEP.replace("set num_threads=1\n", "").replace(".control\n", "set num_threads=1\n.control\n")
    with pytest.raises(spice.SpiceError, match="in its control block"):
        spice.run(deck, tmp_path)


def test_run_with_an_unknown_device_fails(tmp_path):
    deck = SWEEP.replace("r2 d 0 1k", "xr d 0 no_such_cell")
    with pytest.raises(spice.SpiceError, match="deck.log"):
        spice.run(deck, tmp_path)


def test_run_with_a_floating_node_fails(tmp_path):
    deck = SWEEP.replace("r2 d 0 1k", "c2 d e 1p\nc3 e 0 1p\ni3 e 0 1u")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck, tmp_path)


@pytest.mark.parametrize("line", [
    "doAnalyses: iteration limit reached",
    "run simulation(s) aborted",
    "Error: (vd) Timestep too small",
    "Warning: singular matrix:  check node d",
    "Error: no such vector v(e)",
    "gmin stepping failed",
])
def test_log_that_reports_a_failed_run_fails(line):
    log = f"Circuit: * sweep\nDoing analysis at TEMP = 27.000000\n{line}\nNo. of Data Rows : 5\n"
    with pytest.raises(spice.SpiceError, match="deck.log: "):
        spice.check_log(log, "deck.log")


def test_log_of_a_clean_run_passes(tmp_path):
    result = spice.run(SWEEP, tmp_path)
    spice.check_log(result.log)


# FIGURES AND RAW FILES

def test_figures_are_parsed_and_missing_or_garbled_ones_fail():
    log = "flicker_exponent = 1.152000e+00\ncount = nan\nlabel = abc\n"
    assert spice.figures(log, ["flicker_exponent"]) == {"flicker_exponent": 1.152}
    with pytest.raises(spice.SpiceError, match="no figure gain"):
        spice.figures(log, ["gain"])
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.figures(log, ["count"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures(log, ["label"])
    with pytest.raises(spice.SpiceError, match="printed more than once"):
        spice.figures(log + "flicker_exponent = 1.0\n", ["flicker_exponent"])


def test_raw_file_with_fewer_points_than_the_sweep_fails(tmp_path):
    spice.run(SWEEP, tmp_path)
    with pytest.raises(spice.SpiceError, match="5 points where the sweep has 6"):
        spice.read_raw(tmp_path / "sweep.raw", ["v(d)"], 6)
    with pytest.raises(spice.SpiceError, match="no vector v\\(e\\)"):
        spice.read_raw(tmp_path / "sweep.raw", ["v(e)"], 5)


def test_truncated_raw_file_fails(tmp_path):
    spice.run(SWEEP, tmp_path)
    data = (tmp_path / "sweep.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-20])
    with pytest.raises(spice.SpiceError, match="cut.raw"):
        spice.read_raw(tmp_path / "cut.raw", ["v(d)"], 5)


@pytest.mark.parametrize("name", ["garbled.raw", "notraw.raw"])
def test_garbled_raw_file_fails(name):
    with pytest.raises(spice.SpiceError, match="unreadable raw file"):
        spice.read_raw(CASES / name, ["v(d)"], 4)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="raw file not found"):
        spice.read_raw(tmp_path / "sweep.raw", ["v(d)"], 5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.ngspice_version()
    monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", [str(tmp_path / "ngspice")])
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(SWEEP, tmp_path)


def test_complex_raw_file_fails(tmp_path):
    spice.run(SWEEP.replace("dc va 0 0.4 0.1", "ac lin 3 1k 3k").replace("va a 0 0", "va a 0 ac 1"), tmp_path)
    with pytest.raises(spice.SpiceError, match="complex"):
        spice.read_raw(tmp_path / "sweep.raw", ["v(d)"], 3)
