"""Reading and checking design/NAME.toml, the single source of device sizes."""

import math
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)


class DesignError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    kit = design.get("kit")
    if kit not in KITS:
        raise DesignError(f"{path}: kit {kit!r} is not one this tool sizes for ({', '.join(KITS)})")
    return design


def _get(table, dotted, path):
    value = table
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise DesignError(f"{path}: missing {dotted}")
        value = value[key]
    return value


def _positive(value, label, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {label} must be a number, not {value!r}")
    if value <= 0:
        raise DesignError(f"{path}: {label} must be above 0, not {value}")
    return value


def _number(table, dotted, path):
    return _positive(_get(table, dotted, path), dotted, path)


def _list(table, dotted, path, length):
    value = _get(table, dotted, path)
    if not isinstance(value, list) or len(value) != length:
        raise DesignError(f"{path}: {dotted} must be a list of {length}")
    return value


def _mos(table, dotted, path):
    return {
        "w": _number(table, f"{dotted}.w", path),
        "l": _number(table, f"{dotted}.l", path),
        "ng": int(_number(table, f"{dotted}.ng", path)),
    }


def feedback_bank(design, path="design"):
    """Sizes of tia_fb, checked for presence, type and sign."""
    settings = _list(design, "fb.settings", path, 4)
    units = _list(design, "fb.units", path, 4)
    for index, count in enumerate(units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DesignError(f"{path}: fb.units[{index}] must be a whole number of units, not {count!r}")

    cf = {}
    for key in ("c_pf", "side", "count"):
        values = _list(design, f"fb.cf.{key}", path, 4)
        for index in range(4):
            _positive(values[index], f"fb.cf.{key}[{index}]", path)
        cf[key] = values
    for index, count in enumerate(cf["count"]):
        if isinstance(count, float) and not count.is_integer():
            raise DesignError(f"{path}: fb.cf.count[{index}] must be whole, not {count}")
    cf["count"] = [int(count) for count in cf["count"]]

    return {
        "settings": settings,
        "units": units,
        "unit_w": _number(design, "fb.unit.w", path),
        "unit_l": _number(design, "fb.unit.l", path),
        "cf": cf,
        "switch_nmos": _mos(design, "fb.switch.nmos", path),
        "switch_pmos": _mos(design, "fb.switch.pmos", path),
        "inverter_nmos": _mos(design, "fb.inverter.nmos", path),
        "inverter_pmos": _mos(design, "fb.inverter.pmos", path),
    }
