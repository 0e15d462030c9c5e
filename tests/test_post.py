import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ducvga_meas import post

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
Z0 = 50.0
K = 1.380649e-23


def run(argv, capsys):
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def failed(argv, capsys, message):
    code, figures, err = run(argv, capsys)
    assert code != 0
    assert figures == {}
    assert message in err


def db(value):
    return 10 ** (value / 20)


# AC

AC_FREQ = np.array([700e6, 729e6, 800e6, 900e6, 960e6, 1.2e9, 1.5e9, 1805e6, 1.9e9, 2.0e9, 2170e6, 2.4e9])
SPLIT = 1.3e9  # between the low and the high band file
EDGES = [729e6, 960e6, 1805e6, 2170e6]


def write_bands(directory, wrdata_file, stem, freq, vectors):
    """The bench's two band files, split at SPLIT."""
    for band, part in (("low", freq < SPLIT), ("high", freq >= SPLIT)):
        wrdata_file(directory / f"{stem}_{band}.dat", "frequency", freq[part],
                    {name: values[part] for name, values in vectors.items()})


def write_ac(directory, wrdata_file, freq=AC_FREQ, drop=None):
    zin = np.full(freq.shape, 100.0 + 0j)
    zin[freq == 900e6] = 60 - 30j
    zin[freq == 2170e6] = 200.0  # worst in band, at the edge
    zin[freq == 1.5e9] = 1000.0
    gain = np.full(freq.shape, 20.0)
    gain[freq == 729e6] = 17.0
    gain[freq == 2170e6] = 18.5
    gain[freq == 700e6] = 5.0
    lna = np.full(freq.shape, 15.0)
    lna[freq == 960e6] = 14.2
    lna[freq == 1805e6] = 15.8
    lna[freq == 1.2e9] = 20.0
    lna[freq == 2.4e9] = 10.0
    lna[freq == 729e6] = 15.5
    lna[freq == 2170e6] = 14.5
    vsrc = np.full(freq.shape, 1.0 + 0j)
    vin = zin / (zin + Z0)
    phase = np.exp(-1j * freq / 1e9)
    vectors = {"vsrc": vsrc, "vin": vin, "vlna": vin * db(lna) * phase, "vmix": -vin * db(gain) * phase}
    vectors.pop(drop, None)
    write_bands(directory, wrdata_file, "ac", freq, vectors)


def test_ac_figures(signoff_env, wrdata_file, capsys):
    write_ac(signoff_env, wrdata_file)
    code, figures, err = run(["ac"], capsys)
    assert code == 0, err
    assert figures == pytest.approx({
        "gain_min_db": 17.0,
        "s11_max_db": 20 * np.log10(150 / 250),
        "lna_gain_min_db": 14.2,
        "lna_gain_max_db": 15.8,
        "lna_gain_729_db": 15.5,
        "gain_729_db": 17.0,
        "lna_gain_2170_db": 14.5,
        "gain_2170_db": 18.5,
        "droop_db": -1.5,
    }, abs=1e-4)


@pytest.mark.parametrize("edge", EDGES)
def test_ac_sweep_without_a_band_edge_fails(signoff_env, wrdata_file, capsys, edge):
    # The edge moved 1 MHz outwards, which the nearest point within 0.5 % would have taken.
    outwards = -1e6 if edge in (729e6, 1805e6) else 1e6
    write_ac(signoff_env, wrdata_file, freq=np.where(AC_FREQ == edge, edge + outwards, AC_FREQ))
    failed(["ac"], capsys, f"sweep has no point at {edge / 1e6:g} MHz (nearest {(edge + outwards) / 1e6:g} MHz)")


def test_ac_band_with_two_points_fails(signoff_env, wrdata_file, capsys):
    write_ac(signoff_env, wrdata_file, freq=AC_FREQ[(AC_FREQ != 1.9e9) & (AC_FREQ != 2.0e9)])
    failed(["ac"], capsys, "1805 to 2170 MHz holds 2 points")


def test_ac_missing_column_fails(signoff_env, wrdata_file, capsys):
    write_ac(signoff_env, wrdata_file, drop="vlna")
    failed(["ac"], capsys, "no vector vlna")


@pytest.mark.parametrize("band", ["low", "high"])
def test_ac_missing_band_file_fails(signoff_env, wrdata_file, capsys, band):
    write_ac(signoff_env, wrdata_file)
    (signoff_env / f"ac_{band}.dat").unlink()
    failed(["ac"], capsys, f"ac_{band}.dat: cannot read")


def test_ac_band_files_swapped_fail(signoff_env, wrdata_file, capsys):
    write_ac(signoff_env, wrdata_file)
    (signoff_env / "ac_low.dat").rename(signoff_env / "swap.dat")
    (signoff_env / "ac_high.dat").rename(signoff_env / "ac_low.dat")
    (signoff_env / "swap.dat").rename(signoff_env / "ac_high.dat")
    failed(["ac"], capsys, "ac_low.dat and ac_high.dat overlap or are out of order")


@pytest.mark.parametrize("case", ["ac_truncated_row.dat", "ac_text_token.dat"])
def test_ac_committed_malformed_cases_fail(signoff_env, wrdata_file, capsys, case):
    write_ac(signoff_env, wrdata_file)
    shutil.copy(CASES / case, signoff_env / "ac_low.dat")
    failed(["ac"], capsys, "line 3")


def test_missing_run_folder_variable_fails(signoff_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    failed(["ac"], capsys, "SIGNOFF_DIR")


# NOISE

NOISE_FREQ = np.array([500e6, 729e6, 850e6, 960e6, 1805e6, 2e9, 2170e6, 3e9])


def write_noise(directory, wrdata_file, temp_c, freq=NOISE_FREQ):
    nf = np.array([10.0, 2.0, 2.5, 2.0, 2.0, 2.2, 3.0, 10.0])
    sin = 4 * K * (temp_c + 273.15) * Z0 + (10 ** (nf / 10) - 1) * 4 * K * 290 * Z0
    write_bands(directory, wrdata_file, "noise", freq,
                {"inoise_spectrum": np.sqrt(sin), "onoise_spectrum": 10 * np.sqrt(sin)})


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_noise_figure(signoff_env, wrdata_file, monkeypatch, capsys, temp_c):
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp_c))
    write_noise(signoff_env, wrdata_file, temp_c)
    code, figures, err = run(["noise"], capsys)
    assert code == 0, err
    assert figures == pytest.approx({"nf_max_db": 3.0}, abs=1e-4)


@pytest.mark.parametrize("edge", EDGES)
def test_noise_sweep_without_a_band_edge_fails(signoff_env, wrdata_file, capsys, edge):
    inwards = 1e6 if edge in (729e6, 1805e6) else -1e6
    write_noise(signoff_env, wrdata_file, 27.0, freq=np.where(NOISE_FREQ == edge, edge + inwards, NOISE_FREQ))
    failed(["noise"], capsys, f"sweep has no point at {edge / 1e6:g} MHz")


def test_noise_without_temperature_fails(signoff_env, wrdata_file, monkeypatch, capsys):
    write_noise(signoff_env, wrdata_file, 27.0)
    monkeypatch.delenv("SIGNOFF_TEMP")
    failed(["noise"], capsys, "SIGNOFF_TEMP")


def test_noise_without_header_fails(signoff_env, wrdata_file, capsys):
    write_noise(signoff_env, wrdata_file, 27.0)
    shutil.copy(CASES / "noise_no_header.dat", signoff_env / "noise_low.dat")
    failed(["noise"], capsys, "no header")


# CODES

CODE_GAIN_900 = np.array([6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0])
CODE_GAIN_1900 = np.array([5.0, 7.5, 9.5, 11.5, 11.0, 14.0, 16.0, 18.0])  # 3 to 4 falls by 0.5 dB


def write_codes(directory, wrdata_file, freq=(500e6, 900.5e6, 1.5e9, 1.9e9), skip=None):
    freq = np.array(freq)
    for code in range(8):
        if code == skip:
            continue
        gain = np.full(freq.shape, 30.0)
        gain[np.isclose(freq, 900.5e6)] = CODE_GAIN_900[code]
        gain[np.isclose(freq, 1.9e9)] = CODE_GAIN_1900[code]
        vin = np.full(freq.shape, 0.5 - 0.1j)
        wrdata_file(directory / f"codes_{code}.dat", "frequency", freq,
                    {"vin": vin, "vmix": vin * db(gain) * np.exp(1j * code)})


def test_codes_figures(signoff_env, wrdata_file, capsys):
    write_codes(signoff_env, wrdata_file)
    code, figures, err = run(["codes"], capsys)
    assert code == 0, err
    expected = {"range_900_db": 14.0, "range_1900_db": 13.0, "step_min_db": -0.5, "step_max_db": 3.0}
    expected.update({f"gain_900_db_c{k}": CODE_GAIN_900[k] for k in range(8)})
    expected.update({f"gain_1900_db_c{k}": CODE_GAIN_1900[k] for k in range(8)})
    assert figures == pytest.approx(expected, abs=1e-4)


def test_codes_missing_file_fails(signoff_env, wrdata_file, capsys):
    write_codes(signoff_env, wrdata_file, skip=7)
    failed(["codes"], capsys, "codes_7.dat")


def test_codes_without_a_point_near_1900_fails(signoff_env, wrdata_file, capsys):
    write_codes(signoff_env, wrdata_file, freq=(500e6, 900.5e6, 1.5e9, 1.93e9))
    failed(["codes"], capsys, "1900 MHz")


# STABILITY

def attenuator_z(db_loss):
    ratio = db(db_loss)
    series = Z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * Z0 * ratio / (ratio ** 2 - 1)
    return np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)


def z_from_s(s):
    identity = np.eye(2)
    return Z0 * (identity + s) @ np.linalg.inv(identity - s)


def write_stability(directory, wrdata_file, z, freq, second_freq=None):
    drives = {"stab1.dat": np.array([1.0, -0.3 + 0.05j]), "stab2.dat": np.array([-0.2j, 1.0])}
    for name, amps in drives.items():
        volts = z @ amps
        scale = freq if second_freq is None or name == "stab1.dat" else second_freq
        wrdata_file(directory / name, "frequency", scale,
                    {"v1": volts[:, 0], "i1": np.full(freq.shape, amps[0], dtype=complex),
                     "v2": volts[:, 1], "i2": np.full(freq.shape, amps[1], dtype=complex)})


STAB_FREQ = np.geomspace(10e6, 10e9, 301)


def test_stability_figures(signoff_env, wrdata_file, capsys):
    z = np.repeat(attenuator_z(6.0)[None], len(STAB_FREQ), axis=0)
    z[200] = z_from_s(np.array([[0.5, 0.2], [4.0, 0.5]]))
    write_stability(signoff_env, wrdata_file, z, STAB_FREQ)
    code, figures, err = run(["stability"], capsys)
    assert code == 0, err
    ratio = db(6.0)
    assert figures == pytest.approx({"k_min": 0.5015625, "delta_max": 0.55}, abs=1e-5)

    write_stability(signoff_env, wrdata_file, z[:1].repeat(len(STAB_FREQ), axis=0), STAB_FREQ)
    code, figures, err = run(["stability"], capsys)
    assert code == 0, err
    assert figures == pytest.approx({"k_min": (ratio ** 2 + ratio ** -2) / 2, "delta_max": ratio ** -2}, abs=1e-5)


def test_stability_frequency_mismatch_fails(signoff_env, wrdata_file, capsys):
    z = np.repeat(attenuator_z(6.0)[None], len(STAB_FREQ), axis=0)
    write_stability(signoff_env, wrdata_file, z, STAB_FREQ, second_freq=STAB_FREQ * 1.01)
    failed(["stability"], capsys, "different frequencies")


def test_stability_short_sweep_fails(signoff_env, wrdata_file, capsys):
    freq = STAB_FREQ[STAB_FREQ < 5e9]
    z = np.repeat(attenuator_z(6.0)[None], len(freq), axis=0)
    write_stability(signoff_env, wrdata_file, z, freq)
    failed(["stability"], capsys, "not 1e+07 to 1e+10 Hz")


def test_stability_excitations_alike_fail(signoff_env, wrdata_file, capsys):
    z = np.repeat(attenuator_z(6.0)[None], len(STAB_FREQ), axis=0)
    write_stability(signoff_env, wrdata_file, z, STAB_FREQ)
    shutil.copy(signoff_env / "stab1.dat", signoff_env / "stab2.dat")
    failed(["stability"], capsys, "not independent")


def test_nonfinite_figure_prints_nothing(signoff_env, monkeypatch, capsys):
    # A unilateral network gives K = inf, which cannot be reproduced through nine printed digits.
    monkeypatch.setattr(post, "stability", lambda args: [("delta_max", 0.5), ("k_min", np.inf)])
    failed(["stability"], capsys, "k_min is inf")


# FUNCTION

def jittered_time(stop, seed=11):
    steps = np.random.default_rng(seed).uniform(3e-12, 15e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_function_figures(signoff_env, wrdata_file, capsys):
    time = jittered_time(30e-9)
    vin = 0.6 + 4e-3 * np.sin(2 * np.pi * 900e6 * time)
    vmix = 0.12 * np.sin(2 * np.pi * 900e6 * time - 2.0) + 0.01 * np.sin(2 * np.pi * 2.7e9 * time)
    wrdata_file(signoff_env / "function.dat", "time", time, {"vin": vin, "vmix": vmix})
    code, figures, err = run(["function"], capsys)
    assert code == 0, err
    assert figures == pytest.approx({"gain_db": 20 * np.log10(30), "in_mv": 4.0}, rel=1e-4)
    failed(["function", "--window", "20.5e-9"], capsys, "function.dat: window")


# LNA IIP3

def write_two_tone(path, wrdata_file, a3, amplitude=0.0113, a1=5.0, a5=0.0):
    time = jittered_time(50e-9)
    vsrc = amplitude * (np.cos(2 * np.pi * 900e6 * time) + np.cos(2 * np.pi * 950e6 * time + 1.0))
    vin = vsrc / 2
    wrdata_file(path, "time", time, {"vsrc": vsrc, "vout": 0.3 + a1 * vin + a3 * vin ** 3 + a5 * vin ** 5})


def write_lna_ip3(directory, wrdata_file, a3_on, a3_off, a5_off=0.0):
    for state, a3, a5 in (("on", a3_on, 0.0), ("off", a3_off, a5_off)):
        write_two_tone(directory / f"ip3_{state}_hi.dat", wrdata_file, a3, amplitude=0.0113, a5=a5)
        write_two_tone(directory / f"ip3_{state}_lo.dat", wrdata_file, a3, amplitude=0.00357, a5=a5)


def test_lna_ip3_figures(signoff_env, wrdata_file, capsys):
    write_lna_ip3(signoff_env, wrdata_file, a3_on=-0.25, a3_off=-1.0)
    code, figures, err = run(["lna_ip3"], capsys)
    assert code == 0, err
    # vout sees half the EMF, so the EMF at the intercept is twice sqrt(4/3 |a1/a3|).
    expected = {state: 10 * np.log10((2 * np.sqrt(4 / 3 * 5.0 / a3)) ** 2 / (8 * Z0) / 1e-3)
                for state, a3 in (("on", 0.25), ("off", 1.0))}
    assert figures["iip3_on_dbm"] == pytest.approx(expected["on"], abs=0.2)
    assert figures["iip3_off_dbm"] == pytest.approx(expected["off"], abs=0.2)
    assert figures["aux_gain_db"] == pytest.approx(10 * np.log10(4), abs=0.05)
    assert figures["slope_on"] == pytest.approx(3.0, abs=0.01)
    assert figures["slope_off"] == pytest.approx(3.0, abs=0.01)


def test_lna_ip3_without_distortion_fails(signoff_env, wrdata_file, capsys):
    write_lna_ip3(signoff_env, wrdata_file, a3_on=-0.25, a3_off=0.0)
    failed(["lna_ip3"], capsys, "ip3_off: IM3 product")


def test_lna_ip3_past_the_cubic_region_fails(signoff_env, wrdata_file, capsys):
    # A fifth-order term that dominates at the high level steepens the IM3 slope.
    write_lna_ip3(signoff_env, wrdata_file, a3_on=-0.25, a3_off=-1.0, a5_off=-2e4)
    failed(["lna_ip3"], capsys, "ip3_off: IM3 rises")


def test_lna_ip3_missing_level_fails(signoff_env, wrdata_file, capsys):
    write_lna_ip3(signoff_env, wrdata_file, a3_on=-0.25, a3_off=-1.0)
    (signoff_env / "ip3_off_lo.dat").unlink()
    failed(["lna_ip3"], capsys, "ip3_off_lo.dat: cannot read")


# COMMAND LINE

def test_module_runs_from_the_project_root(signoff_env, wrdata_file):
    write_ac(signoff_env, wrdata_file)
    good = subprocess.run([sys.executable, "-m", "ducvga_meas.post", "ac"], cwd=ROOT, env=os.environ.copy(),
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.splitlines()[0].startswith("gain_min_db = 17")

    (signoff_env / "ac_low.dat").write_text(" frequency vin vin\n 1e9 garbage 0\n")
    bad = subprocess.run([sys.executable, "-m", "ducvga_meas.post", "ac"], cwd=ROOT, env=os.environ.copy(),
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "'garbage' is not a number" in bad.stderr


def test_unknown_bench_fails():
    with pytest.raises(SystemExit) as exit_info:
        post.main(["dc"])
    assert exit_info.value.code != 0
