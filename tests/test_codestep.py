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
    settle, excursion, residual = codestep.code_change(centre, values, start, 1.1e-6, 20.0, 8.0)
    assert residual == pytest.approx(0.0, abs=1e-3)
    assert settle == pytest.approx(tau * np.log(5), abs=1.5e-9)
    assert excursion == pytest.approx(1.5, abs=1e-3)


def test_excursion_counts_both_directions():
    centre = np.arange(100) * 1e-9
    rise = np.where(centre < 10e-9, 4.0, 10.0)
    rise[20] = 11.5
    fall = np.where(centre < 10e-9, 10.0, 4.0)
    fall[20] = 3.0
    _, up, _ = codestep.code_change(centre, rise, 10e-9, 99e-9, 4.0, 10.0)
    _, down, _ = codestep.code_change(centre, fall, 10e-9, 99e-9, 10.0, 4.0)
    assert up == pytest.approx(1.5)
    assert down == pytest.approx(1.0)


def test_gain_that_never_settles_fails():
    centre = np.arange(100) * 1e-9
    gain = np.where(centre < 10e-9, 4.0, 10.0 + np.sin(centre * 1e9))
    with pytest.raises(MeasError, match="not settled"):
        codestep.code_change(centre, gain, 10e-9, 99e-9, 4.0, 10.0)


def test_drift_that_its_own_window_reads_as_settled():
    # 20 dB to 8 dB, landing at 8.9 dB and drifting down with a 400 ns time constant. Against the
    # static 8 dB the change settles once 0.9 exp(-t/400 ns) falls to 0.5, at 235.1 ns, and the
    # interval ends 0.9 exp(-2.5) = 0.074 dB high. Against the mean of its last 50 ns (8.078 dB)
    # it would read settled at 176 ns.
    start, stop, tau = 100e-9, 1.1e-6, 400e-9

    def gain(t):
        return np.where(t < start, 20.0, 8.0 + 0.9 * np.exp(-np.clip(t - start, 0, None) / tau))

    centre, values = codestep.gain_envelope(*record(gain, stop), FREQ)
    settle, excursion, residual = codestep.code_change(centre, values, start, stop, 20.0, 8.0)
    assert settle == pytest.approx(tau * np.log(1.8), abs=1.5e-9)
    assert residual == pytest.approx(0.9 * np.exp(-2.5) * (tau / 50e-9) * (np.exp(50e-9 / tau) - 1), abs=2e-3)
    assert excursion == 0.0

    window = codestep.final_gain(centre, values, stop)
    settle_window, _, _ = codestep.code_change(centre, values, start, stop, 20.0, window)
    assert settle_window == pytest.approx(176e-9, abs=2e-9)


def test_static_gain_of_a_steady_run_and_its_start_up():
    # A tone start-up of 1 dB that decays with a 3 ns time constant is left out.
    time, vin, vout = record(lambda t: 12.3 - np.exp(-t / 3e-9), 100e-9)
    assert codestep.static_gain(*codestep.gain_envelope(time, vin, vout, FREQ)) == pytest.approx(12.3, abs=1e-3)


@pytest.mark.parametrize("gain, stop, message", [
    (lambda t: 12.3 + 0 * t, 80e-9, "shorter than 9e-08 s"),
    (lambda t: 12.3 + 1e6 * t, 100e-9, "moves \\+0.025 dB"),
    (lambda t: 12.3 - 1e6 * t, 100e-9, "moves -0.025 dB"),
])
def test_static_run_too_short_or_drifting_fails(gain, stop, message):
    centre, values = codestep.gain_envelope(*record(gain, stop), FREQ)
    with pytest.raises(MeasError, match=message):
        codestep.static_gain(centre, values)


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


# POST

def save(folder, name, gain_db, stop):
    time, vin, vout = record(gain_db, stop)
    np.savetxt(folder / name, np.column_stack([time, vin, vout]), header="time vin vmix", comments=" ")


def save_static(folder, gains, stop=100e-9):
    for code, value in gains.items():
        save(folder, f"code_change_static_{code}.dat", lambda t, value=value: value + 0 * t, stop)


START, INTERVAL = 0.2e-6, 0.8e-6
SEQUENCE = ["--codes", "7,0,7", "--times", f"{START},{START + INTERVAL}", "--stop", f"{START + 2 * INTERVAL}"]


def two_changes(first, second):
    """7 to 0 and back; each interval holds 12.5 dB for a while and ends at a given offset."""
    def gain(t):
        level = np.where(t < START, 20.0, np.where(t < START + INTERVAL, 5.0 + first[1], 20.0 + second[1]))
        early = (t >= START) & (t < START + first[0])
        late = (t >= START + INTERVAL) & (t < START + INTERVAL + second[0])
        return np.where(early | late, 12.5, level)
    return gain


def figures_of(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return dict(post.code_change(post.parser().parse_args(["code_change", *SEQUENCE])))


def error_of(folder, monkeypatch, capsys):
    """What the post prints on stderr when it fails on the sequence, with nothing on stdout."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["code_change", *SEQUENCE]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


@pytest.mark.parametrize("first, second", [((300e-9, 0.2), (100e-9, -0.1)), ((100e-9, -0.1), (300e-9, 0.2))])
def test_post_judges_each_change_against_the_static_gains(tmp_path, monkeypatch, first, second):
    # Code 7 is 20 dB and code 0 is 5 dB from their static runs. The worst change and the
    # largest residual must be found whichever interval holds them.
    save_static(tmp_path, {7: 20.0, 0: 5.0})
    save(tmp_path, "code_change.dat", two_changes(first, second), START + 2 * INTERVAL)
    figures = figures_of(tmp_path, monkeypatch)
    assert figures["settle_7to0_ns"] == pytest.approx(first[0] * 1e9, abs=2)
    assert figures["settle_0to7_ns"] == pytest.approx(second[0] * 1e9, abs=2)
    assert figures["residual_7to0_db"] == pytest.approx(first[1], abs=1e-3)
    assert figures["residual_0to7_db"] == pytest.approx(second[1], abs=1e-3)
    assert figures["residual_start_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_max_ns"] == pytest.approx(300, abs=2)
    assert figures["residual_max_db"] == pytest.approx(0.2, abs=1e-3)
    assert figures["excursion_max_db"] == pytest.approx(max(-first[1], second[1], 0.0), abs=1e-3)
    assert figures["gain_static_db_c7"] == pytest.approx(20.0, abs=1e-3)
    assert figures["gain_static_db_c0"] == pytest.approx(5.0, abs=1e-3)
    assert figures["gain_final_db"] == pytest.approx(20.0 + second[1], abs=1e-3)


def test_post_excursion_beyond_unequal_static_gains(tmp_path, monkeypatch):
    # Intervals that end 0.3 dB past their static gain count it as excursion, above 20 dB on the
    # way up and below 5 dB on the way down.
    save_static(tmp_path, {7: 20.0, 0: 5.0})
    save(tmp_path, "code_change.dat", two_changes((50e-9, -0.3), (50e-9, 0.0)), START + 2 * INTERVAL)
    figures = figures_of(tmp_path, monkeypatch)
    assert figures["excursion_7to0_db"] == pytest.approx(0.3, abs=1e-3)
    assert figures["excursion_0to7_db"] == pytest.approx(0.0, abs=1e-3)

    save(tmp_path, "code_change.dat", two_changes((50e-9, 0.0), (50e-9, 0.3)), START + 2 * INTERVAL)
    figures = figures_of(tmp_path, monkeypatch)
    assert figures["excursion_7to0_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["excursion_0to7_db"] == pytest.approx(0.3, abs=1e-3)


def test_post_with_static_gains_swapped_fails(tmp_path, monkeypatch, capsys):
    save_static(tmp_path, {7: 5.0, 0: 20.0})
    save(tmp_path, "code_change.dat", two_changes((50e-9, 0.0), (50e-9, 0.0)), START + 2 * INTERVAL)
    assert "not settled within 0.5 dB of its static 20.000 dB" in error_of(tmp_path, monkeypatch, capsys)


def test_post_fails_without_a_static_record(tmp_path, monkeypatch, capsys):
    save_static(tmp_path, {7: 20.0})
    save(tmp_path, "code_change.dat", two_changes((50e-9, 0.0), (50e-9, 0.0)), START + 2 * INTERVAL)
    assert "code_change_static_0.dat: cannot read" in error_of(tmp_path, monkeypatch, capsys)


def test_post_fails_on_a_short_static_record(tmp_path, monkeypatch, capsys):
    save_static(tmp_path, {7: 20.0})
    save_static(tmp_path, {0: 5.0}, stop=60e-9)
    save(tmp_path, "code_change.dat", two_changes((50e-9, 0.0), (50e-9, 0.0)), START + 2 * INTERVAL)
    assert "code_change_static_0.dat: static run of" in error_of(tmp_path, monkeypatch, capsys)


def test_post_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    save_static(tmp_path, {7: 20.0, 0: 5.0})
    assert post.main(["code_change", *SEQUENCE]) == 1
    (tmp_path / "code_change.dat").write_text(" time vin vmix\n 0 1 x\n")
    assert post.main(["code_change", *SEQUENCE]) == 1
    save(tmp_path, "code_change.dat", lambda t: 0 * t, 2e-6)
    assert post.main(["code_change", "--codes", "7,0,7", "--times", "1e-6,0.5e-6", "--stop", "2e-6"]) == 1
    assert post.main(["code_change", "--codes", "7,9", "--times", "1e-6", "--stop", "2e-6"]) == 1
