"""Wake-up and start-up settling figures from the wrdata files of a sign-off run."""

import math
import os
import sys
from bisect import bisect_right
from pathlib import Path

SETTINGS = ("6k25", "12k5", "25k", "50k")
BAND = 0.01
LOW = 0.05    # of pd's largest value, where an edge leaves its level


class SettleError(Exception):
    pass


# READING

def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SettleError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise SettleError(f"{path}: empty file")
    names = rows[0][1]
    if len(set(names)) != len(names):
        raise SettleError(f"{path}: a column name appears twice in the header")
    if len(rows) < 2:
        raise SettleError(f"{path}: header but no samples")

    columns = {name: [] for name in names}
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise SettleError(f"{path}: line {number} has {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise SettleError(f"{path}: line {number} holds nan or inf")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def load(path, names):
    """The named columns of a run file, with a time column that never falls. wrdata prints nine
    digits, so two close time points can print alike."""
    columns = read(path)
    missing = [name for name in names if name not in columns]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)}")

    times = columns["time"]
    for i in range(1, len(times)):
        if times[i] < times[i - 1]:
            raise SettleError(f"{path}: time at sample {i + 1} ({times[i]:.8e} s) is before the one before")
    return columns


# WAVEFORM MEASURES

def value_at(times, values, t):
    """Value at time t, linear between samples and held beyond the ends."""
    i = bisect_right(times, t)
    if i == 0:
        return values[0]
    if i == len(times):
        return values[-1]
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def crossing(times, values, level, rising, after=None):
    """Time of the first rising or falling crossing of level at or after `after`, or None."""
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if not (v0 < level <= v1 if rising else v0 > level >= v1):
            continue
        t = times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0)
        if after is None or t >= after:
            return t
    return None


def edges(times, values, name):
    """Start of the last rising edge and the falling edge after it. The rise is taken where
    the edge leaves the low level (LOW of the largest value), before any switch moves, and
    the fall at half the largest value. The benches hold pd high through the supply ramp,
    so an earlier pulse is the cold start."""
    top = max(values)
    rises = []
    rise = crossing(times, values, LOW * top, True)
    while rise is not None:
        rises.append(rise)
        rise = crossing(times, values, LOW * top, True, after=math.nextafter(rise, math.inf))
    if not rises and values[0] > LOW * top:
        rises.append(times[0])
    if not rises:
        raise SettleError(f"{name} never rises")
    fall = crossing(times, values, top / 2, False, after=rises[-1])
    if fall is None:
        raise SettleError(f"{name} rises at {rises[-1] * 1e6:.6g} us and never falls")
    return rises[-1], fall


def settling_time(times, values, start, final, band=BAND):
    """Time from start until values enter band * |final| around final and stay there to the last sample.

    A waveform still outside at the last sample gives all the time left after start,
    and one inside from start on gives 0.
    """
    width = band * abs(final)

    def outside(value):
        return abs(value - final) > width

    if outside(values[-1]):
        return times[-1] - start

    points = [(start, value_at(times, values, start))]
    points += [(t, value) for t, value in zip(times, values) if t > start]
    last = max((k for k, (_, value) in enumerate(points) if outside(value)), default=None)
    if last is None:
        return 0.0

    (t0, v0), (t1, v1) = points[last], points[last + 1]
    edge = final + width if v0 > final else final - width
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start


def largest_swing(times, values, start, reference):
    """Signed largest departure of values from reference, from start to the last sample. vref
    goes on moving after the bypass opens, through the filter resistor."""
    points = [value_at(times, values, start)] + [value for t, value in zip(times, values) if t > start]
    return max((value - reference for value in points), key=abs)


# RUNS

def wake(path):
    """Wake-up figures of the four settings, and notes on any bypass that never ends."""
    names = ["time", "pd"] + [f"{kind}_{setting}" for setting in SETTINGS for kind in ("out", "vref", "bypass")]
    columns = load(path, names)
    times = columns["time"]
    asserted, released = edges(times, columns["pd"], "pd")

    figures, notes, swings = {}, [], []
    for setting in SETTINGS:
        out, vref, bypass = (columns[f"{kind}_{setting}"] for kind in ("out", "vref", "bypass"))
        settled = value_at(times, out, asserted)
        figures[f"t_wake_{setting}"] = settling_time(times, out, released, settled) * 1e6

        end = crossing(times, bypass, max(bypass) / 2, False, after=released)
        if end is None:
            end = times[-1]
            notes.append(f"bypass_{setting} never falls after the release; vref_{setting} taken at the last sample")
        swings.append(largest_swing(times, vref, end, value_at(times, vref, asserted)))

    figures["dv_vref_mv"] = max(abs(swing) for swing in swings) * 1e3
    return figures, notes


def startup(path):
    """Release-to-ready time of copy a and ramp-to-ready time of copy b."""
    columns = load(path, ["time", "pd_a", "out_a", "out_b"])
    times = columns["time"]
    _, released = edges(times, columns["pd_a"], "pd_a")

    out_a, out_b = columns["out_a"], columns["out_b"]
    figures = {
        "t_ready": settling_time(times, out_a, released, out_a[-1]) * 1e6,
        "t_ready_ramp": settling_time(times, out_b, times[0], out_b[-1]) * 1e6,
    }
    return figures, []


MODES = {"wake": wake, "startup": startup}


# COMMAND LINE

def main(argv):
    """Prints the figures of one run as 'name = number' lines and returns the exit code."""
    if not 1 <= len(argv) <= 2:
        print("usage: settle.py wake|startup [FILE]", file=sys.stderr)
        return 2
    mode = argv[0]
    if mode not in MODES:
        print(f"settle.py: unknown mode '{mode}', expected one of {', '.join(MODES)}", file=sys.stderr)
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / (argv[1] if len(argv) == 2 else f"{mode}.dat")

    # Everything is measured before the first line goes out, so a failed run prints no figure
    try:
        figures, notes = MODES[mode](path)
    except SettleError as error:
        print(f"settle.py {mode}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
