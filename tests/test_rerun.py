import pytest

from conftest import ROOT
from kakrxsizer import cli, rerun, spice

LIMITS = [ROOT / "signoff" / "tia.limits.toml", ROOT / "signoff" / "tia.toml"]
SETTINGS = ("6k25", "12k5", "25k", "50k")
SAMPLES = 40
DECK = """tia wake-up
.include cells.spice
.control
set num_threads=1
tran 5n 13.3u 0 1u
wrdata wake.dat pd
.endc
.end
"""
DONE_LOG = "Circuit: tia wake-up\nNo. of Data Rows : 900\n"


def stop_log(time=3.2e-6):
    return f'doAnalyses: TRAN:  Timestep too small; time = {time:g}, timestep = 2.5e-20: trouble with node "x"\n'


def wake_columns(wake_us=(0.3, 0.3, 0.3, 0.3), vref_mv=(1, 1, 1, 1), start=1.0):
    """pd asserted from 1 to 3 us; each out sits at zero from the release until it returns to
    its settled value wake_us later, and each vref moves by vref_mv after the bypass ends.
    The release is read halfway down pd's 1 ns edge, so each t_wake is 0.5 ns short."""
    high, release = 3.3, 3e-6
    times = [0.0, 1e-6, 1.001e-6, 3e-6, 3.001e-6]
    times += sorted({release + value * 1e-6 for value in wake_us} | {release + value * 1e-6 - 1e-12 for value in wake_us})
    times += [8e-6, 9e-6]
    columns = {"time": times, "pd": [0.0 if t <= 1e-6 or t > 3e-6 else high for t in times]}
    for setting, wake, swing in zip(SETTINGS, wake_us, vref_mv):
        back = release + wake * 1e-6
        columns[f"out_{setting}"] = [start if t <= release or t >= back else 0.0 for t in times]
        columns[f"vref_{setting}"] = [1.0 if t < 8e-6 else 1.0 + swing * 1e-3 for t in times]
        columns[f"bypass_{setting}"] = [high if 1e-6 <= t <= 3.5e-6 else 0.0 for t in times]
    return columns


FIGURES = {f"t_wake_{setting}": 0.2995 for setting in SETTINGS} | {"dv_vref_mv": 1.0}


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][i]:.12e}" for name in names)
                                 for i in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_run(folder, name, log=None, deck=DECK, columns=None, figures=FIGURES):
    """A run folder as signoff leaves it: a stopped run (the default) keeps its log and the
    waveforms up to the stop, and a finished one also has the post script's figures."""
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text("* cells\n")
    (run / "run.log").write_text(DONE_LOG + (stop_log() if log is None else log))
    write(run / "wake.dat", columns or wake_columns())
    if log is not None and figures is not None:
        (run / "post.log").write_text("".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    return run


def make_runs(folder, stopped=(), **special):
    """The three corners and the 40 samples, finished unless stopped or given their own
    arguments by name."""
    names = ["typical", "slow_cold", "fast_hot"] + [f"typical_sample_{n}" for n in range(1, SAMPLES + 1)]
    for name in names:
        if name in special:
            make_run(folder, name, **special[name])
        elif name in {f"typical_sample_{n}" for n in stopped}:
            make_run(folder, name)
        else:
            make_run(folder, name, log="")


class Simulator:
    """Stands in for ngspice: stops at the step limits given, and otherwise writes the
    columns given for a run, or the default ones, as its wake.dat."""

    def __init__(self, columns=None, stops=(), error=None, by_run=None):
        self.columns, self.stops, self.error, self.decks = columns or wake_columns(), stops, error, []
        self.by_run = by_run or {}

    def __call__(self, deck, folder):
        self.decks.append((folder.parent.name, deck))
        step = rerun.TRAN.search(deck).group(2)
        if self.error:
            raise spice.SpiceError(self.error)
        if step in self.stops:
            raise spice.SpiceError(f"{folder}/deck.log: {stop_log().strip()}")
        write(folder / "wake.dat", self.by_run.get(folder.parent.name, self.columns))


def stand_in(tmp_path, simulate, stopped=(3,), **special):
    folder = tmp_path / "spec" / "wake"
    make_runs(folder, stopped, **special)
    return rerun.stand_in("wake", folder, LIMITS, tmp_path / "out", simulate, workers=1)


# LIMITS, JUST INSIDE AND JUST PAST

@pytest.mark.parametrize("wake, vref, misses", [
    ((0.3, 1.999, 0.4, 0.5), (1, 2, 3, 3.999), []),
    ((0.3, 2.001, 0.4, 0.5), (1, 2, 3, 3.999), ["wake_12k5_mc"]),
    ((0.3, 0.4, 0.5, 2.001), (1, 2, 3, -4.001), ["wake_50k_mc", "dv_vref_mv_mc"]),
    ((2.001, 0.4, 0.5, 0.3), (4.001, 2, 3, 1), ["wake_6k25_mc", "dv_vref_mv_mc"]),
])
def test_each_limit_just_inside_and_just_past(tmp_path, wake, vref, misses):
    columns = wake_columns(wake, vref)
    special = {"typical_sample_3": {"columns": columns}}
    results, check = stand_in(tmp_path, Simulator(by_run={"typical_sample_3": columns}), **special)
    assert [miss.split(":")[0] for miss in results[0].misses] == misses
    assert results[0].figures["dv_vref_mv"] == pytest.approx(max(abs(value) for value in vref), rel=1e-6)
    assert check[2] == []


def test_only_the_stopped_runs_are_made_again_in_order(tmp_path):
    simulate = Simulator()
    results, check = stand_in(tmp_path, simulate, stopped=(9, 2, 10))
    assert [result.run for result in results] == ["typical_sample_10", "typical_sample_2", "typical_sample_9"]
    assert all(result.step == "14n" and not result.misses for result in results)
    assert all("tran 5n 13.3u 0 14n" in deck and "0 1u" not in deck for _, deck in simulate.decks)


def test_no_stop_is_nothing_to_run(tmp_path):
    simulate = Simulator()
    assert stand_in(tmp_path, simulate, stopped=()) == ([], None)
    assert simulate.decks == [] and rerun.report([]) == "no run stopped"


def test_next_step_limit_after_a_second_stop(tmp_path):
    simulate = Simulator(stops=("14n",))
    with pytest.raises(rerun.RerunError, match="stopped at every step limit \\(14n\\)"):
        # the finished sample of the check is run at the first limit only
        stand_in(tmp_path, simulate)
    simulate = Simulator(stops=("14n",))
    folder = tmp_path / "again" / "wake"
    make_runs(folder, (4,))
    settle = rerun.settle_module()
    step, _ = rerun.rerun(folder / "typical_sample_4", tmp_path / "again_out", "wake", settle, simulate)
    assert step == "10n" and len(simulate.decks) == 2


# THE CHECK OF THE SHORTER STEP ON A FINISHED SAMPLE

@pytest.mark.parametrize("near", [7, 31])
def test_the_finished_sample_nearest_a_limit_is_made_again(tmp_path, near):
    # sample 'near' has the largest vref error of the finished ones, whichever comes first
    figures = dict(FIGURES, dv_vref_mv=3.5)
    simulate = Simulator(by_run={f"typical_sample_{near}": wake_columns(vref_mv=(3.5, 1, 1, 1))})
    results, check = stand_in(tmp_path, simulate, **{f"typical_sample_{near}": {"log": "", "figures": figures}})
    assert check == (f"typical_sample_{near}", "14n", [])
    assert [run for run, _ in simulate.decks] == ["typical_sample_3", f"typical_sample_{near}"]


@pytest.mark.parametrize("vref, wake, missed", [
    ((1.21, 1, 1, 1), (0.3, 0.3, 0.3, 0.3), "dv_vref_mv"),
    ((1, 1, 1, 1), (0.3, 0.3, 0.3, 0.307), "t_wake_50k")])
def test_a_finished_sample_that_does_not_give_its_figures_back_fails(tmp_path, vref, wake, missed, monkeypatch, capsys):
    # 0.21 mV of vref or 2.3% of t_wake away from what signoff measured
    simulate = Simulator(by_run={"typical_sample_1": wake_columns(wake, vref)})
    results, check = stand_in(tmp_path, simulate)
    assert check[0] == "typical_sample_1" and [text.split()[0] for text in check[2]] == [missed]


def test_within_the_agreement_the_check_passes(tmp_path):
    simulate = Simulator(by_run={"typical_sample_1": wake_columns((0.3, 0.3, 0.3, 0.305), (1.19, 1, 1, 1))})
    assert stand_in(tmp_path, simulate)[1][2] == []


# FAILURES

def test_a_stop_at_every_step_limit_fails(tmp_path):
    with pytest.raises(rerun.RerunError, match="every step limit"):
        stand_in(tmp_path, Simulator(stops=rerun.STEPS))


def test_another_sample_fails(tmp_path):
    with pytest.raises(rerun.RerunError, match="not the same sample"):
        stand_in(tmp_path, Simulator(by_run={"typical_sample_3": wake_columns(start=1.01)}))


@pytest.mark.parametrize("offset, fails", [(0.49e-3, False), (0.6e-3, True)])
def test_a_vref_that_parts_before_the_stop_is_another_sample(tmp_path, offset, fails):
    # the same first row, with vref_25k moved after 2 us, a little under or over 0.5 mV
    stopped = {name: values[:-1] for name, values in wake_columns().items()}
    again = wake_columns()
    again["vref_25k"] = [value + (offset if t > 2e-6 else 0.0) for t, value in zip(again["time"], again["vref_25k"])]
    simulate = Simulator(by_run={"typical_sample_3": again})
    if fails:
        with pytest.raises(rerun.RerunError, match=r"vref_25k differs from the stopped run by 0\.5\d* mV"):
            stand_in(tmp_path, simulate, typical_sample_3={"columns": stopped})
    else:
        assert stand_in(tmp_path, simulate, typical_sample_3={"columns": stopped})[0][0].run == "typical_sample_3"


@pytest.mark.parametrize("time, message", [(5e-6, "outside the logic edges"), (None, "gives no time")])
def test_a_stop_elsewhere_is_no_known_stop(tmp_path, time, message):
    log = stop_log(time) if time else "Timestep too small\n"
    with pytest.raises(rerun.RerunError, match=message):
        stand_in(tmp_path, Simulator(), typical_sample_3={"log": log, "figures": None})


def test_stops_in_both_edges_are_known(tmp_path):
    for time in (1.2e-6, 4.4e-6):
        results, _ = stand_in(tmp_path / str(time), Simulator(), typical_sample_3={"log": stop_log(time), "figures": None})
        assert results[0].run == "typical_sample_3"


@pytest.mark.parametrize("special, message", [
    ({"typical_sample_4": {"log": "singular matrix: check nodes a and b\n"}}, "singular matrix"),
    ({"typical_sample_4": {"log": "", "figures": None}}, "neither stopped nor measured"),
    ({"typical_sample_4": {"log": "", "figures": {"t_wake_6k25": 0.3}}}, "neither stopped nor measured"),
    ({"typical_sample_3": {"deck": DECK.replace("tran 5n 13.3u 0 1u", "tran 5n 13.3u")}}, "one tran line"),
    ({"typical_sample_3": {"deck": DECK + "tran 5n 13.3u 0 1u\n"}}, "one tran line"),
    # a tran line with no step limit, last before .endc, must not take the lines below it
    ({"typical_sample_3": {"deck": DECK.replace("tran 5n 13.3u 0 1u\nwrdata wake.dat pd", "wrdata wake.dat pd\ntran 5n 13.3u")}},
     "one tran line"),
])
def test_runs_nothing_can_stand_in_for_fail(tmp_path, special, message):
    with pytest.raises(rerun.RerunError, match=message):
        stand_in(tmp_path, Simulator(), **special)


# A CORNER'S RUN

@pytest.mark.parametrize("wake, misses", [((0.3, 0.3, 0.3, 1.999), []), ((0.3, 0.3, 0.3, 2.001), ["wake_50k"])])
def test_a_stopped_corner_run_is_judged_by_the_rows_at_the_corners(tmp_path, wake, misses):
    columns = wake_columns(wake)
    results, _ = stand_in(tmp_path, Simulator(by_run={"fast_hot": columns}), stopped=(), fast_hot={})
    assert [result.run for result in results] == ["fast_hot"]
    assert [miss.split(":")[0] for miss in results[0].misses] == misses


def test_a_stopped_corner_run_with_no_row_at_the_corners_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "wake_50k_mc"\nfigure = "wake.t_wake_50k"\nmax = 2.0\nsamples = 40\n')
    folder = tmp_path / "spec" / "wake"
    make_runs(folder, (), fast_hot={})
    with pytest.raises(rerun.RerunError, match="no row at the corners reads bench wake"):
        rerun.stand_in("wake", folder, [limits], tmp_path / "out", Simulator(), workers=1)


def test_a_missing_sample_run_fails(tmp_path):
    folder = tmp_path / "spec" / "wake"
    make_runs(folder, (3,))
    for path in (folder / "typical_sample_17").iterdir():
        path.unlink()
    (folder / "typical_sample_17").rmdir()
    with pytest.raises(rerun.RerunError, match="no run of sample 17"):
        rerun.stand_in("wake", folder, LIMITS, tmp_path / "out", Simulator(), workers=1)


def test_another_ngspice_failure_of_the_rerun_fails(tmp_path):
    with pytest.raises(rerun.RerunError, match="singular"):
        stand_in(tmp_path, Simulator(error="deck.log: singular matrix"))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(rerun.RerunError, match="no runs"):
        rerun.stand_in("wake", tmp_path / "none", LIMITS, tmp_path / "out", Simulator())
    folder = tmp_path / "spec" / "wake"
    make_runs(folder, (3,))
    (folder / "typical_sample_1" / "run.log").unlink()
    with pytest.raises(rerun.RerunError, match="no run.log"):
        rerun.stand_in("wake", folder, LIMITS, tmp_path / "out", Simulator())

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(rerun.RerunError, match="cannot read"):
        rerun.rows([LIMITS[0], garbled], "wake")
    with pytest.raises(rerun.RerunError, match="cannot read"):
        rerun.rows([tmp_path / "missing.toml"], "wake")
    with pytest.raises(rerun.RerunError, match="no row over mismatch samples"):
        rerun.rows(LIMITS, "nokit")

    broken = tmp_path / "broken" / "wake"
    make_runs(broken, (5,), typical_sample_5={"columns": None})
    (broken / "typical_sample_5" / "wake.dat").write_text(" time pd\n 0 nan\n")
    with pytest.raises(rerun.RerunError, match="nan"):
        rerun.stand_in("wake", broken, LIMITS, tmp_path / "out2", Simulator(), workers=1)


def test_a_row_over_a_statistic_of_the_samples_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "wake_sigma"\nfigure = "wake.t_wake_50k"\nmax = 0.1\n'
                      'samples = 40\nstatistic = "sigma"\n')
    with pytest.raises(rerun.RerunError, match="judges the sigma of its samples"):
        rerun.rows([limits], "wake")


def test_rows_read_from_the_limits():
    rows = {row: (figure, low, high, samples) for row, figure, low, high, samples in rerun.rows(LIMITS, "wake")}
    assert rows == {"wake_6k25_mc": ("t_wake_6k25", None, 2.0, 40), "wake_12k5_mc": ("t_wake_12k5", None, 2.0, 40),
                    "wake_25k_mc": ("t_wake_25k", None, 2.0, 40), "wake_50k_mc": ("t_wake_50k", None, 2.0, 40),
                    "dv_vref_mv_mc": ("dv_vref_mv", None, 4, 40)}


def command(tmp_path, pending_text, columns, name="typical_sample_7", stopped=(7,), **special):
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    make_runs(tmp_path / "spec" / "wake", stopped, **special)
    return cli.main(["rerun", "wake", "--runs", str(tmp_path / "spec" / "wake"), "--output", str(tmp_path / "out"),
                     "--limits", *map(str, LIMITS), "--pending", str(pending)])


def test_command_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    columns = wake_columns((0.3, 0.3, 0.3, 2.5))
    monkeypatch.setattr(spice, "run", Simulator(by_run={"typical_sample_7": columns}))
    # a row of another name in the list changes nothing
    code = command(tmp_path, "tia:spec:wake_50k    open\n", columns, typical_sample_7={"columns": columns})
    assert code == 1
    captured = capsys.readouterr()
    assert "wake_50k_mc: 2.4995 (at most 2)" in captured.out and "misses of rows not in" in captured.err


def test_a_miss_of_a_row_in_the_pending_list_fails_nothing(tmp_path, monkeypatch, capsys):
    columns = wake_columns((0.3, 0.3, 0.3, 2.5))
    monkeypatch.setattr(spice, "run", Simulator(by_run={"typical_sample_7": columns}))
    code = command(tmp_path, "tia:spec:wake_50k_mc    open\n", columns, typical_sample_7={"columns": columns})
    assert code == 0
    assert "every miss is of a row that" in capsys.readouterr().out


@pytest.mark.parametrize("listed", ["", "tia:spec:dv_vref_mv_mc    open\ntia:spec:dv_vref_mv    open\n"])
def test_a_check_that_misses_fails_whatever_the_pending_list_holds(tmp_path, monkeypatch, capsys, listed):
    # sample 1, the check, gives dv_vref_mv 0.21 mV away from what signoff measured: the
    # shorter step is then no stand-in for any run, whichever rows are open
    monkeypatch.setattr(spice, "run", Simulator(by_run={"typical_sample_1": wake_columns(vref_mv=(1.21, 1, 1, 1))}))
    assert command(tmp_path, listed, None) == 1
    assert "does not give its own figures back" in capsys.readouterr().err


def test_a_missing_pending_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", Simulator())
    make_runs(tmp_path / "spec" / "wake", (7,))
    code = cli.main(["rerun", "wake", "--runs", str(tmp_path / "spec" / "wake"), "--output", str(tmp_path / "out"),
                     "--limits", *map(str, LIMITS), "--pending", str(tmp_path / "none")])
    assert code == 1
