import numpy as np
import pytest

from ducvga_meas import MeasError, post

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
    assert figures["iip3_high_dbm"] == pytest.approx(figures["iip3_dbm"], abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_post_fails_on_unequal_tones_or_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["chain_ip3"]) == 1
    two_tone_record(tmp_path, "chain_ip3_high.dat", 11.247e-3, ratio=1.02)
    two_tone_record(tmp_path, "chain_ip3_low.dat", 3.5566e-3, ratio=1.02)
    with pytest.raises(MeasError, match="two equal tones"):
        post.chain_ip3(post.parser().parse_args(["chain_ip3"]))
