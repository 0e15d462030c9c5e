import numpy as np
import pytest

from ducvga_meas import MeasError, codestep, post

FREQ = 900e6


def record(gain_db, stop, step=20e-12):
    """Input and output tones with the output amplitude set by gain_db(time)."""
    time = np.arange(0, stop, step)
    vin = 0.3 + 6e-3 * np.sin(2 * np.pi * FREQ * time)
    vout = 0.7 + 6e-3 * 10 ** (gain_db(time) / 20) * np.sin(2 * np.pi * FREQ * time + 0.4)
    return time, vin, vout


def test_envelope_follows_a_known_gain():
    time, vin, vout = record(lambda t: 12.0 + 0 * t, 50e-9)
    centre, gain = codestep.gain_envelope(time, vin, vout, FREQ)
    assert len(centre) == 44
    assert centre[0] == pytest.approx(0.5 / FREQ)
    assert gain == pytest.approx(np.full(44, 12.0), abs=1e-3)


def test_settling_and_excursion_of_an_exponential_step():
    # 20 dB to 8 dB with a 100 ns time constant and a 1.5 dB dip below 8 dB at 10 to 30 ns:
    # the gain is within 0.5 dB of 8 dB once 2.5 exp(-t/100 ns) falls under 0.5, at 160.9 ns.
    start, tau = 100e-9, 100e-9

    def gain(t):
        after = t - start
        settling = 8.0 + 2.5 * np.exp(-np.clip(after, 0, None) / tau)
        dip = (after > 10e-9) & (after < 30e-9)
        return np.where(after < 0, 20.0, np.where(dip, 6.5, settling))

    time, vin, vout = record(gain, 1.1e-6)
    centre, values = codestep.gain_envelope(time, vin, vout, FREQ)
    settle, excursion, after = codestep.code_change(centre, values, start, 1.1e-6, 20.0)
    assert after == pytest.approx(8.0, abs=1e-3)
    assert settle == pytest.approx(tau * np.log(5), abs=1.5e-9)
    assert excursion == pytest.approx(1.5, abs=1e-3)


def test_excursion_counts_both_directions():
    centre = np.arange(100) * 1e-9
    rise = np.where(centre < 10e-9, 4.0, 10.0)
    rise[20] = 11.5
    fall = np.where(centre < 10e-9, 10.0, 4.0)
    fall[20] = 3.0
    _, up, _ = codestep.code_change(centre, rise, 10e-9, 99e-9, 4.0)
    _, down, _ = codestep.code_change(centre, fall, 10e-9, 99e-9, 10.0)
    assert up == pytest.approx(1.5)
    assert down == pytest.approx(1.0)


def test_gain_that_never_settles_fails():
    centre = np.arange(100) * 1e-9
    gain = np.where(centre < 10e-9, 4.0, 10.0 + np.sin(centre * 1e9))
    with pytest.raises(MeasError, match="not settled"):
        codestep.code_change(centre, gain, 10e-9, 99e-9, 4.0)


def test_coarse_or_garbled_records_fail():
    time, vin, vout = record(lambda t: 0 * t, 20e-9, step=100e-12)
    with pytest.raises(MeasError, match="too coarse"):
        codestep.gain_envelope(time, vin, vout, FREQ)
    time, vin, vout = record(lambda t: 0 * t, 20e-9)
    with pytest.raises(MeasError, match="differ in length"):
        codestep.gain_envelope(time, vin[:-1], vout, FREQ)
    vout[5] = np.nan
    with pytest.raises(MeasError, match="non-numbers"):
        codestep.gain_envelope(time, vin, vout, FREQ)


def test_post_reports_every_change_and_the_worst(tmp_path, monkeypatch):
    # 7 to 0 settles in 300 ns, 0 to 7 in 100 ns: the worst must be 300 ns whichever comes first.
    for order in ((300e-9, 100e-9), (100e-9, 300e-9)):
        start, interval = 0.2e-6, 0.8e-6

        def gain(t):
            first = (t >= start) & (t < start + order[0])
            second = (t >= start + interval) & (t < start + interval + order[1])
            level = np.where(t < start, 20.0, np.where(t < start + interval, 5.0, 20.0))
            return np.where(first | second, 12.5, level)

        time, vin, vout = record(gain, start + 2 * interval)
        data = np.column_stack([time, vin, vout])
        np.savetxt(tmp_path / "code_change.dat", data, header="time vin vmix", comments=" ")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        args = post.parser().parse_args(
            ["code_change", "--codes", "7,0,7", "--times", f"{start},{start + interval}",
             "--stop", str(start + 2 * interval)])
        figures = dict(post.code_change(args))
        assert figures["settle_7to0_ns"] == pytest.approx(order[0] * 1e9, abs=2)
        assert figures["settle_0to7_ns"] == pytest.approx(order[1] * 1e9, abs=2)
        assert figures["settle_max_ns"] == pytest.approx(300, abs=2)
        assert figures["gain_final_db"] == pytest.approx(20.0, abs=1e-3)


def test_post_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["code_change"]) == 1
    (tmp_path / "code_change.dat").write_text(" time vin vmix\n 0 1 x\n")
    assert post.main(["code_change"]) == 1
    time, vin, vout = record(lambda t: 0 * t, 2e-6)
    np.savetxt(tmp_path / "code_change.dat", np.column_stack([time, vin, vout]), header="time vin vmix", comments=" ")
    assert post.main(["code_change", "--codes", "7,0,7", "--times", "1e-6,0.5e-6", "--stop", "2e-6"]) == 1
    assert post.main(["code_change", "--codes", "7,9", "--times", "1e-6", "--stop", "2e-6"]) == 1
