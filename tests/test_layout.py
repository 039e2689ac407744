import ast
import os
import re
import subprocess
from pathlib import Path

from conftest import ROOT, make

MAGIC_RC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def magic(script, folder):
    path = folder / "script.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(path)],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


# GENERATED CELLS

def test_two_sizes_of_one_hashed_name_stay_two_cells(tmp_path):
    # Magic's hash gives the 2/0.4 um PMOS in one finger and the 6/0.4 um PMOS in two
    # fingers the same cell name
    result = magic("""
source layout/draw.tcl
set small [mos_cell sg13_hv_pmos {width 2.0 count 1 length 0.4}]
set large [mos_cell sg13_hv_pmos {width 6.0 count 2 length 0.4}]
set again [mos_cell sg13_hv_pmos {width 2.0 count 1 length 0.4}]
foreach cell [list $small $large] {
    load $cell
    select top cell
    puts "CELL $cell [box values]"
}
puts "AGAIN $again"
""", tmp_path)
    cells = re.findall(r"^CELL (\S+) (.+)$", result.stdout, re.MULTILINE)
    assert len(cells) == 2, result.stdout + result.stderr
    (small, small_box), (large, large_box) = cells
    assert small != large
    assert small_box != large_box
    assert f"AGAIN {small}" in result.stdout


# TIA_BIAS

def test_bias_capacitor_too_small_for_a_top_contact_stops_the_layout(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(re.sub(r"^skew = \{ side = [0-9.]+", "skew = { side = 1.69", sizes.read_text(),
                            flags=re.MULTILINE))
    assert make(project, "schematic").returncode == 0

    result = make(project, "build/layout/tia_bias.gds")
    assert result.returncode != 0
    assert "the skew capacitor of 1.69 um is under the 1.7 um" in result.stdout + result.stderr
    assert not (project / "build" / "layout" / "tia_bias.gds").exists()


def test_bias_stack_units_that_miss_the_pattern_stop_the_layout(project):
    sizes = project / "design" / "tia.toml"
    sizes.write_text(sizes.read_text().replace("units = { w = 2560.0, l = 1.0, ng = 512 }",
                                               "units = { w = 2540.0, l = 1.0, ng = 508 }"))
    assert make(project, "schematic").returncode == 0

    result = make(project, "build/layout/tia_bias.gds")
    assert result.returncode != 0
    assert "draw 512 fingers of units, not 508" in result.stdout + result.stderr


# EXITS AND THE TOP CELL

PORTS = {"tia_amp": "in vref pd vbn vbp vcp out vdd vss", "tia_fb": "in out s0 s1 s2 s3 vdd vss",
         "tia_bias": "pd vbn vbp vcp vref vdd vss", "tia_dec": "g0 g1 pd s0 s1 s2 s3 vdd vss"}


def exits(cell):
    text = (ROOT / "build" / "layout" / f"{cell}.exits.tcl").read_text()
    match = re.search(r"^dict set exits " + cell + r" \{(.*)\}$", text, re.MULTILINE)
    assert match, f"{cell}.exits.tcl holds no exits"
    return {name: (layer, float(x), float(y))
            for name, layer, x, y in re.findall(r"(\w+) \{(\w+) ([-0-9.]+) ([-0-9.]+)\}", match.group(1))}


def bounds(python_exe, gds, cell):
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "box = layout.cell(sys.argv[2]).dbbox()\nprint(box.left, box.bottom, box.right, box.top)\n")
    result = subprocess.run([python_exe, "-c", script, str(gds), cell], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return [float(value) for value in result.stdout.split()]


def test_every_port_of_a_subcell_leaves_at_its_bottom_edge_but_in_of_tia_amp_at_the_top(python_exe):
    for cell, ports in PORTS.items():
        found = exits(cell)
        assert sorted(found) == sorted(ports.split()), cell
        left, bottom, right, top = bounds(python_exe, ROOT / "build" / "layout" / f"{cell}.gds", cell)
        for name, (layer, x, y) in found.items():
            assert layer == "m3"
            assert left <= x <= right, (cell, name)
            edge = top if (cell, name) == ("tia_amp", "in") else bottom
            assert abs(y - edge) <= 0.5, (cell, name, y, edge)


def test_the_top_cell_holds_the_four_subcells_and_labels_its_ports(python_exe):
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "top = layout.cell('tia')\nprint(sorted(i.cell.name for i in top.each_inst()))\n"
              "print(sorted(s.text.string for li in layout.layer_indexes() for s in top.shapes(li).each() "
              "if s.is_text()))\n")
    result = subprocess.run([python_exe, "-c", script, str(ROOT / "build" / "layout" / "tia.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    cells, labels = result.stdout.splitlines()
    assert cells == str(["tia_amp", "tia_bias", "tia_dec", "tia_fb"])
    assert set(ast.literal_eval(labels)) >= {"in", "out", "pd", "g0", "g1", "vdd", "vss", "vref", "xbias_bypass"}
