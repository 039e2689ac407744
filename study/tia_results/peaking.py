"""The loop bench's phase margins against the closed-loop peaking of the ac bench, per gain
setting at one corner, as a reStructuredText table.

The loop bench breaks the loop between tia_amp and tia_fb, three extracted subcells with no
top-level wiring. The ac bench drives the whole extracted tia. The transimpedance over the
setting's feedback impedance, Rf || CF, is the closed loop's own response, which is close
to two poles; its quality factor q is the magnitude where its phase has turned 90 degrees
over the magnitude at 100 kHz, and the two-pole loop of that q has the margin
pm with q = sqrt(cos(pm)) / sin(pm). As a second reading that assumes no order, the loop
gain L = H / (1 - H) is taken from the same closed loop H, scaled to 1 at 100 kHz, and its
margin read where |L| falls through 1.

    build/venv/bin/python study/tia_results/peaking.py [RUN_FOLDER] [CORNER]

RUN_FOLDER is the spec folder of a sign-off run, build/signoff/tia/spec unless given, and
CORNER fast_hot unless given. Rf and CF come from design/tia.toml, the unit resistance and
the capacitance scale at CORNER from its figures.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ("6k25", "12k5", "25k", "50k")


class PeakingError(Exception):
    pass


def read_columns(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise PeakingError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        values = line.split()
        if len(values) != len(names):
            raise PeakingError(f"{path}: line {number} has {len(values)} values for {len(names)} names")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    return columns


def at(frequencies, values, frequency):
    """A value at frequency, interpolated in log frequency."""
    above = next(i for i, f in enumerate(frequencies) if f >= frequency)
    part = math.log10(frequency / frequencies[above - 1]) / math.log10(frequencies[above] / frequencies[above - 1])
    return values[above - 1] + part * (values[above] - values[above - 1])


def margin_from_q(q):
    """Phase margin (degrees) of the two-pole loop whose closed loop has quality factor q."""
    low, high = 1.0, 89.0
    for _ in range(100):
        middle = (low + high) / 2
        value = math.sqrt(math.cos(math.radians(middle))) / math.sin(math.radians(middle))
        low, high = (middle, high) if value > q else (low, middle)
    return (low + high) / 2


def closed_loop_q(columns, setting, rf, cf):
    frequencies = columns["frequency"]
    values = [complex(a, b) for a, b in zip(columns[f"re_{setting}"], columns[f"im_{setting}"])]
    closed = [value * (1 + 2j * math.pi * f * rf * cf) / rf for f, value in zip(frequencies, values)]
    reference = at(frequencies, closed, 100e3)
    turned = [math.degrees(math.atan2((value / reference).imag, (value / reference).real)) for value in closed]
    index = next((i for i, f in enumerate(frequencies) if f > 100e3 and turned[i] < -90), None)
    if index is None:
        raise PeakingError(f"the closed loop at {setting} never turns 90 degrees")
    part = (-90 - turned[index - 1]) / (turned[index] - turned[index - 1])
    magnitude = abs(closed[index - 1]) + part * (abs(closed[index]) - abs(closed[index - 1]))
    return magnitude / abs(reference)


def direct_margin(columns, setting, rf, cf):
    """Margin (degrees) of L = H / (1 - H), H the closed loop scaled to 1 at 100 kHz."""
    frequencies = columns["frequency"]
    values = [complex(a, b) for a, b in zip(columns[f"re_{setting}"], columns[f"im_{setting}"])]
    closed = [value * (1 + 2j * math.pi * f * rf * cf) / rf for f, value in zip(frequencies, values)]
    reference = at(frequencies, closed, 100e3)
    phase, previous, found, last = 0.0, None, None, None
    for f, value in zip(frequencies, closed):
        if f <= 100e3:
            continue
        h = value / reference
        if h == 1:
            raise PeakingError(f"the closed loop at {setting} equals its 100 kHz value at {f:g} Hz")
        loop = h / (1 - h)
        angle = math.degrees(math.atan2(loop.imag, loop.real))
        if previous is not None:
            step = angle - previous
            phase += step - 360 * round(step / 360)
        else:
            phase = angle
        previous = angle
        if abs(loop) < 1 and found is None and last is not None:
            # the phase between the two points either side of the crossing, in log |L|;
            # far below the crossing it is that of 1 - H, near 0 and of any sign, so the
            # margin is read modulo a turn
            part = math.log(last[0]) / (math.log(last[0]) - math.log(abs(loop)))
            crossing = last[1] + part * (phase - last[1])
            found = (180 + crossing + 180) % 360 - 180
        last = (abs(loop), phase)
    if found is None:
        raise PeakingError(f"the loop gain at {setting} never falls through 1")
    return found


def loop_margins(folder, corner):
    margins = {}
    with open(Path(folder) / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"] == corner and record["row"] in {f"pm_{s}" for s in SETTINGS}:
                margins[record["row"][3:]] = float(record["value"])
    missing = [s for s in SETTINGS if s not in margins]
    if missing:
        raise PeakingError(f"{folder}/values.csv has no pm at {corner} for {', '.join(missing)}")
    return margins


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "tia" / "spec"
    corner = argv[1] if len(argv) > 1 else "fast_hot"
    sizes = tomllib.loads((ROOT / "design" / "tia.toml").read_text())
    columns = read_columns(folder / "ac" / corner / "ac.dat")
    margins = loop_margins(folder, corner)
    figures = sizes["figures"][corner]
    unit = figures["unit_ohm"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - setting", "     - Rf (kOhm)", "     - CF (pF)", "     - q of the closed loop",
             "     - margin from q (deg)", "     - margin of H / (1 - H) (deg)", "     - loop bench (deg)",
             "     - q against the loop bench (deg)"]
    for index, setting in enumerate(SETTINGS):
        rf = unit * sizes["fb"]["units"][index]
        cf = sizes["fb"]["cf"]["c_pf"][index] * 1e-12 * figures["cap_scale"]
        q = closed_loop_q(columns, setting, rf, cf)
        from_q = margin_from_q(q)
        direct = direct_margin(columns, setting, rf, cf)
        lines += [f"   * - {setting}", f"     - {rf / 1e3:.3f}", f"     - {cf * 1e12:.4g}", f"     - {q:.3f}",
                  f"     - {from_q:.1f}", f"     - {direct:.1f}", f"     - {margins[setting]:.1f}",
                  f"     - {from_q - margins[setting]:+.1f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PeakingError as error:
        sys.exit(f"peaking: {error}")
