import numpy as np
import pytest

from ducvga_meas import MeasError, noise

K = 1.380649e-23
RS = 50.0


def source_noise(temp_k):
    return 4 * K * temp_k * RS


def test_noiseless_amplifier_is_0_db():
    assert noise.nf_db(source_noise(290.0), 290.0 - 273.15) == pytest.approx(0.0, abs=1e-9)


def test_added_noise_equal_to_the_source_is_3_db():
    assert noise.nf_db(2 * source_noise(290.0), 290.0 - 273.15) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_source_noise_follows_the_simulation_temperature():
    hot = 358.0 - 273.15
    assert noise.nf_db(source_noise(358.0), hot) == pytest.approx(0.0, abs=1e-9)
    # The added noise is always referred to T0, whatever the source temperature.
    assert noise.nf_db(source_noise(358.0) + source_noise(290.0), hot) == pytest.approx(3.0103, abs=1e-4)
    assert noise.nf_db(source_noise(358.0), 290.0 - 273.15) == pytest.approx(10 * np.log10(358 / 290), abs=1e-9)


def test_arrays_and_impossible_noise():
    figures = noise.nf_db(np.array([1, 2, 4]) * source_noise(290.0), 290.0 - 273.15)
    assert figures == pytest.approx(10 * np.log10([1, 2, 4]))
    with pytest.raises(MeasError, match="not positive"):
        noise.nf_db(np.array([source_noise(290.0), 0.0]), 85.0)
