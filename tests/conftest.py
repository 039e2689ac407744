import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of the sources that make schematic reads and writes."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    for name in ("design", "xschem", "kakrxsizer", "layout"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


@pytest.fixture
def python_exe():
    """The interpreter with the klayout module. The venv has none, and a missing one
    fails the test rather than skipping it."""
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it names the Python that has the klayout module")
    if not os.access(path, os.X_OK):
        pytest.fail(f"PYTHON_EXE={path} is not an executable")
    return path


def drawn(python_exe, script, folder):
    """A function that draws the named GDS case of a tests/cases script into folder."""
    def draw(name):
        path = folder / f"{name}.gds"
        result = subprocess.run([python_exe, str(script), name, str(path)], capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 0, result.stderr
        return path
    return draw


def bench_script(name):
    """A script of benches/, such as settle.py, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_deck(path, corner, *extra):
    """A bench deck with the corner's models, the netlists that make netlist built and any
    extra lines after its title, as signoff would run it."""
    title, body = Path(path).read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    return "\n".join([title, *corner.lines(), f".param vdd={corner.vdd:g}",
                      f".include {ROOT / 'build' / 'netlist' / 'tia.spice'}", *extra, body])


def make(directory, *targets):
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(directory), *targets, f"PY={sys.executable}", "SETUP="],
        capture_output=True, text=True, env=dict(os.environ), timeout=120)


def ngspice(directory, deck):
    """Runs a deck in its own folder with the kit's .spiceinit, and returns its 'name = value' lines."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", directory / ".spiceinit")
    (directory / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="session")
def gmid_table():
    """The built gm/ID table of a device at a corner. make tables builds them, and a
    missing table fails the test that asks for it."""
    from kakrxsizer import tables

    loaded = {}

    def table(device, corner):
        if (device, corner) not in loaded:
            loaded[(device, corner)] = tables.load(device, corner)
        return loaded[(device, corner)]

    return table
