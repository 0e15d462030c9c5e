import numpy as np
import pytest

from ducvga_meas import MeasError, post

HIGH = np.array([11.247e-3, 11.247e-3])
LOW = np.array([3.5566e-3, 3.5566e-3])


def level(source, im3_low, im3_high, iip3=-12.0):
    return source, np.array([0.1, 0.1, im3_low, im3_high]), iip3


def test_slope_of_a_cubic_is_three():
    figures = dict(post.chain_ip3_figures(level(HIGH, 1e-3, 1e-3), level(LOW, 1e-3 / 10 ** 1.5, 1e-3 / 10 ** 1.5)))
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert figures["iip3_dbm"] == -12.0


def test_worst_slope_is_reported_in_either_order():
    # Lower product rises 3.1 dB/dB and upper 2.95: the 3.1 is farther from 3.
    steep, shallow = 10 ** (3.1 * 10 / 20), 10 ** (2.95 * 10 / 20)
    first = dict(post.chain_ip3_figures(level(HIGH, 1e-3, 1e-3), level(LOW, 1e-3 / steep, 1e-3 / shallow)))
    second = dict(post.chain_ip3_figures(level(HIGH, 1e-3, 1e-3), level(LOW, 1e-3 / shallow, 1e-3 / steep)))
    assert first["im3_slope"] == pytest.approx(3.1, abs=1e-3)
    assert second["im3_slope"] == pytest.approx(3.1, abs=1e-3)


def test_steep_slope_fails():
    with pytest.raises(MeasError, match="dB/dB"):
        post.chain_ip3_figures(level(HIGH, 1e-3, 1e-3), level(LOW, 1e-3 / 10 ** 1.6, 1e-3 / 10 ** 1.6))


def test_levels_too_close_fail():
    with pytest.raises(MeasError, match="too close"):
        post.chain_ip3_figures(level(HIGH, 1e-3, 1e-3), level(HIGH * 0.9, 1e-3, 1e-3))


def two_tone_record(path, name, amplitude, ratio=1.0):
    time = np.arange(0, 60e-9, 5e-12)
    vsrc = amplitude * (np.sin(2 * np.pi * 900e6 * time) + ratio * np.sin(2 * np.pi * 950e6 * time))
    vout = 5 * vsrc - 20 * vsrc ** 3
    np.savetxt(path / name, np.column_stack([time, vsrc, vout]), header="time vsrc vout", comments=" ")


def test_post_of_a_known_cubic(tmp_path, monkeypatch):
    # a1 = 5, a3 = -20: A_IIP3 = sqrt(4/3 a1/a3) = 0.577 V of EMF, +5.2 dBm available from 50 ohm.
    two_tone_record(tmp_path, "chain_ip3_high.dat", 11.247e-3)
    two_tone_record(tmp_path, "chain_ip3_low.dat", 3.5566e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(post.chain_ip3(post.parser().parse_args(["chain_ip3"])))
    assert figures["iip3_dbm"] == pytest.approx(10 * np.log10(4 / 3 * 5 / 20 / 400 / 1e-3), abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_post_fails_on_unequal_tones_or_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["chain_ip3"]) == 1
    two_tone_record(tmp_path, "chain_ip3_high.dat", 11.247e-3, ratio=1.02)
    two_tone_record(tmp_path, "chain_ip3_low.dat", 3.5566e-3, ratio=1.02)
    with pytest.raises(MeasError, match="differ by more than 1 %"):
        post.chain_ip3(post.parser().parse_args(["chain_ip3"]))
