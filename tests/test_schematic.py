import re

import pytest

from conftest import make
from kakrxsizer import design, views, xschem


def attributes(text, name):
    for _, pairs, _ in xschem.instances(text):
        values = dict(pairs)
        if values.get("name") == name:
            return values
    raise AssertionError(f"no instance {name}")


# SIZES REACH BOTH VIEWS

def test_changed_size_reaches_schematic_and_layout_input(project):
    sizes = project / "design" / "tia.toml"
    patched = sizes.read_text().replace("l = 24.045", "l = 30.5").replace("w = 96.0", "w = 104.0")
    sizes.write_text(patched)

    result = make(project, "schematic")
    assert result.returncode == 0, result.stderr

    schematic = (project / "xschem" / "tia_fb.sch").read_text()
    assert attributes(schematic, "R3_7")["l"] == "30.5u"
    assert attributes(schematic, "RD0")["l"] == "30.5u"
    assert attributes(schematic, "MP2")["w"] == "104u"
    assert attributes(schematic, "MN2")["w"] == "24u"
    layout = (project / "build" / "layout" / "tia_fb.params.tcl").read_text()
    assert "set unit_l 30.5\n" in layout
    assert "set sw_pmos {w 104.0 l 0.4 ng 8}\n" in layout

    # no re-sizing: the design file is left as patched, and a second run changes nothing
    assert sizes.read_text() == patched
    result = make(project, "schematic")
    assert "schematic unchanged" in result.stdout
    assert (project / "xschem" / "tia_fb.sch").read_text() == schematic


def test_missing_design_file_stops_make(project):
    (project / "design" / "tia.toml").unlink()
    result = make(project, "schematic")
    assert result.returncode != 0
    assert "design file not found" in result.stderr


def test_garbled_design_file_stops_make(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(sizes.read_text().replace("[fb.cf]", "[fb.cf"))
    result = make(project, "schematic")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


def test_size_of_wrong_type_stops_make(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(sizes.read_text().replace("w = 1.0", 'w = "1.0"'))
    before = (project / "xschem" / "tia_fb.sch").read_text()
    result = make(project, "schematic")
    assert result.returncode != 0
    assert "fb.unit.w must be a number" in result.stderr
    assert (project / "xschem" / "tia_fb.sch").read_text() == before


# WRITER

def test_negative_capacitor_side_is_refused(tmp_path):
    sizes = tmp_path / "tia.toml"
    text = design_path().read_text().replace("side = [", "side = [-", 1)
    sizes.write_text(text)
    with pytest.raises(design.DesignError, match=r"fb.cf.side\[0\] must be above 0"):
        design.feedback_bank(design.load(sizes), str(sizes))


def test_fractional_finger_count_is_refused(tmp_path):
    sizes = tmp_path / "tia.toml"
    text = design_path().read_text().replace("w = 24.0, l = 0.45, ng = 4", "w = 24.0, l = 0.45, ng = 4.5")
    sizes.write_text(text)
    with pytest.raises(design.DesignError, match=r"fb.switch.nmos.ng must be a whole number"):
        design.feedback_bank(design.load(sizes), str(sizes))


def test_wrong_kit_is_refused(tmp_path):
    sizes = tmp_path / "tia.toml"
    sizes.write_text('kit = "nokit"\n')
    with pytest.raises(design.DesignError, match="kit 'nokit'"):
        design.load(sizes)


def test_unsized_kit_device_is_refused(tmp_path):
    schematic = tmp_path / "cell.sch"
    schematic.write_text(
        "v {xschem version=3.4.7 file_version=1.2}\n"
        "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=2u model=rppd}\n"
        "C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C9 w=5u l=5u m=1}\n")
    with pytest.raises(design.DesignError, match="kit device C9 has no size"):
        xschem.write_parameters(schematic, {"R1": {"l": "3u"}})


def test_size_for_absent_instance_is_refused(tmp_path):
    schematic = tmp_path / "cell.sch"
    schematic.write_text("C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=2u}\n")
    with pytest.raises(design.DesignError, match="no instance named R2"):
        xschem.write_parameters(schematic, {"R1": {"l": "3u"}, "R2": {"l": "3u"}})


def test_quoted_and_multiline_attributes_survive(tmp_path):
    schematic = tmp_path / "cell.sch"
    schematic.write_text(
        'C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=2u\nvalue="a b {c}"}\n'
        "C {lab_pin.sym} 0 -40 3 0 {name=p1 lab=in}\n")
    assert xschem.write_parameters(schematic, {"R1": {"l": "3u"}})
    text = schematic.read_text()
    assert 'name=R1 w=1u l=3u value="a b {c}"' in text
    assert "{name=p1 lab=in}" in text


def test_every_device_of_the_bank_is_sized():
    bank = design.feedback_bank(design.load(design_path()), "design/tia.toml")
    names = set(views.tia_fb_instances(bank))
    drawn = {dict(pairs)["name"] for symbol, pairs, _ in xschem.instances(schematic_path().read_text())
             if symbol.startswith("sg13g2_pr/")}
    assert names == drawn
    assert len([name for name in names if re.fullmatch(r"R\d_\d+", name)]) == 15


def test_every_device_of_the_amplifier_is_sized():
    amp = design.amplifier(design.load(design_path()), "design/tia.toml")
    names = set(views.tia_amp_instances(amp))
    drawn = {dict(pairs)["name"] for symbol, pairs, _ in xschem.instances(amplifier_path().read_text())
             if symbol.startswith("sg13g2_pr/")}
    assert names == drawn


def test_changed_amplifier_size_reaches_its_schematic(project):
    sizes = project / "design" / "tia.toml"
    text = re.sub(r"^follower = .*$", "follower = { w = 50.0, l = 0.5, ng = 10 }", sizes.read_text(),
                  flags=re.MULTILINE)
    sizes.write_text(re.sub(r"(\[amp.cc\][^\[]*?count = )\d+", r"\g<1>3", text))
    before = attributes((project / "xschem" / "tia_amp.sch").read_text(), "MFS")

    result = make(project, "schematic")
    assert result.returncode == 0, result.stderr
    schematic = (project / "xschem" / "tia_amp.sch").read_text()
    follower = attributes(schematic, "MF")
    assert (follower["w"], follower["l"], follower["ng"]) == ("50u", "0.5u", "10")
    assert attributes(schematic, "CC")["m"] == "3"
    assert attributes(schematic, "MFS") == before
    layout = (project / "build" / "layout" / "tia_amp.params.tcl").read_text()
    assert "set follower {w 50.0 l 0.5 ng 10}\n" in layout
    assert "set cc_count 3\n" in layout
    assert "set sink {w 105.0 l 1.0 ng 21}\n" in layout


def test_amplifier_without_its_compensation_capacitor_fails(tmp_path):
    sizes = tmp_path / "tia.toml"
    sizes.write_text(re.sub(r"\[amp.cc\][^\[]*", "", design_path().read_text()))
    with pytest.raises(design.DesignError, match="missing amp.cc"):
        design.amplifier(design.load(sizes), str(sizes))


def amplifier_path():
    from conftest import ROOT
    return ROOT / "xschem" / "tia_amp.sch"


def design_path():
    from conftest import ROOT
    return ROOT / "design" / "tia.toml"


def schematic_path():
    from conftest import ROOT
    return ROOT / "xschem" / "tia_fb.sch"


# TIA_BIAS AND THE DECODER

def bias_path():
    from conftest import ROOT
    return ROOT / "xschem" / "tia_bias.sch"


def test_every_device_of_the_bias_is_sized():
    sizes = design.bias(design.load(design_path()), "design/tia.toml")
    names = set(views.tia_bias_instances(sizes))
    drawn = {dict(pairs)["name"] for symbol, pairs, _ in xschem.instances(bias_path().read_text())
             if symbol.startswith("sg13g2_pr/")}
    assert names == drawn


def test_every_device_of_the_decoder_is_sized():
    from conftest import ROOT
    sizes = design.decoder(design.load(design_path()), "design/tia.toml")
    names = set(views.tia_dec_instances(sizes))
    drawn = {dict(pairs)["name"] for symbol, pairs, _ in xschem.instances((ROOT / "xschem" / "tia_dec.sch").read_text())
             if symbol.startswith("sg13g2_pr/")}
    assert names == drawn


def test_bias_netlist_is_the_tools_topology():
    """xschem's netlist of tia_bias, as make netlist wrote it, holds the devices, nets and
    sizes that kakrxsizer.bias simulates while sizing."""
    from conftest import ROOT
    from kakrxsizer import bias

    def devices(text):
        body = text[text.index(".subckt tia_bias"):]
        body = body[:body.index(".ends")]
        return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip()
                and not line.startswith("*")}

    sizes = design.bias(design.load(design_path()), "design/tia.toml")
    built = devices((ROOT / "build" / "netlist" / "tia_bias.spice").read_text())
    assert built == devices(bias.subckt(sizes))
    assert len(built) == len(bias.TOPOLOGY)


def test_changed_startup_size_reaches_the_bias_schematic(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(re.sub(r"^startup = .*$", "startup = { w = 0.3, l = 100.0, ng = 1 }", sizes.read_text(),
                            flags=re.MULTILINE))
    before = attributes((project / "xschem" / "tia_bias.sch").read_text(), "MSH")

    result = make(project, "schematic")
    assert result.returncode == 0, result.stderr
    schematic = (project / "xschem" / "tia_bias.sch").read_text()
    assert attributes(schematic, "MSU")["l"] == "100u"
    assert attributes(schematic, "MSH") == before


def test_bias_without_its_filter_capacitor_fails(tmp_path):
    sizes = tmp_path / "tia.toml"
    sizes.write_text(re.sub(r"^filter = \{ side.*$", "", design_path().read_text(), flags=re.MULTILINE))
    with pytest.raises(design.DesignError, match="bias.capacitors.filter"):
        design.bias(design.load(sizes), str(sizes))


def test_decoder_with_a_fractional_finger_count_fails(tmp_path):
    sizes = tmp_path / "tia.toml"
    text = design_path().read_text()
    start = text.index("[dec]")
    sizes.write_text(text[:start] + re.sub(r"ng = 2", "ng = 1.5", text[start:], count=1))
    with pytest.raises(design.DesignError, match="dec"):
        design.decoder(design.load(sizes), str(sizes))


def test_compensation_capacitor_too_small_for_a_top_contact_stops_the_layout(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(re.sub(r"(\[amp.cc\][^\[]*?side = )[0-9.]+", r"\g<1>1.69", sizes.read_text()))
    assert make(project, "schematic").returncode == 0

    result = make(project, "build/layout/tia_amp.gds")
    assert result.returncode != 0
    assert "cc of 1.69 um is under the 1.7 um" in result.stdout + result.stderr
    assert not (project / "build" / "layout" / "tia_amp.gds").exists()


def test_compensation_capacitor_of_the_least_side_is_drawn(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(re.sub(r"(\[amp.cc\][^\[]*?side = )[0-9.]+", r"\g<1>1.7", sizes.read_text()))
    assert make(project, "schematic").returncode == 0

    result = make(project, "build/layout/tia_amp.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (project / "build" / "layout" / "tia_amp.gds").exists()
