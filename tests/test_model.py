import math

import numpy as np
import pytest

from sutarc.measure import MeasureError
from sutarc.model import Law, Model, fit_law, residuals


def cubic(b1, b3, limit, p0=0.0, p2=0.0):
    return Law(np.array([b1 * limit, b3 * limit**3]), np.array([p0, p2 * limit**2]), limit, limit)


def linear(gain, limit):
    return Law(np.array([gain * limit]), np.array([0.0]), limit, limit)


# FIT

def test_cubic_law_comes_back_from_its_samples():
    amplitude = np.geomspace(0.02, 0.5, 11)
    ratio = (5 - 4 * amplitude**2) * np.exp(1j * (0.3 + 0.5 * amplitude**2))
    law = fit_law(amplitude, ratio)
    assert law.coefficient(1) == pytest.approx(5, rel=1e-9)
    assert law.coefficient(3) == pytest.approx(-4, rel=1e-8)
    assert abs(law.coefficient(5)) < 1e-7
    assert abs(law.coefficient(7)) < 1e-6
    assert law.pm[0] == pytest.approx(0.3, abs=1e-9)
    assert law.pm[1] / law.scale**2 == pytest.approx(0.5, rel=1e-8)
    gain_db, phase_deg = residuals(law, amplitude, ratio)
    assert gain_db < 1e-9 and phase_deg < 1e-9


def test_fit_keeps_the_sign_of_compression_and_of_phase():
    amplitude = np.geomspace(0.02, 0.5, 11)
    expanding = fit_law(amplitude, (5 + 4 * amplitude**2) * np.exp(-0.5j * amplitude**2))
    assert expanding.coefficient(3) == pytest.approx(4, rel=1e-8)
    assert expanding.phase(0.5) - expanding.phase(0) == pytest.approx(-0.125, rel=1e-8)


def test_law_refuses_an_input_past_its_sweep():
    law = cubic(5, -4, 0.5)
    law(np.array([0.5]))
    with pytest.raises(MeasureError):
        law(np.array([0.51]))


@pytest.mark.parametrize("amplitude, ratio", [
    (np.geomspace(0.5, 0.02, 11), np.full(11, 5.0 + 0j)),  # falling
    (np.geomspace(0.02, 0.5, 4), np.full(4, 5.0 + 0j)),  # too few steps
    (np.append(np.geomspace(0.02, 0.5, 10), np.nan), np.full(11, 5.0 + 0j)),
    (np.geomspace(0.02, 0.5, 11), np.append(np.full(10, 5.0 + 0j), 0)),
    (np.geomspace(0.02, 0.5, 11), np.full(10, 5.0 + 0j)),  # lengths differ
])
def test_garbled_sweep_fails(amplitude, ratio):
    with pytest.raises(MeasureError):
        fit_law(amplitude, ratio)


# AMPLIFIER FIGURES

def test_p1db_of_a_cubic_main_stage():
    gain, c3 = 2.0, -0.8
    model = Model(linear(gain, 10.0), cubic(3, 3 * c3, 1.5))
    pin, pout = model.p1db()

    x_ref = gain * math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10))
    target = abs(1 + c3 * x_ref**2) * 10 ** (-1 / 20)
    x = math.sqrt((1 - target) / -c3)
    expected_pin = 10 * math.log10((x / gain) ** 2 / (8 * 50) / 1e-3)
    assert pin == pytest.approx(expected_pin, abs=0.01)

    small_gain_db = 10 * math.log10((3 * gain) ** 2 * 4)
    assert pout == pytest.approx(pin + small_gain_db + 20 * math.log10(abs(1 + c3 * x_ref**2)) - 1, abs=0.01)


# A main stage that expands before it compresses: out/in = b1 + b3 x^2 + b5 x^4
# with b3 > 0 and b5 < 0 peaks at x^2 = b3 / (2 |b5|), 1.02 dB above b1. The
# gain falls to a target T where b5 y^2 + b3 y + b1 - T = 0 with y = x^2, on
# the root past the peak.
EXPANDING = (3.0, 3.0, -6.0)


def expanding(limit):
    b1, b3, b5 = EXPANDING
    return Law(np.array([b1 * limit, b3 * limit**3, b5 * limit**5]), np.array([0.0]), limit, limit)


def expanding_gain(x):
    b1, b3, b5 = EXPANDING
    return b1 + b3 * x**2 + b5 * x**4


def expanding_drive(target):
    b1, b3, b5 = EXPANDING
    return math.sqrt((-b3 - math.sqrt(b3**2 - 4 * b5 * (b1 - target))) / (2 * b5))


def test_p1db_of_an_expanding_law_holds_to_the_small_signal_gain():
    gain = 2.0
    model = Model(linear(gain, 10.0), expanding(0.9))

    x_ref = gain * math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10))
    reference = expanding_gain(x_ref)
    b1, b3, b5 = EXPANDING
    peak = expanding_gain(math.sqrt(b3 / (2 * -b5)))
    assert peak == pytest.approx(3.375)

    def p1db_against(level):
        x = expanding_drive(level * 10 ** (-1 / 20))
        pin = 10 * math.log10((x / gain) ** 2 / (8 * 50) / 1e-3)
        pout = 10 * math.log10((level * 10 ** (-1 / 20) * x) ** 2 / (2 * 50) / 1e-3)
        return pin, pout

    small_signal, against_peak = p1db_against(reference), p1db_against(peak)
    # The peak lies 0.89 dB above the gain at -20 dBm, so a threshold held to
    # the peak is met 0.68 dB of drive earlier, at 0.21 dB more output
    assert 20 * math.log10(peak / reference) == pytest.approx(0.890, abs=0.001)
    assert small_signal[0] - against_peak[0] == pytest.approx(0.680, abs=0.001)
    assert small_signal[1] - against_peak[1] == pytest.approx(-0.210, abs=0.001)

    pin, pout = model.p1db()
    assert pin == pytest.approx(small_signal[0], abs=0.01)
    assert pout == pytest.approx(small_signal[1], abs=0.01)
    gain_db = model.sweep(np.array([-20.0, pin]))["gain_db"]
    assert gain_db[0] - gain_db[1] == pytest.approx(1.0, abs=1e-3)


def test_p1db_needs_compression_inside_the_laws():
    model = Model(linear(2.0, 0.5), linear(3.0, 1.5))
    with pytest.raises(MeasureError):
        model.p1db()


def test_two_tone_products_of_a_cubic_law():
    b1, b3 = 3.0, -2.0
    model = Model(linear(1.0, 10.0), cubic(b1, b3, 2.0))
    tone = 0.2
    pout, imd3 = model.two_tone(tone)
    carrier = b1 * tone + 3 * b3 * tone**3
    assert imd3 == pytest.approx(20 * math.log10(abs(b3) * tone**3 / abs(carrier)), abs=1e-6)
    assert pout == pytest.approx(10 * math.log10(2 * carrier**2 / 100 / 1e-3), abs=1e-6)


def test_two_tone_search_lands_on_its_output():
    model = Model(linear(1.0, 10.0), cubic(3.0, -2.0, 2.0))
    pav, imd3 = model.two_tone_at(5.0)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pav / 10))
    assert model.two_tone(emf)[0] == pytest.approx(5.0, abs=1e-6)
    assert imd3 < -20


def test_third_order_products_fall_twice_as_fast_as_the_output():
    model = Model(linear(1.0, 10.0), cubic(3.0, -0.2, 2.0))
    first = model.two_tone_at(0.0)[1]
    second = model.two_tone_at(-3.0)[1]
    assert first - second == pytest.approx(6.0, abs=0.1)


def test_stage_shape_scales_the_main_stage_input():
    base = Model(linear(2.0, 10.0), cubic(3.0, -0.8, 1.5))
    lower = base.at(1.0, 0.5)
    assert lower.sweep(np.array([-50.0]))["gain_db"][0] == pytest.approx(
        base.sweep(np.array([-50.0]))["gain_db"][0] - 6.02, abs=0.01)
    assert lower.p1db(-40)[0] == pytest.approx(base.p1db(-40)[0] + 6.02, abs=0.02)
