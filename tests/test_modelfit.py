import math

import numpy as np
import pytest

from ducvga_meas import MeasError, model, modelfit

BAND_FREQS = np.concatenate([np.arange(0.725e9, 0.9626e9, 25e6), np.arange(1.8e9, 2.1751e9, 25e6)])


# RESPONSE FIT

@pytest.mark.parametrize("a1, fh, f0, q", [(-7.9, 146e6, 9.9e9, 0.21), (-2.1, 56e6, 4.0e9, 0.50),
                                           (1.3, 80e6, 3.0e9, 0.90)])
def test_fit_recovers_a_known_response(a1, fh, f0, q):
    known = modelfit.Response(a1, fh, f0, q)
    fitted = modelfit.fit_response(BAND_FREQS, known(BAND_FREQS))
    assert fitted.a1 == pytest.approx(a1, rel=1e-6)
    assert fitted.fh == pytest.approx(fh, rel=1e-5)
    assert fitted.f0 == pytest.approx(f0, rel=1e-5)
    assert fitted.q == pytest.approx(q, rel=1e-5)


def test_response_has_its_mid_band_gain_between_the_corners():
    response = modelfit.Response(-5.0, 1e6, 1e12, 0.5)
    assert response(1e9) == pytest.approx(-5.0, rel=1e-3)


def test_fit_needs_enough_samples():
    with pytest.raises(MeasError, match="at least 5 samples"):
        modelfit.fit_response(BAND_FREQS[:4], np.ones(4))


def test_fit_refuses_a_response_with_no_high_pass_corner():
    # A flat gain with a single pole has no corner below the band for the form to take.
    h = -3.0 / (1 + 1j * BAND_FREQS / 5e9)
    with pytest.raises(MeasError, match="no real high-pass corner"):
        modelfit.fit_response(BAND_FREQS, h)


# PORT AND NOISE

def test_parallel_rc_is_recovered():
    z = modelfit.rc_impedance(46.3, 1.3e-12, BAND_FREQS)
    resistance, capacitance = modelfit.fit_rc(BAND_FREQS, z)
    assert resistance == pytest.approx(46.3, rel=1e-9)
    assert capacitance == pytest.approx(1.3e-12, rel=1e-9)


def test_rc_fit_refuses_a_negative_resistance():
    with pytest.raises(MeasError, match="no positive real part"):
        modelfit.fit_rc(BAND_FREQS, -50 + 0 * BAND_FREQS)


def test_input_noise_is_recovered():
    density = modelfit.input_noise(0.38e-9, 3.2e9, BAND_FREQS)
    en, fn = modelfit.fit_input_noise(BAND_FREQS, density)
    assert en == pytest.approx(0.38e-9, rel=1e-9)
    assert fn == pytest.approx(3.2e9, rel=1e-9)


def test_falling_noise_is_taken_as_flat():
    en, fn = modelfit.fit_input_noise(BAND_FREQS, 1e-18 * (1 - 0.01 * (BAND_FREQS / 1e9) ** 2))
    assert fn == modelfit.FLAT_NOISE_HZ
    assert en ** 2 == pytest.approx(1e-18, rel=0.05)


def test_noise_below_the_source_is_refused():
    with pytest.raises(MeasError, match="not positive"):
        modelfit.fit_input_noise(BAND_FREQS, -1e-19 + 0 * BAND_FREQS)


# CUBIC FROM TWO TONES

def two_tone_record(amplitude, a1, a3, response, a5=0.0):
    """x and y over 60 ns: y is a1 x + a3 x^3 + a5 x^5 through the response's shape, which is
    applied exactly because every product of 900 and 950 MHz repeats in 20 ns."""
    time = np.arange(0, 60e-9, 5e-12)
    x = amplitude * (np.sin(2 * np.pi * 900e6 * time) + np.sin(2 * np.pi * 950e6 * time))
    u = a1 * x + a3 * x ** 3 + a5 * x ** 5
    spectrum = np.fft.rfft(u)
    freq = np.fft.rfftfreq(len(u), time[1] - time[0])
    shape = np.ones_like(spectrum)
    shape[1:] = response(freq[1:]) / response.a1
    shape[0] = 0
    return time, x, np.fft.irfft(spectrum * shape, len(u))


@pytest.mark.parametrize("a3", [-5.45, 5.45, -97.0])
def test_cubic_and_its_sign_come_back_from_two_tones(a3):
    response = modelfit.Response(-2.15, 56e6, 4.0e9, 0.5)
    high = two_tone_record(14e-3, response.a1, a3, response)
    low = two_tone_record(4.4e-3, response.a1, a3, response)
    fitted, phase, slope = model.block_cubic(high, low, response)
    assert fitted == pytest.approx(a3, rel=1e-3)
    assert slope == pytest.approx(3.0, abs=0.01)
    assert abs(phase) == pytest.approx(0.0 if a3 / response.a1 > 0 else 180.0, abs=0.5)


def test_slope_shows_where_the_fifth_order_bends_it():
    response = modelfit.Response(-2.15, 56e6, 4.0e9, 0.5)
    high = two_tone_record(0.3, response.a1, -5.45, response, a5=300.0)
    low = two_tone_record(0.095, response.a1, -5.45, response, a5=300.0)
    _, _, slope = model.block_cubic(high, low, response)
    assert abs(slope - 3.0) > 0.15


def test_chain_intercept_of_a_known_cubic():
    # a1 = 5, a3 = -20 on the EMF: A_IIP3 = sqrt(4/3 a1/a3) = 0.577 V, +5.2 dBm available from 50 ohm.
    response = modelfit.Response(5.0, 1e3, 1e15, 0.5)
    records = []
    for amplitude in (11.247e-3, 3.5566e-3):
        time, x, y = two_tone_record(amplitude, 5.0, -20.0, response)
        records.append((time, x, y))
    iip3, slope = model.chain_iip3(*records)
    assert iip3 == pytest.approx(10 * np.log10(4 / 3 * 5 / 20 / 400 / 1e-3), abs=0.02)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_cubic_is_refused_without_distortion_above_the_floor():
    response = modelfit.Response(-2.15, 56e6, 4.0e9, 0.5)
    time, x, y = two_tone_record(4.4e-3, response.a1, -5.45, response)
    drift = 1e-3 * time / time[-1]
    with pytest.raises(MeasError, match="empty bins"):
        model.block_cubic((time, x, y + drift), (time, x, y + drift), response)


def test_intercept_of_a_cubic():
    assert modelfit.iip3_amplitude(-2.0, -6.0) == pytest.approx(math.sqrt(4 / 9))
    with pytest.raises(MeasError):
        modelfit.iip3_amplitude(-2.0, 0.0)


# RUN FOLDER

def test_subcircuits_are_found_by_name():
    text = ".subckt ducvga a b\nx1 a b lna\n.ends\n* note\n.SUBCKT lna a b\nR1 a b 1\n.ends lna\n"
    blocks = model.subckt_blocks(text)
    assert [name for name, _ in blocks] == ["ducvga", "lna"]
    assert blocks[1][1].endswith(".ends lna")


def test_model_cards_hold_every_code():
    lna = {"response": modelfit.Response(-7.9, 146e6, 9.9e9, 0.21), "rin": 46.3, "cin": 1.3e-12,
           "en": 0.38e-9, "fn": 1e15}
    vga = {"responses": {code: modelfit.Response(-0.35 - 0.25 * code, 57e6, 4.5e9, 0.5) for code in range(8)},
           "rin": 4.7e3, "cin": 0.18e-12, "en": 1.36e-9, "fn": 8.7e9}
    cards = model.model_cards(lna, vga, -97.0, {code: -1.0 - code for code in range(8)})
    for code in range(8):
        for name in ("a1", "a3", "fh", "f0", "q"):
            assert f"{name}_{code}=" in cards
    assert "a3_7=-8" in cards
