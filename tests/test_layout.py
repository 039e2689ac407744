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
