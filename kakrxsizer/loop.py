"""Small-signal loop of the receive TIA, with the sensor capacitance inside it."""

import math
from dataclasses import dataclass

import numpy as np

FREQUENCIES = np.logspace(3, 10, 1401)  # Hz, 200 points a decade
REFERENCE = 100e3  # Hz, where the transimpedance is read


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Amplifier:
    """Input pair to the high-impedance node, then the source follower to out.

    gm is the transconductance of one input device. Half the signal reaches the node
    through the fold alone and half through the fold and the mirror, so a mirror pole
    gives a pole-zero pair. The follower is either a conductance gf with
    transconductance gm_follower, loaded by the real network at out, or, when
    follower_pole is given, an unloaded gain with that one pole."""
    gm: float
    gout: float
    chigh: float
    gm_follower: float = 0.0
    gf: float = 0.0
    follower_gain: float = 1.0
    follower_pole: float | None = None
    fold: float | None = None
    mirror: float | None = None

    @classmethod
    def from_fu(cls, fu, *, gm=1e-3, gain=1e5, **others):
        """An amplifier with the unity-gain frequency fu (Hz), for hand-worked cases."""
        gain_follower = others.get("follower_gain", 1.0)
        chigh = gm * gain_follower / (2 * math.pi * fu)
        return cls(gm=gm, gout=gm * gain_follower / gain, chigh=chigh, **others)


@dataclass(frozen=True)
class Feedback:
    """One gain setting: rf in parallel with cf, in series with the switch rsw to out.
    cin is everything at in, cx the junctions between the branch and its switch, and
    cload everything at out that is not the feedback network."""
    rf: float
    cf: float
    cin: float
    rsw: float = 0.0
    cx: float = 0.0
    cload: float = 2e-12


@dataclass(frozen=True)
class Result:
    tz: float          # Ohm at REFERENCE
    bandwidth: float   # Hz, -3 dB against tz
    peaking: float     # dB above tz, 0 without peaking
    crossover: float   # Hz, loop gain 1
    margin: float      # degrees, from the unwrapped phase


# NETWORK

def _transfer(amplifier, feedback, frequencies, injected):
    """Node voltages (in, x, out, hi) for each frequency.

    injected = "current": 1 A into in, the closed loop.
    injected = "return": the input pair's controlling voltage replaced by 1 V, the
    return ratio of the loop."""
    f = np.asarray(frequencies, dtype=float)
    s = 2j * math.pi * f
    count = f.size
    rsw = max(feedback.rsw, 1e-3)
    yrc = 1 / feedback.rf + s * feedback.cf

    gm = amplifier.gm * np.ones(count, dtype=complex)
    if amplifier.fold is not None:
        gm = gm / (1 + 1j * f / amplifier.fold)
    if amplifier.mirror is not None:
        gm = gm * 0.5 * (1 + 1 / (1 + 1j * f / amplifier.mirror))

    matrix = np.zeros((count, 4, 4), dtype=complex)
    source = np.zeros((count, 4), dtype=complex)
    IN, X, OUT, HI = range(4)

    matrix[:, IN, IN] = s * feedback.cin + yrc
    matrix[:, IN, X] = -yrc
    matrix[:, X, X] = s * feedback.cx + yrc + 1 / rsw
    matrix[:, X, IN] = -yrc
    matrix[:, X, OUT] = -1 / rsw

    if amplifier.follower_pole is None:
        if not amplifier.gf > 0:
            raise LoopError("the follower needs a conductance gf, or a fixed pole")
        matrix[:, OUT, OUT] = s * feedback.cload + 1 / rsw + amplifier.gf
        matrix[:, OUT, X] = -1 / rsw
        matrix[:, OUT, HI] = -amplifier.gm_follower
    else:
        # a fixed pole: out follows hi and the network does not load it
        matrix[:, OUT, OUT] = 1
        matrix[:, OUT, HI] = -amplifier.follower_gain / (1 + 1j * f / amplifier.follower_pole)

    matrix[:, HI, HI] = amplifier.gout + s * amplifier.chigh
    if injected == "current":
        matrix[:, HI, IN] = gm
        source[:, IN] = 1
    elif injected == "return":
        source[:, HI] = -gm
    else:
        raise ValueError(injected)
    return np.linalg.solve(matrix, source[..., None])[..., 0]


def loop_gain(amplifier, feedback, frequencies=FREQUENCIES):
    """Return ratio of the loop at each frequency, positive at low frequency."""
    return -_transfer(amplifier, feedback, frequencies, "return")[:, 0]


def transimpedance(amplifier, feedback, frequencies=FREQUENCIES):
    """vout / iin at each frequency (Ohm, complex)."""
    return _transfer(amplifier, feedback, frequencies, "current")[:, 2]


# MEASURES

def _log_crossing(frequencies, values, level, index):
    """Frequency between index and index + 1 where values pass level, on log scales."""
    x0, x1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
    y0, y1 = math.log(values[index]), math.log(values[index + 1])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def margin(frequencies, loop):
    """(crossover in Hz, phase margin in degrees) of a sampled loop gain.

    At the lowest frequency a negative feedback loop lies between 0 and -90 degrees, and an
    inverted one between 180 and 90, so the phase there must lie between -135 and 45
    degrees. The phase is unwrapped
    from there, so a loop that lags by more than 180 degrees at its crossover gives a
    negative margin, never one near 360."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or loop.shape != frequencies.shape:
        raise LoopError("a loop gain needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain has values that are not finite")
    if not (frequencies[0] > 0 and np.all(np.diff(frequencies) > 0)):
        raise LoopError("the frequencies must be positive and rise")
    size = np.abs(loop)
    if not size[0] > 1:
        raise LoopError(f"the loop gain is {size[0]:.3g} at {frequencies[0]:.3g} Hz, not above 1")
    start = math.degrees(np.angle(loop[0]))
    if not -135 < start < 45:
        raise LoopError(f"the loop gain has a phase of {start:.1f} degrees at {frequencies[0]:.3g} Hz, "
                        f"nearer an inverted loop (90 to 180) than a negative feedback loop (0 to -90)")
    below = np.nonzero(size <= 1)[0]
    if below.size == 0:
        raise LoopError(f"the loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")
    index = int(below[0]) - 1
    crossover = _log_crossing(frequencies, size, 1.0, index)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x = np.log(frequencies[index:index + 2])
    at = np.interp(math.log(crossover), x, phase[index:index + 2])
    return crossover, 180.0 + float(at)


def bandwidth(frequencies, response, reference=REFERENCE):
    """(transimpedance at reference, -3 dB frequency above it, peaking in dB)."""
    frequencies = np.asarray(frequencies, dtype=float)
    size = np.abs(np.asarray(response))
    if size.shape != frequencies.shape or not np.all(np.isfinite(size)):
        raise LoopError("the response needs one finite value for each frequency")
    if not frequencies[0] <= reference <= frequencies[-1]:
        raise LoopError(f"the reference {reference:g} Hz is outside the frequencies")
    tz = float(np.exp(np.interp(math.log(reference), np.log(frequencies), np.log(size))))
    above = frequencies >= reference
    low = np.nonzero(above & (size < tz / math.sqrt(2)))[0]
    if low.size == 0:
        raise LoopError(f"the response does not fall by 3 dB up to {frequencies[-1]:.3g} Hz")
    index = int(low[0]) - 1
    edge = _log_crossing(frequencies, size, tz / math.sqrt(2), index)
    peaking = max(0.0, 20 * math.log10(float(size[above].max()) / tz))
    return tz, edge, peaking


def solve(amplifier, feedback, frequencies=FREQUENCIES):
    """Transimpedance, bandwidth, peaking, crossover and margin of one setting."""
    crossover, phase_margin = margin(frequencies, loop_gain(amplifier, feedback, frequencies))
    tz, edge, peaking = bandwidth(frequencies, transimpedance(amplifier, feedback, frequencies))
    return Result(tz=tz, bandwidth=edge, peaking=peaking, crossover=crossover, margin=phase_margin)


# WORST CASES

def worst(results, figure, least=True):
    """(key, value) of the least (or greatest) figure over a mapping of results.

    Equal values keep the first key in the mapping's order."""
    if not results:
        raise LoopError(f"no results to take the worst {figure} from")
    chosen = None
    for key, result in results.items():
        value = result[figure] if isinstance(result, dict) else getattr(result, figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"{figure} of {key} is {value!r}, not a finite number")
        if chosen is None or (value < chosen[1] if least else value > chosen[1]):
            chosen = (key, value)
    return chosen


def least_over(keys, evaluate, floor=-math.inf):
    """(key, value) of the least evaluate(key) over keys, stopping at the first value
    below floor, where the rest cannot change a verdict against it."""
    chosen = None
    for key in keys:
        value = evaluate(key)
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise LoopError(f"{key}: {value!r} is not a number")
        if chosen is None or value < chosen[1]:
            chosen = (key, value)
        if value < floor:
            break
    if chosen is None:
        raise LoopError("nothing to take the least from")
    return chosen
