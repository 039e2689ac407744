import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import ROOT, ngspice
from kakrxsizer import spice

CASES = ROOT / "tests" / "cases" / "fingers"
CORNERS = spice.corners()

spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "xX"]


def words(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


def test_parallel_fingers_become_one_device_with_their_sums():
    merged, count, left = fingers.merge((CASES / "parallel.spice").read_text())
    assert (count, left) == (6, 3)
    nets, values = words(devices(merged)[0])
    assert nets == ["X0", "d", "g", "s", "vss", "sg13_hv_nmos"]
    assert values["ng"] == "4"
    assert float(values["w"]) == pytest.approx(20e-6)
    assert float(values["l"]) == pytest.approx(1e-6)
    # X2 has its ends swapped, so its source figures are the drain's here
    assert float(values["ad"]) == pytest.approx(5.3e-12)
    assert float(values["as"]) == pytest.approx(3.8e-12)
    assert float(values["pd"]) == pytest.approx(32.12e-6)
    assert float(values["ps"]) == pytest.approx(21.52e-6)


def test_fingers_of_another_length_or_width_stay_apart():
    merged, _, _ = fingers.merge((CASES / "parallel.spice").read_text())
    by_name = {words(line)[0][0]: words(line)[1] for line in devices(merged) if "sg13_hv" in line}
    assert set(by_name) == {"X0", "X3", "X4"}
    assert by_name["X3"]["ng"] == "1" and float(by_name["X3"]["l"]) == pytest.approx(0.5e-6)
    assert by_name["X4"]["ng"] == "1" and float(by_name["X4"]["w"]) == pytest.approx(2e-6)


@pytest.mark.parametrize("changed", ["gate", "bulk"])
def test_fingers_on_another_gate_or_bulk_stay_apart(changed):
    line = "X1 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0"
    other = line.replace("X1", "X2").replace(" g s vss ", " g2 s vss " if changed == "gate" else " g s sub ")
    _, count, left = fingers.merge("\n".join([".subckt one d g s vss", line, other, ".ends one"]))
    assert (count, left) == (2, 2)


def test_other_lines_stay_as_they_were_and_in_order():
    merged, _, _ = fingers.merge((CASES / "parallel.spice").read_text())
    lines = merged.splitlines()
    assert "R0 g vss 1e15" in lines
    assert "X6 g vss vss rppd l=10u w=0.5u" in lines
    assert lines.index("R0 g vss 1e15") < lines.index("X6 g vss vss rppd l=10u w=0.5u") < lines.index("Cw0 d g 1.5e-15")
    assert lines[-1] == ".ends pair"


def test_a_continued_finger_is_read_whole():
    merged, count, left = fingers.merge((CASES / "continued.spice").read_text())
    assert (count, left) == (2, 1)
    assert words(devices(merged)[0])[1]["ng"] == "2"


@pytest.mark.parametrize("case, message", [("garbled", "is not a number"), ("no_width", "has no w"),
                                           ("fingered", "already has 2 fingers")])
def test_a_garbled_finger_fails(case, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.merge((CASES / f"{case}.spice").read_text(), case)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_a_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "not found" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_with_no_finger_fails(tmp_path):
    result = run(CASES / "no_mos.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "no MOS finger" in result.stderr
    result = run("--nets", "x.*", CASES / "parallel.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "no MOS finger" in result.stderr


@pytest.mark.parametrize("arguments, message", [(["--nets"], "needs a regular expression"),
                                                (["--nets", "(", "a", "b"], "missing \\)"),
                                                (["only.spice"], "Run as")])
def test_a_garbled_command_fails(tmp_path, arguments, message):
    result = run(*arguments)
    assert result.returncode != 0 and re.search(message, result.stderr), result.stderr


def test_only_fingers_on_the_nets_given_are_merged():
    # the drain of X0, X1, X2 and X5 is d, which the expression leaves out
    merged, count, left = fingers.merge((CASES / "parallel.spice").read_text(), nets=re.compile("g|s|vss"))
    assert (count, left) == (0, 0)
    assert len([line for line in devices(merged) if "sg13_hv" in line]) == 6
    merged, count, left = fingers.merge((CASES / "parallel.spice").read_text(), nets=re.compile("[dgs]|vss"))
    assert (count, left) == (6, 3)


def test_the_written_netlist_says_what_wrote_it(tmp_path):
    result = run(CASES / "parallel.spice", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    first = (tmp_path / "out.spice").read_text().splitlines()[0]
    assert first.startswith("* Written by layout/fingers.py") and "6 MOS fingers merged into 3 devices" in first
    result = run("--nets", "[dgs]|vss", CASES / "parallel.spice", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "6 MOS fingers on nets [dgs]|vss merged" in (tmp_path / "out.spice").read_text().splitlines()[0]


def test_the_merged_device_draws_the_current_of_its_fingers(tmp_path):
    """Second simulation: the drain current of the case's fingers, as extracted and as merged,
    in saturation and in the linear region, at typical."""
    corner = CORNERS["typical"]
    merged, _, _ = fingers.merge((CASES / "parallel.spice").read_text())
    (tmp_path / "apart.spice").write_text((CASES / "parallel.spice").read_text())
    (tmp_path / "merged.spice").write_text(merged.replace(".subckt pair", ".subckt joined").replace(
        ".ends pair", ".ends joined"))
    deck = "\n".join([
        "fingers apart and merged", *corner.lines(),
        f".include {tmp_path / 'apart.spice'}", f".include {tmp_path / 'merged.spice'}",
        "vg g 0 1.2", "vsa sa 0 3.0", "vsb sb 0 3.0", "vla la 0 0.1", "vlb lb 0 0.1",
        "xsa sa g 0 0 pair", "xsb sb g 0 0 joined", "xla la g 0 0 pair", "xlb lb g 0 0 joined",
        ".control", "op", "let sat = i(vsa) / i(vsb)", "let lin = i(vla) / i(vlb)", "print sat lin",
        ".endc", ".end"])
    figures = ngspice(tmp_path, deck)
    # 0.04% apart in saturation at typical, where the model spreads the merged width over
    # its fingers
    assert figures["sat"] == pytest.approx(1.0, abs=1e-3)
    assert figures["lin"] == pytest.approx(1.0, abs=1e-3)


def test_the_merged_tia_keeps_every_capacitor_resistor_and_width():
    """The built extraction of tia against its merged netlist: the same wiring capacitors and
    rppd segments line for line, and for each model, length and set of nets the same summed
    width and junction figures."""
    extracted = (ROOT / "build" / "extracted" / "tia.spice").read_text()
    merged = (ROOT / "build" / "extracted" / "tia.merged.spice").read_text()

    def others(text):
        return sorted(line for line in text.splitlines()
                      if line[:1] in "cCrR" or (line[:1] in "xX" and "sg13_hv_" not in line))

    def sums(text):
        totals = {}
        for line in devices(text):
            if "sg13_hv_" not in line:
                continue
            (_, drain, gate, source, bulk, model), values = words(line)
            key = (model, gate, bulk, tuple(sorted((drain, source))), round(fingers.number(values["l"], "l") * 1e9))
            entry = totals.setdefault(key, [0.0, 0.0])
            entry[0] += fingers.number(values["w"], "w")
            entry[1] += fingers.number(values["ad"], "ad") + fingers.number(values["as"], "as")
        return {key: [round(value * 1e15) for value in entry] for key, entry in totals.items()}

    assert others(extracted) == others(merged)
    assert sum(1 for line in others(extracted) if line[:1] in "cC") > 3000
    assert sums(extracted) == sums(merged)
    assert len(devices(merged)) < len(devices(extracted)) / 2
