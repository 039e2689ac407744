import pytest

from kakrxsizer import noise


# HAND CALCULATIONS

def test_resistor_term_at_50_kohm_and_85_c():
    # sqrt(4 x 1.380649e-23 J/K x 358.15 K / 50 kOhm) = 0.629 pA/rtHz
    assert noise.resistor(50e3, 85.0) == pytest.approx(0.629e-12, rel=0.01)


def test_admittance_of_the_input_at_2_mhz():
    # 1/50 kOhm = 20 uS, 2 pi x 2 MHz x 4.14 pF = 52.0 uS, together 55.7 uS
    assert noise.admittance(2e6, 50e3, 4.14e-12) == pytest.approx(55.7e-6, rel=0.005)


def test_input_pair_alone_by_hand():
    # two devices of 4kT (2/3) gm each, gm 1 mS at 300 K: sqrt(2 x 4kT x 2/3 / gm) = 4.70 nV/rtHz
    gm = 1e-3
    drain = 4 * noise.BOLTZMANN * 300.0 * (2 / 3) * gm
    assert noise.amplifier(gm, [drain]) == pytest.approx(4.70e-9, rel=0.005)


# SCALING

def test_doubled_amplifier_noise_doubles_its_term_alone():
    terms = dict(rf=50e3, ct=4.1e-12, temp=85.0, reference_voltage=5.4e-9)
    single = noise.input_current(2e6, amplifier_voltage=8.5e-9, **terms)
    double = noise.input_current(2e6, amplifier_voltage=17e-9, **terms)
    assert double.amplifier == pytest.approx(2 * single.amplifier, rel=1e-12)
    assert double.resistor == single.resistor
    assert double.reference == single.reference
    assert double.total > single.total


def test_four_times_the_drain_noise_doubles_the_voltage():
    assert noise.amplifier(1e-3, [4e-24, 8e-24]) == pytest.approx(2 * noise.amplifier(1e-3, [1e-24, 2e-24]))


def test_terms_add_as_powers():
    terms = noise.Noise(resistor=3e-13, amplifier=4e-13, reference=0.0)
    assert terms.total == pytest.approx(5e-13)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("rf", [0.0, -50e3, float("nan"), "50k", None])
def test_bad_resistor_fails(rf):
    with pytest.raises(noise.NoiseError):
        noise.resistor(rf, 27.0)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(noise.NoiseError):
        noise.resistor(50e3, -300.0)


def test_missing_or_negative_drain_noise_fails():
    with pytest.raises(noise.NoiseError, match="no drain noise"):
        noise.amplifier(1e-3, [])
    with pytest.raises(noise.NoiseError):
        noise.amplifier(1e-3, [1e-24, -1e-24])
    with pytest.raises(noise.NoiseError):
        noise.amplifier(0.0, [1e-24])


def test_negative_amplifier_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.input_current(2e6, rf=50e3, ct=4e-12, temp=27.0, amplifier_voltage=-1e-9, reference_voltage=0.0)
