"""The figures of a sign-off run of tia as a reStructuredText table: each row of the
specification at each corner and over its mismatch samples, with its limit and its
margin to that limit.

    build/venv/bin/python study/tia_results/table.py [VALUES_CSV [SCHEMATIC_CSV]]

VALUES_CSV is the spec/values.csv of a run, build/signoff/tia/spec/values.csv unless given.
A row without a value in the file is left out, and a corner without one is marked as not
measured. A row over samples that the file lacks, because ngspice stopped one of its runs,
is read from the post.log of each sample's run beside the file, with the count of runs
that finished. Given SCHEMATIC_CSV, the values.csv of a run on the schematic, the table adds the
schematic's worst value of each row and the change from it to the worst value of the first
run.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = [ROOT / "signoff" / "tia.limits.toml", ROOT / "signoff" / "tia.toml"]
CORNERS = ("typical", "slow_cold", "fast_hot")


def limits():
    rows = {}
    for path in LIMITS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def margin(value, row):
    """Distance to the nearer limit, positive when the value is inside."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "none"


def read(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
    return values


def from_runs(folder, row):
    """The figure of a row over samples from the post.log of each finished sample run."""
    bench, _, figure = row["figure"].partition(".")
    found = []
    for log in sorted(Path(folder).glob(f"{bench}/typical_sample_*/post.log")):
        for line in log.read_text().splitlines():
            name, _, value = line.partition("=")
            if name.strip() == figure:
                found.append(("typical", float(value), row.get("unit", "")))
    return found


def worst_of(entries, row):
    return min((value for _, value, _ in entries), key=lambda value: margin(value, row))


def main(argv):
    path = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "tia" / "spec" / "values.csv"
    values = read(path)
    schematic = read(Path(argv[1])) if len(argv) > 1 else None
    rows = limits()
    header = ["row", "typical", "slow_cold", "fast_hot", "worst", "limit", "margin"]
    if schematic is not None:
        header += ["schematic worst", "change"]
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header[0]}", *(f"     - {h}" for h in header[1:])]

    def compared(name, worst):
        if schematic is None:
            return []
        if name not in schematic and rows[name].get("samples"):
            found = from_runs(Path(argv[1]).parent, rows[name])
            if found:
                schematic[name] = found
        if name not in schematic:
            return ["     - not measured", "     -"]
        before = worst_of(schematic[name], rows[name])
        return [f"     - {before:.4g}", f"     - {worst - before:+.3g}"]

    for name, row in rows.items():
        if name not in values or row.get("stretch") or row.get("samples"):
            continue
        unit = values[name][0][2]
        by_corner = {where: value for where, value, _ in values[name]}
        worst = worst_of(values[name], row)
        lines += [f"   * - ``{name}`` ({unit})",
                  *(f"     - {by_corner[corner]:.4g}" if corner in by_corner else "     - not measured"
                    for corner in CORNERS),
                  f"     - {worst:.4g}", f"     - {limit_text(row)}", f"     - {margin(worst, row):.3g}",
                  *compared(name, worst)]
        mc = f"{name}_mc"
        if mc in rows and mc not in values:
            found = from_runs(path.parent, rows[mc])
            if found:
                values[mc] = found
        if mc in values and mc in rows:
            samples = [value for _, value, _ in values[mc]]
            least = worst_of(values[mc], rows[mc])
            counted = f"{len(samples)} samples" if len(samples) == rows[mc]["samples"] \
                else f"{len(samples)} of {rows[mc]['samples']} samples"
            lines += [f"   * - ``{mc}`` ({unit}), {counted}", f"     - {min(samples):.4g} to {max(samples):.4g}",
                      "     -", "     -", f"     - {least:.4g}", f"     - {limit_text(rows[mc])}",
                      f"     - {margin(least, rows[mc]):.3g}", *compared(mc, least)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
