import importlib.util
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, bench_deck, bench_script, ngspice
from kakrxsizer import design, spice

CORNERS = spice.corners()
SIZES = design.load(ROOT / "design" / "tia.toml")
SETTINGS = ("6k25", "12k5", "25k", "50k")
BOLTZMANN = 1.380649e-23


settle = bench_script("settle")
spec_peaking = importlib.util.spec_from_file_location("peaking", ROOT / "study" / "tia_results" / "peaking.py")
peaking = importlib.util.module_from_spec(spec_peaking)
spec_peaking.loader.exec_module(peaking)
margin = bench_script("margin")


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The ac and loop benches at each corner: vout of each setting against frequency, and
    the margins of margin.py, or the error of a run that did not finish."""
    folder = tmp_path_factory.mktemp("small_signal")

    def one(job):
        bench, name = job
        try:
            run = spice.run(bench_deck(ROOT / "benches" / f"{bench}.sp", CORNERS[name]), folder / f"{bench}-{name}")
            if bench == "loop":
                return job, margin.margins(run.folder / "loop.dat")
            return job, settle.read(run.folder / "ac.dat")
        except (spice.SpiceError, settle.SettleError, margin.MarginError) as error:
            return job, error

    jobs = [(bench, name) for bench in ("ac", "loop") for name in CORNERS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return dict(pool.map(one, jobs))


def finished(benches, bench, corner):
    result = benches[(bench, corner)]
    if isinstance(result, Exception):
        pytest.fail(f"the {bench} bench did not finish at {corner}: {result}")
    return result


def response(columns, setting):
    frequencies = columns["frequency"]
    values = [complex(a, b) for a, b in zip(columns[f"re_{setting}"], columns[f"im_{setting}"])]
    return frequencies, values


def bandwidth(frequencies, values):
    """-3 dB frequency against the 100 kHz value, as benches/ac.sp reads bw_50k."""
    corner = abs(peaking.at(frequencies, values, 100e3)) / math.sqrt(2)
    for i in range(1, len(frequencies)):
        if frequencies[i] > 100e3 and abs(values[i]) < corner:
            low, high = math.log10(frequencies[i - 1]), math.log10(frequencies[i])
            part = (corner - abs(values[i - 1])) / (abs(values[i]) - abs(values[i - 1]))
            return 10 ** (low + part * (high - low))
    raise AssertionError("the response never falls 3 dB")


# THE SIZING'S LOOP MODEL AGAINST THE BENCHES

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("setting", SETTINGS)
def test_predicted_bandwidth_within_20_percent(benches, corner, setting):
    frequencies, values = response(finished(benches, "ac", corner), setting)
    measured = bandwidth(frequencies, values) / 1e6
    predicted = SIZES["figures"][corner][f"bw_{setting}_mhz"]
    assert abs(predicted - measured) <= 0.2 * measured, f"{predicted:.3f} MHz predicted, {measured:.3f} MHz measured"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("setting", SETTINGS)
def test_predicted_margin_within_20_percent(benches, corner, setting):
    measured = finished(benches, "loop", corner)[f"pm_{setting}"]
    predicted = SIZES["figures"][corner][f"pm_{setting}_deg"]
    assert abs(predicted - measured) <= 0.2 * measured, f"{predicted:.1f} degrees predicted, {measured:.1f} measured"


def test_bandwidth_of_the_data_is_the_one_the_bench_prints(benches, tmp_path):
    # bw_50k of the deck's own lines and of the data it writes, at typical
    run = spice.run(bench_deck(ROOT / "benches" / "ac.sp", CORNERS["typical"]), tmp_path)
    printed = run.figures(["bw_50k"])["bw_50k"]
    frequencies, values = response(settle.read(run.folder / "ac.dat"), "50k")
    assert bandwidth(frequencies, values) / 1e6 == pytest.approx(printed, rel=1e-4)


# THE LOOP BENCH AGAINST THE CLOSED LOOP OF THE AC BENCH

def test_margin_against_the_closed_loop_at_6k25(benches):
    # The transimpedance over the feedback impedance Rf || CF is the closed loop's own
    # response, which at 6.25 kOhm is close to two poles. Its q is the magnitude where the
    # phase has turned 90 degrees, over the magnitude at 100 kHz, and q gives the margin
    # (study/tia_results/peaking.py). A margin read 15 degrees off would be twice the
    # 7.5 degrees allowed here.
    rf = SIZES["fb"]["unit"]["r_ohm"]
    cf = SIZES["fb"]["cf"]["c_pf"][0] * 1e-12
    from_q = peaking.margin_from_q(peaking.closed_loop_q(finished(benches, "ac", "typical"), "6k25", rf, cf))
    loop = finished(benches, "loop", "typical")["pm_6k25"]
    assert abs(from_q - loop) < 7.5, f"{loop:.1f} degrees from the loop bench, {from_q:.1f} from the closed loop"


def test_margin_from_q_by_hand():
    # q of 1/sqrt(2) belongs to 65.5 degrees, and q of 1 to 51.8 degrees
    assert peaking.margin_from_q(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.05)
    assert peaking.margin_from_q(1.0) == pytest.approx(51.83, abs=0.05)


# NOISE

def test_noise_within_20_percent_of_the_tool(tmp_path):
    run = spice.run(bench_deck(ROOT / "benches" / "noise.sp", CORNERS["fast_hot"]), tmp_path)
    measured = run.figures(["in_2meg_50k"])["in_2meg_50k"]
    predicted = SIZES["figures"]["fast_hot"]["noise_50k_pa"]
    assert abs(predicted - measured) <= 0.2 * measured, f"{predicted:.3f} pA/rtHz predicted, {measured:.3f} measured"


def test_feedback_resistor_noise_at_85_c_is_4kt_over_r(tmp_path):
    # the eight rppd units of the 50 kOhm branch at fast_hot, alone: their noise current
    # from .noise against 4kT/R by hand, with R from an operating point of the same run
    corner = CORNERS["fast_hot"]
    bank = SIZES["fb"]["unit"]
    units = "\n".join(f"xr{index} n{index} n{index + 1} 0 rppd w={bank['w']}u l={bank['l']}u m=1 b=0"
                      for index in range(8))
    deck = "\n".join([
        "feedback resistor noise", *corner.lines(), units, "vs n8 0 dc 0", "is 0 n0 dc 1u ac 1",
        ".control", "set num_threads=1", "op", "let ohm = v(n0) / 1u", "print ohm",
        "noise v(n0) is lin 1 2meg 2meg", "setplot noise1", "let current = inoise_spectrum", "print current",
        ".endc", ".end"])
    figures = ngspice(tmp_path, deck)
    by_hand = math.sqrt(4 * BOLTZMANN * (corner.temp + 273.15) / figures["ohm"])
    assert 40e3 < figures["ohm"] < 60e3
    assert figures["current"] == pytest.approx(by_hand, rel=0.02)
