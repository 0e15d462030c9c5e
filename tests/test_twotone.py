import numpy as np
import pytest

from ducvga_meas import MeasError, twotone

RS = 50.0


def jittered_time(stop, seed=7, shortest=4e-12, longest=20e-12):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def test_amplitudes_on_a_nonuniform_grid():
    time = jittered_time(30e-9)
    vin = 0.2 + tone(time, 900e6, 5e-3, 0.7)
    vmix = tone(time, 900e6, 0.15, -1.1) + tone(time, 1.8e9, 0.02) + tone(time, 450e6, 0.05)
    (amp_in,), (amp_mix,) = twotone.tone_amplitudes(time, [vin, vmix], [900e6], 20e-9, 900e6)
    assert amp_in == pytest.approx(5e-3, rel=1e-4)
    assert amp_mix == pytest.approx(0.15, rel=1e-4)


def test_near_and_repeated_samples_are_harmless():
    time = jittered_time(60e-9)
    close = time[::37] + 1e-17
    time = np.sort(np.concatenate([time, close, time[::53]]))
    vsrc = 0.05 * (tone(time, 900e6, 1.0) + tone(time, 950e6, 1.0, 0.4))
    amplitudes = twotone.tone_amplitudes(time, [vsrc], [900e6, 950e6, 850e6, 1000e6], 40e-9, 50e6)
    assert amplitudes[0, :2] == pytest.approx([0.05, 0.05], rel=1e-6)
    assert np.all(amplitudes[0, 2:] < 1e-10 * 0.05)


def test_only_the_last_window_counts():
    time = jittered_time(40e-9)
    signal = np.where(time < 19e-9, tone(time, 900e6, 1.0), tone(time, 900e6, 0.5))
    (amplitude,), = twotone.tone_amplitudes(time, [signal], [900e6], 20e-9, 900e6)
    assert amplitude == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("window, freqs, message", [
    (20.5e-9, [900e6], "not an integer"),
    (20e-9, [925e6], "not an integer"),
    (40e-9, [900e6], "shorter than"),
])
def test_bad_windows_fail(window, freqs, message):
    time = jittered_time(30e-9)
    with pytest.raises(MeasError, match=message):
        twotone.tone_amplitudes(time, [tone(time, 900e6, 1.0)], freqs, window, 900e6)


def test_coarse_time_step_fails():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(MeasError, match="too coarse"):
        twotone.tone_amplitudes(time, [tone(time, 900e6, 1.0)], [900e6], 20e-9, 900e6)


def test_available_power_uses_8_rs():
    assert twotone.available_power_dbm(1.0) == pytest.approx(10 * np.log10(1 / (8 * RS) / 1e-3))
    assert twotone.available_power_dbm(0.02) == pytest.approx(-30.0, abs=0.05)


def two_tone_record(a1, a3, amplitude, f1=900e6, f2=950e6, stop=60e-9):
    time = jittered_time(stop)
    vsrc = tone(time, f1, amplitude) + tone(time, f2, amplitude, 0.4)
    return time, vsrc, a1 * vsrc + a3 * vsrc ** 3


def iip3_analytic_dbm(a1, a3):
    return twotone.available_power_dbm(np.sqrt(4 / 3 * abs(a1 / a3)))


@pytest.mark.parametrize("a3", [-1.0, 1.0, -0.25])
def test_iip3_of_a_cubic(a3):
    time, vsrc, vout = two_tone_record(10.0, a3, 0.05)
    found = twotone.two_tone_iip3(time, vsrc, vout, 900e6, 950e6, 40e-9)
    assert found == pytest.approx(iip3_analytic_dbm(10.0, a3), abs=0.2)


def test_doubling_a3_costs_3_db():
    base = twotone.two_tone_iip3(*two_tone_record(10.0, -1.0, 0.05), 900e6, 950e6, 40e-9)
    doubled = twotone.two_tone_iip3(*two_tone_record(10.0, -2.0, 0.05), 900e6, 950e6, 40e-9)
    assert base - doubled == pytest.approx(10 * np.log10(2), abs=0.05)


def test_iip3_with_tones_swapped():
    time, vsrc, vout = two_tone_record(10.0, -1.0, 0.05, f1=950e6, f2=900e6)
    found = twotone.two_tone_iip3(time, vsrc, vout, 950e6, 900e6, 40e-9)
    assert found == pytest.approx(iip3_analytic_dbm(10.0, -1.0), abs=0.2)


@pytest.mark.parametrize("fundamental, im3", [
    ((10.0, 5.0), (0.01, 0.02)),
    ((5.0, 10.0), (0.02, 0.01)),
    ((10.0, 5.0), (0.02, 0.01)),
    ((5.0, 10.0), (0.01, 0.02)),
])
def test_iip3_takes_the_worst_tones(fundamental, im3):
    expected = twotone.available_power_dbm(1.0) + 20 * np.log10(5.0 / 0.02) / 2
    assert twotone.iip3_dbm((1.0, 1.0), fundamental, im3) == pytest.approx(expected)


def test_unequal_source_tones_fail():
    with pytest.raises(MeasError, match="two equal tones"):
        twotone.iip3_dbm((1.0, 1e-6), (5.0, 5.0), (0.02, 0.02))
    with pytest.raises(MeasError, match="two equal tones"):
        twotone.iip3_dbm((0.4, 1.0), (5.0, 5.0), (0.02, 0.02))
    with pytest.raises(MeasError, match="two equal tones"):
        twotone.iip3_dbm((1.0, 1.02), (5.0, 5.0), (0.02, 0.02))
    with pytest.raises(MeasError, match="two equal tones"):
        twotone.iip3_dbm((1.02, 1.0), (5.0, 5.0), (0.02, 0.02))
    assert twotone.iip3_dbm((1.0, 1.005), (5.0, 5.0), (0.02, 0.02)) > 0


def test_no_distortion_fails():
    time, vsrc, vout = two_tone_record(10.0, 0.0, 0.05)
    with pytest.raises(MeasError, match="no measurable distortion"):
        twotone.two_tone_iip3(time, vsrc, vout, 900e6, 950e6, 40e-9)


def test_im3_near_the_floor_fails():
    assert twotone.iip3_dbm((1.0, 1.0), (5.0, 5.0), (0.02, 0.02), floor=1e-3) > 0
    with pytest.raises(MeasError, match="empty bins"):
        twotone.iip3_dbm((1.0, 1.0), (5.0, 5.0), (0.02, 0.03), floor=3e-3)


def test_drift_in_the_record_fails():
    time, vsrc, vout = two_tone_record(10.0, -1.0, 0.01)
    with pytest.raises(MeasError, match="empty bins"):
        twotone.two_tone_iip3(time, vsrc, vout + 2e-3 * time / 60e-9, 900e6, 950e6, 40e-9)


def test_window_of_one_spacing_period_fails():
    time, vsrc, vout = two_tone_record(10.0, -1.0, 0.05)
    with pytest.raises(MeasError, match="at least two periods"):
        twotone.two_tone_iip3(time, vsrc, vout, 900e6, 950e6, 20e-9)


def test_window_off_the_tone_spacing_fails():
    time, vsrc, vout = two_tone_record(10.0, -1.0, 0.05)
    with pytest.raises(MeasError, match="not an integer"):
        twotone.two_tone_iip3(time, vsrc, vout, 900e6, 950e6, 41e-9)


def products_record(lower, upper, amplitude=0.05):
    time = jittered_time(60e-9)
    vsrc = tone(time, 900e6, amplitude) + tone(time, 950e6, amplitude, 0.4)
    vout = 10.0 * vsrc + tone(time, 850e6, lower, 0.3) + tone(time, 1000e6, upper, -0.9)
    return time, vsrc, vout


@pytest.mark.parametrize("lower, upper", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_larger_im3_product_sets_the_figure(lower, upper):
    expected = twotone.available_power_dbm(0.05) + 20 * np.log10(0.5 / 2e-4) / 2
    found = twotone.two_tone_iip3(*products_record(lower, upper), 900e6, 950e6, 40e-9)
    assert found == pytest.approx(expected, abs=0.01)
    equal = twotone.two_tone_iip3(*products_record(1e-4, 1e-4), 900e6, 950e6, 40e-9)
    assert equal - found == pytest.approx(10 * np.log10(2), abs=0.01)


def two_levels(a3, a5=0.0, high=0.0113, low=0.00357):
    records = []
    for amplitude in (high, low):
        time, vsrc, vout = two_tone_record(10.0, a3, amplitude)
        records.append((time, vsrc, vout + a5 * vsrc ** 5))
    return records


def test_slope_of_a_cubic_is_three():
    high, low = two_levels(-1.0)
    at_high, at_low, slope = twotone.two_level_iip3(high, low, 900e6, 950e6, 40e-9)
    assert slope == pytest.approx(3.0, abs=0.01)
    assert at_high == pytest.approx(iip3_analytic_dbm(10.0, -1.0), abs=0.2)
    assert at_low == pytest.approx(at_high, abs=0.05)


@pytest.mark.parametrize("a5", [-3e4, 3e4])
def test_steep_im3_slope_fails(a5):
    # The fifth-order term is 0.75 of the cubic's IM3 at the high level and 0.08 at the low one.
    with pytest.raises(MeasError, match="IM3 rises"):
        twotone.two_level_iip3(*two_levels(-1.0, a5), 900e6, 950e6, 40e-9)


def test_levels_given_in_either_order_or_too_close_fail():
    high, low = two_levels(-1.0)
    with pytest.raises(MeasError, match="levels"):
        twotone.two_level_iip3(low, high, 900e6, 950e6, 40e-9)
    with pytest.raises(MeasError, match="levels"):
        twotone.two_level_iip3(*two_levels(-1.0, high=0.0113, low=0.008), 900e6, 950e6, 40e-9)
