import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ducvga_meas import MeasError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BOLTZMANN, T0, RS = 1.380649e-23, 290.0, 50.0


def write_post(folder, figures):
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


# PROJECT FILES

def test_corners_and_limits_come_from_the_locked_limits():
    corners = datasheet_plots.corners()
    assert list(corners) == CORNERS
    assert corners["ss_cold"] == -40 and corners["ff_hot"] == 85
    rows = datasheet_plots.spec_rows()
    assert datasheet_plots.spec_limit(rows, "nf", "max") == 4.5
    assert datasheet_plots.spec_limit(rows, "s11_stretch", "max") == -10
    with pytest.raises(MeasError, match="nf has no min"):
        datasheet_plots.spec_limit(rows, "nf", "min")


# RUN RECORDS

def test_post_figures_and_a_line_without_equals(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_min_db = 19.2257\n\ns11_max_db = -11.2972\n")
    assert datasheet_plots.post_figures(path) == {"gain_min_db": 19.2257, "s11_max_db": -11.2972}
    with pytest.raises(MeasError, match="line 2 is not 'name = value'"):
        datasheet_plots.post_figures(CASES / "datasheet_post_no_equals.log")
    path.write_text("\n")
    with pytest.raises(MeasError, match="no figures"):
        datasheet_plots.post_figures(path)
    with pytest.raises(MeasError, match="cannot read"):
        datasheet_plots.post_figures(tmp_path / "missing.log")


BAND_SWEEPS = {"low": np.linspace(729e6, 960e6, 78), "high": np.linspace(1805e6, 2170e6, 74)}


def test_ac_curves_known_gain_and_match(tmp_path, wrdata_file):
    # 75 ohm at the port: vin = 0.6 of the source EMF and S11 = 25/125
    for band, freq in BAND_SWEEPS.items():
        vin = np.full(freq.shape, 0.6 + 0j)
        vmix = vin * 10 * np.exp(-1j * freq / 1e9)
        wrdata_file(tmp_path / f"ac_{band}.dat", "frequency", freq,
                    {"vsrc": np.ones(freq.shape, complex), "vin": vin, "vlna": 3 * vin, "vmix": vmix})
    write_post(tmp_path, {"gain_min_db": 20.0, "s11_max_db": 20 * np.log10(0.2)})
    result, gain, s11 = datasheet_plots.ac_curves(tmp_path)

    # The two sweeps joined, with a blank point between the bands
    assert len(result) == 153
    assert result[:78] == pytest.approx(BAND_SWEEPS["low"]) and result[79:] == pytest.approx(BAND_SWEEPS["high"])
    assert result[78] == pytest.approx(1382.5e6) and np.isnan(gain[78]) and np.isnan(s11[78])
    assert np.delete(gain, 78) == pytest.approx(np.full(152, 20.0), abs=1e-6)
    assert np.delete(s11, 78) == pytest.approx(np.full(152, -13.9794), abs=1e-4)

    write_post(tmp_path, {"gain_min_db": 19.0, "s11_max_db": 20 * np.log10(0.2)})
    with pytest.raises(MeasError, match="gain_min_db is 20 from the data files but 19 in post.log"):
        datasheet_plots.ac_curves(tmp_path)


def write_nf(folder, wrdata_file, sweeps=BAND_SWEEPS):
    # Noise factor 2 with the source at 85 C: its own 4kTRs at 85 C plus 4kT0Rs
    sin = 4 * BOLTZMANN * (85 + 273.15) * RS + 4 * BOLTZMANN * T0 * RS
    for band, freq in sweeps.items():
        wrdata_file(folder / f"noise_{band}.dat", "frequency", freq,
                    {"inoise_spectrum": np.full(freq.shape, np.sqrt(sin)), "onoise_spectrum": np.ones(freq.shape)})
    write_post(folder, {"nf_max_db": 10 * np.log10(2)})


def test_nf_curve_known_factor_and_the_corner_temperature(tmp_path, wrdata_file):
    write_nf(tmp_path, wrdata_file)
    freq, nf = datasheet_plots.nf_curve(tmp_path, 85.0)
    assert np.isnan(nf[78]) and np.count_nonzero(np.isnan(nf)) == 1
    assert np.delete(nf, 78) == pytest.approx(np.full(152, 3.0103), abs=1e-4)
    with pytest.raises(MeasError, match="nf_max_db"):
        datasheet_plots.nf_curve(tmp_path, -40.0)


def test_nf_curve_without_a_band_edge_or_a_band_file_fails(tmp_path, wrdata_file):
    write_nf(tmp_path, wrdata_file, {"low": np.linspace(730e6, 960e6, 47), "high": BAND_SWEEPS["high"]})
    with pytest.raises(MeasError, match="no point at 729 MHz"):
        datasheet_plots.nf_curve(tmp_path, 85.0)
    (tmp_path / "noise_high.dat").unlink()
    with pytest.raises(MeasError, match="noise_high.dat: cannot read"):
        datasheet_plots.nf_curve(tmp_path, 85.0)


def test_no_gap_where_the_sweep_covers_it():
    freq = np.linspace(0.7e9, 2.2e9, 7)
    joined, curve = datasheet_plots.gap_between_bands(freq, freq / 1e9)
    assert joined.tolist() == freq.tolist() and not np.any(np.isnan(curve))


def write_codes(folder, wrdata_file, gain_900, gain_1900):
    freq = np.linspace(0.9e9, 1.9e9, 11)
    for code in range(8):
        gain = np.interp(freq, [0.9e9, 1.9e9], [gain_900[code], gain_1900[code]])
        vin = np.full(freq.shape, 0.55 + 0.05j)
        wrdata_file(folder / f"codes_{code}.dat", "frequency", freq, {"vin": vin, "vmix": vin * 10 ** (gain / 20)})


def test_code_gains_at_both_frequencies(tmp_path, wrdata_file):
    gain_900 = 5 + 2.0 * np.arange(8)
    gain_1900 = 3 + np.array([0, 2.5, 4.5, 6.0, 8.0, 10.5, 12.0, 14.0])
    write_codes(tmp_path, wrdata_file, gain_900, gain_1900)
    write_post(tmp_path, {**{f"gain_900_db_c{code}": gain_900[code] for code in range(8)},
                          **{f"gain_1900_db_c{code}": gain_1900[code] for code in range(8)}})
    gains = datasheet_plots.code_gains(tmp_path)
    assert gains["900"] == pytest.approx(gain_900, abs=1e-6)
    assert gains["1900"] == pytest.approx(gain_1900, abs=1e-6)
    assert np.diff(gains["1900"]) == pytest.approx([2.5, 2.0, 1.5, 2.0, 2.5, 1.5, 2.0], abs=1e-6)


def test_code_gains_fail_on_a_code_missing_from_post(tmp_path, wrdata_file):
    gain = 5 + 2.0 * np.arange(8)
    write_codes(tmp_path, wrdata_file, gain, gain)
    write_post(tmp_path, {f"gain_900_db_c{code}": gain[code] for code in range(8)})
    with pytest.raises(MeasError, match="no figure gain_1900_db_c0"):
        datasheet_plots.code_gains(tmp_path)


def test_model_gains_every_code():
    freq, gains = datasheet_plots.model_gains(CASES / "datasheet_model" / "tt")
    assert len(freq) == 11 and freq[0] == 0.7e9 and freq[-1] == 2.2e9
    assert gains.shape == (8, 11)
    assert gains == pytest.approx(np.repeat((5 + 2.0 * np.arange(8))[:, None], 11, axis=1), abs=1e-6)


def test_model_gains_fail_on_a_missing_code_or_another_sweep(tmp_path, wrdata_file):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "datasheet_model" / "tt", folder)
    (folder / "chain_ac_5.dat").unlink()
    with pytest.raises(MeasError, match="chain_ac_5.dat: cannot read"):
        datasheet_plots.model_gains(folder)

    freq = np.linspace(0.7e9, 2.2e9, 12)
    ones = np.ones(freq.shape, complex)
    wrdata_file(folder / "chain_ac_5.dat", "frequency", freq, {"vsrc": ones, "vin": ones, "vlna": ones, "vmix": ones})
    with pytest.raises(MeasError, match="frequencies differ"):
        datasheet_plots.model_gains(folder)


def test_code_sequence_is_the_code_change_posts():
    codes, times, stop, freq = datasheet_plots.code_sequence()
    assert codes == [7, 0, 7, 3, 4, 3]
    assert times == pytest.approx([0.3e-6, 1.4e-6, 1.9e-6, 3.0e-6, 3.6e-6])
    assert stop == pytest.approx(4.2e-6) and freq == 900e6


# SWEEP RECORDS

def test_model_sweep_table():
    table = datasheet_plots.model_sweep(CASES / "datasheet_model_sweep.csv", CORNERS)
    assert list(table) == CORNERS
    assert table["tt"]["iip3_dbm"] == pytest.approx(-10.0 - np.arange(8))
    assert table["ss_cold"]["gain_900_db"][7] == pytest.approx(19.2)
    assert table["ff_hot"]["iip3_dbm"][7] == pytest.approx(-17.4)
    assert table["ff_cold"]["p1db_dbm"][0] == -20


GOOD_SWEEP = (CASES / "datasheet_model_sweep.csv").read_text().splitlines()


@pytest.mark.parametrize("lines, message", [
    (["corner,code,gain_900_db,iip3_dbm,p1db_dbm"] + GOOD_SWEEP[1:], "header must be"),
    ([], "header must be corner,code"),
    (GOOD_SWEEP[:1], "no data rows"),
    (GOOD_SWEEP[:-1], "no row for ff_hot code 7"),
    (GOOD_SWEEP + [GOOD_SWEEP[3]], "tt code 2 appears twice"),
    (GOOD_SWEEP[:-1] + ["ff_hot,8,19.4,-27,-17.4"], "code '8' is not 0 to 7"),
    (GOOD_SWEEP[:-1] + ["ff_hot,seven,19.4,-27,-17.4"], "code 'seven'"),
    (GOOD_SWEEP[:-1] + ["fs_hot,7,19.4,-27,-17.4"], "corner 'fs_hot'"),
    (GOOD_SWEEP[:-1] + ["ff_hot,7,19.4,-27,nan"], "iip3_dbm is not finite"),
    (GOOD_SWEEP[:-1] + ["ff_hot,7,19.4,n/a,-17.4"], "p1db_dbm 'n/a' is not a number"),
    (GOOD_SWEEP[:-1] + ["ff_hot,7,19.4,-27"], "line 41 has 4 fields"),
])
def test_model_sweep_garbled(tmp_path, lines, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=message):
        datasheet_plots.model_sweep(path, CORNERS)


def test_model_sweep_missing_file(tmp_path):
    with pytest.raises(MeasError, match="model_sweep.csv: cannot read"):
        datasheet_plots.model_sweep(tmp_path / "model_sweep.csv", CORNERS)


def test_aux_sweep_points():
    corner, gate, iip3, replica, off = datasheet_plots.aux_sweep(CASES / "datasheet_aux_sweep.csv")
    assert corner == "tt"
    assert gate == pytest.approx([2e-8, 0.2, 0.3, 0.4])
    assert iip3 == pytest.approx([1.0, 1.5, 4.0, 2.0])
    assert replica == (0.34, 7.5)
    assert off == 1.0


GOOD_AUX = (CASES / "datasheet_aux_sweep.csv").read_text().splitlines()


@pytest.mark.parametrize("lines, message", [
    (GOOD_AUX[:-1], "0 replica points"),
    (GOOD_AUX + [GOOD_AUX[-1]], "2 replica points"),
    (GOOD_AUX[:2] + GOOD_AUX[3:], "does not start with the aux off"),
    (GOOD_AUX[:2] + [GOOD_AUX[4], GOOD_AUX[3]] + GOOD_AUX[5:], "do not increase"),
    (GOOD_AUX + ["ss_hot,swept,0.5,40,0.7,1.0,0"], "rows from 2 corners"),
    (GOOD_AUX + ["tt,fixed,0.5,40,0.7,1.0,0"], "drive 'fixed'"),
    (GOOD_AUX[:1] + [GOOD_AUX[1].replace("iip3_dbm", "iip3")] + GOOD_AUX[2:], "header must be"),
])
def test_aux_sweep_garbled(tmp_path, lines, message):
    path = tmp_path / "aux_sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=message):
        datasheet_plots.aux_sweep(path)


# IDENTITY

def test_netlist_views(tmp_path):
    folder = tmp_path / "netlists"
    with pytest.raises(MeasError, match="no netlists"):
        datasheet_plots.netlist_views(tmp_path)
    folder.mkdir()
    (folder / "lna_core.spice").write_text("")
    assert datasheet_plots.netlist_views(tmp_path) == "lna_core extracted"
    (folder / "vga_core.schematic.spice").write_text("")
    assert datasheet_plots.netlist_views(tmp_path) == "lna_core extracted, the rest schematic"
    (folder / "lna_core.spice").unlink()
    assert datasheet_plots.netlist_views(tmp_path) == "every cell schematic"


def commit(project, message):
    subprocess.run(["git", "-C", str(project), "-c", "user.name=test", "-c", "user.email=test@invalid",
                    "commit", "-q", "-a", "-m", message], check=True)
    return subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()


def test_inputs_commit_finds_the_run_among_later_commits(tmp_path):
    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    subprocess.run(["git", "init", "-q", str(project)], check=True)
    bench = project / "benches" / "ac.sp"
    bench.write_text("* first\n")
    subprocess.run(["git", "-C", str(project), "add", "."], check=True)
    first = commit(project, "first")
    inputs = {"benches/ac.sp": hashlib.sha256(b"* first\n").hexdigest(),
              "build/netlist/ducvga.spice": "0" * 64}
    assert datasheet_plots.inputs_commit(project, inputs) == f"run inputs as at commit {first}"

    bench.write_text("* second\n")
    second = commit(project, "second")
    assert datasheet_plots.inputs_commit(project, inputs) == f"run inputs as at commit {first}"
    inputs["benches/ac.sp"] = hashlib.sha256(b"* third\n").hexdigest()
    assert datasheet_plots.inputs_commit(project, inputs) == f"run inputs match no commit up to {second}"
    assert datasheet_plots.inputs_commit(tmp_path / "nowhere", inputs).startswith("project commit unknown")


def test_run_identity_needs_a_whole_report(tmp_path):
    with pytest.raises(MeasError, match="report.json: cannot read"):
        datasheet_plots.run_identity(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "ducvga", "verdict": "OPEN"')
    with pytest.raises(MeasError, match="not JSON"):
        datasheet_plots.run_identity(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "ducvga", "verdict": "OPEN", "inputs": {}}')
    with pytest.raises(MeasError, match="no version"):
        datasheet_plots.run_identity(tmp_path)


# COMMAND LINE

def test_a_missing_record_fails_before_any_plot(tmp_path, capsys):
    run, out = tmp_path / "run", tmp_path / "datasheet"
    arguments = [str(run), "--plots", "nf", "aux_sweep", "--aux-sweep", str(CASES / "datasheet_aux_sweep.csv"),
                 "--out", str(out)]
    assert datasheet_plots.main(arguments) == 1
    assert "run: no signoff run folder" in capsys.readouterr().err

    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "lna_core.spice").write_text("")
    (run / "report.json").write_text('{"name": "ducvga", "version": "1", "verdict": "OPEN", "inputs": {}}')
    assert datasheet_plots.main(arguments) == 1
    assert "spec/noise/tt: no such run folder" in capsys.readouterr().err
    assert not out.exists()
