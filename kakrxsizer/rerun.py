"""Runs of a sign-off bench that ngspice stopped, run again with shorter step limits and held
to the limits of the rows that the stops left unmeasured: the rows over mismatch samples for
a sample's run, and the rows at the corners for a corner's run."""

import importlib.util
import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle.py"

# Tried in turn. A stop depends on where the time points fall, so a run that stops at one
# limit finishes at another (doc/cells.rst). On the extracted tia the nominal typical run
# at 14 ns never opens the vref window, which only the check of the shorter step on a
# finished sample can catch, so that check is never excused (doc/design_review.rst, T1).
STEPS = ("14n", "10n", "5n")
STOP = re.compile(r"timestep too small", re.IGNORECASE)
STOP_TIME = re.compile(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
TRAN = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
SAMPLE = re.compile(r"_sample_(\d+)$")

# The operating point at time 0 comes before any step, so the same sample gives the same
# first row whatever the step limit. Up to 50 ns before the stop, the held vref of the
# same sample agrees within 0.25 mV at the limits tried, while samples differ by about
# 1 mV in vref alone.
SAME = 1e-6
SAME_VREF = 0.5e-3    # V
BEFORE_STOP = 50e-9   # s

# The stops that the trace explained fall in the logic edges after the assertion and the
# release of pd (doc/cells.rst); one elsewhere is no known stop
AFTER_ASSERTION = 0.5e-6
AFTER_RELEASE = 1.5e-6

# A finished sample made again at the first limit must give its own figures back
AGREE_TIME = 0.02       # relative
AGREE_VREF_MV = 0.2     # mV


class RerunError(Exception):
    pass


@dataclass
class Result:
    run: str
    step: str
    figures: dict
    misses: list


def settle_module():
    spec = importlib.util.spec_from_file_location("settle", SETTLE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# INPUTS

def _bench_rows(paths, bench):
    """(path, row, figure) of each row of the limits file and of our own configuration that
    reads the bench, each with a limit."""
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RerunError(f"{path}: cannot read ({error})") from None
        for row in data.get("spec", []):
            bench_name, _, figure = str(row.get("figure", "")).partition(".")
            if bench_name != bench:
                continue
            if row.get("min") is None and row.get("max") is None:
                raise RerunError(f"{path}: row {row.get('name')} has neither min nor max")
            yield path, row, figure


def rows(paths, bench):
    """(row, figure, min, max, samples) of each row over mismatch samples that the bench prints."""
    found = []
    for path, row, figure in _bench_rows(paths, bench):
        if not row.get("samples"):
            continue
        if row.get("statistic"):
            raise RerunError(f"{path}: row {row.get('name')} judges the {row['statistic']} of its samples, "
                             "which one sample made again cannot stand in for")
        found.append((row["name"], figure, row.get("min"), row.get("max"), row["samples"]))
    if not found:
        raise RerunError(f"{', '.join(map(str, paths))}: no row over mismatch samples reads bench {bench}")
    return found


def corner_rows(paths, bench):
    """(row, figure, min, max, None) of each row at the corners that the bench prints."""
    return [(row["name"], figure, row.get("min"), row.get("max"), None)
            for _, row, figure in _bench_rows(paths, bench) if not row.get("samples") and not row.get("stretch")]


def post_figures(run, names):
    """The figures that signoff's post script printed for a finished run."""
    log = run / "post.log"
    if not log.is_file():
        raise RerunError(f"{run.name}: neither stopped nor measured (no post.log)")
    try:
        return spice.figures(log.read_text(errors="replace"), names, log)
    except spice.SpiceError as error:
        raise RerunError(f"{run.name}: neither stopped nor measured ({error})") from None


def classify(folder, names, samples):
    """The sample runs of a bench folder, as (stopped runs, finished runs with the figures
    signoff measured). Every sample from 1 to samples must have a run, each run must either
    hold the stop or a figure for each name, and any other failure line fails: nothing here
    stands in for those. A corner's run may stop as a sample's may."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise RerunError(f"{folder}: no runs")
    numbers = sorted(int(SAMPLE.search(run.name).group(1)) for run in runs if SAMPLE.search(run.name))
    if numbers != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(numbers))
        raise RerunError(f"{folder}: the sample runs are not 1 to {samples}"
                         + (f" (no run of sample {', '.join(map(str, missing))})" if missing else ""))
    stopped, finished = [], {}
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise RerunError(f"{run}: no run.log")
        text = log.read_text(errors="replace")
        if STOP.search(text):
            stopped.append(run)
            continue
        failures = [line.strip() for line in text.splitlines() if spice.FAILURES.search(line)]
        if failures:
            raise RerunError(f"{log}: {failures[0]}")
        if SAMPLE.search(run.name):
            finished[run] = post_figures(run, names)
    return stopped, finished


def check_stop(settle, run, data):
    """Raises unless the run stopped within the logic edges after the assertion or the
    release of pd, where the traced stops fall."""
    match = STOP_TIME.search((run / "run.log").read_text(errors="replace"))
    if not match:
        raise RerunError(f"{run.name}: the log gives no time for the stop")
    when = float(match.group(1))
    try:
        columns = settle.read(run / data)
    except settle.SettleError as error:
        raise RerunError(f"{run.name}: {error}") from None
    times, pd = columns["time"], columns["pd"]
    high = max(pd) / 2
    asserted = settle.crossing(times, pd, high, True)
    released = settle.crossing(times, pd, high, False, after=asserted) if asserted is not None else None
    windows = [(edge, edge + span) for edge, span in ((asserted, AFTER_ASSERTION), (released, AFTER_RELEASE))
               if edge is not None]
    if not any(start <= when <= end for start, end in windows):
        raise RerunError(f"{run.name}: stopped at {when * 1e6:.4g} us, outside the logic edges after the "
                         "assertion and the release of pd; no known stop")


def with_step(deck, step):
    """The deck with the step limit of its one tran line set to step."""
    if len(TRAN.findall(deck)) != 1:
        raise RerunError("the deck must hold exactly one tran line that gives a step limit")
    return TRAN.sub(lambda match: match.group(1) + step, deck)


# RUNS

def same_sample(settle, stopped_data, rerun_data):
    """Raises unless both files start from the same operating point and their vref columns
    agree until shortly before the stop."""
    before, after = settle.read(stopped_data), settle.read(rerun_data)
    if set(before) != set(after):
        raise RerunError(f"{rerun_data}: other columns than {stopped_data}")
    for name in before:
        value, again = before[name][0], after[name][0]
        if not math.isclose(value, again, rel_tol=SAME, abs_tol=1e-12):
            raise RerunError(f"{rerun_data}: {name} starts at {again:.9g}, the stopped run at "
                             f"{value:.9g}; not the same sample")
    end = before["time"][-1] - BEFORE_STOP
    for name in (name for name in before if name.startswith("vref")):
        for k in range(1, 201):
            t = end * k / 200
            gap = abs(settle.value_at(before["time"], before[name], t) - settle.value_at(after["time"], after[name], t))
            if gap > SAME_VREF:
                raise RerunError(f"{rerun_data}: {name} differs from the stopped run by {gap * 1e3:.3g} mV at "
                                 f"{t * 1e6:.4g} us; not the same sample")


def rerun(run, out, bench, settle, simulate, steps=STEPS, stopped=True):
    """Runs one run again with each step limit in turn until one finishes, and returns the
    step limit and the figures of settle's measure of that run. A stopped run's rerun must
    be the same sample up to the stop."""
    deck = (run / "run.sp").read_text()
    data = f"{bench}.dat"
    for step in steps:
        folder = Path(out) / run.name / step
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(run / "cells.spice", folder / "cells.spice")
        try:
            simulate(with_step(deck, step), folder)
        except spice.SpiceError as error:
            if STOP.search(str(error)):
                continue
            raise RerunError(f"{run.name} at {step}: {error}") from None
        try:
            if stopped:
                same_sample(settle, run / data, folder / data)
            figures, _ = settle.MODES[bench](folder / data)
        except settle.SettleError as error:
            raise RerunError(f"{run.name} at {step}: {error}") from None
        return step, figures
    raise RerunError(f"{run.name}: ngspice stopped at every step limit ({', '.join(steps)})")


def agreement(figures, again):
    """Where a finished run made again at a shorter step limit misses its own figures."""
    found = []
    for name, value in figures.items():
        if name.endswith("_mv"):
            if abs(again[name] - value) > AGREE_VREF_MV:
                found.append(f"{name} {again[name]:.4g} against {value:.4g}")
        elif abs(again[name] - value) > AGREE_TIME * abs(value):
            found.append(f"{name} {again[name]:.4g} against {value:.4g}")
    return found


def least_margin(figures, limits):
    """The least distance of the figures to their limits, relative to each limit."""
    distances = []
    for _, figure, low, high, _ in limits:
        if high is not None:
            distances.append((high - figures[figure]) / abs(high))
        if low is not None:
            distances.append((figures[figure] - low) / abs(low))
    return min(distances)


def judge(figures, limits):
    """The rows whose limit the figures miss, as text."""
    misses = []
    for row, figure, low, high, _ in limits:
        if figure not in figures:
            raise RerunError(f"no figure {figure} for row {row}")
        value = figures[figure]
        if high is not None and value > high:
            misses.append(f"{row}: {value:.6g} (at most {high:g})")
        if low is not None and value < low:
            misses.append(f"{row}: {value:.6g} (at least {low:g})")
    return misses


def stand_in(bench, runs, limits, out, simulate=None, workers=None):
    """Reruns every stopped run of the bench, and the finished sample nearest to a limit as
    a check of the shorter step, as many at once as the machine has cores, and judges each
    stopped one. Returns the results of the stopped runs in the order of the runs, and the
    check as (run, step, misses), or no results and None where no run stopped."""
    settle = settle_module()
    if bench not in settle.MODES:
        raise RerunError(f"settle.py has no measure for bench {bench}")
    simulate = simulate or spice.run
    limit_rows = rows(limits, bench)
    names = sorted({figure for _, figure, *_ in limit_rows})
    samples = max(samples for *_, samples in limit_rows)
    stops, finished = classify(runs, names, samples)
    if not stops:
        return [], None
    at_corners = corner_rows(limits, bench)
    for run in stops:
        if not SAMPLE.search(run.name) and not at_corners:
            raise RerunError(f"{run.name}: a corner run stopped, and no row at the corners reads bench {bench}")
    for run in stops:
        check_stop(settle, run, f"{bench}.dat")
    if not finished:
        raise RerunError(f"{runs}: no sample finished, so the shorter step has nothing to be checked against")
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    worst = min(finished, key=lambda run: (least_margin(finished[run], limit_rows), run.name))

    def one(run):
        if run in finished:
            return run, *rerun(run, out, bench, settle, simulate, steps=STEPS[:1], stopped=False)
        return run, *rerun(run, out, bench, settle, simulate)

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(one, [*stops, worst]))
    results = [Result(run.name, step, figures, judge(figures, limit_rows if SAMPLE.search(run.name) else at_corners))
               for run, step, figures in done[:-1]]
    run, step, figures = done[-1]
    return results, (run.name, step, agreement({name: finished[run][name] for name in names}, figures))


def report(results, check=None):
    if not results:
        return "no run stopped"
    lines = []
    for result in results:
        figures = ", ".join(f"{name} = {value:.4g}" for name, value in result.figures.items())
        verdict = "; ".join(result.misses) if result.misses else "within every limit"
        lines.append(f"{result.run} at a {result.step} step limit: {figures}: {verdict}")
    if check is not None:
        run, step, misses = check
        lines.append(f"{run}, finished in signoff, made again at a {step} step limit: "
                     + ("; ".join(misses) if misses else "its own figures within 2% and 0.2 mV"))
    return "\n".join(lines)


# THE OPEN ROWS

PENDING_ROW = re.compile(r"^\s*[\w*-]+:spec:([\w*]+)\s")


def pending_rows(path):
    """The rows of the specification that the pending list holds, by name."""
    path = Path(path)
    if not path.is_file():
        raise RerunError(f"{path}: pending list not found")
    found = set()
    for line in path.read_text().splitlines():
        match = PENDING_ROW.match(line)
        if match:
            found.add(match.group(1))
    return found

