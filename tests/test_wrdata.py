from pathlib import Path

import numpy as np
import pytest

from ducvga_meas import MeasError, wrdata

CASES = Path(__file__).parent / "cases"

NGSPICE_AC = """\
 frequency       vin             vin             vmix            vmix           
 1.00000000e+08  1.00000000e+00  0.00000000e+00  7.16956800e-01 -4.50477243e-01 
 2.00000000e+08  9.00000000e-01  1.00000000e-01  6.00000000e-01  2.50000000e-01 
"""


def test_complex_pairs_and_real_vectors(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(NGSPICE_AC)
    freq, vin, vmix = wrdata.load(path, "frequency", ["vin", "vmix"], complex_values=True)
    assert freq.tolist() == [1e8, 2e8]
    assert vin.tolist() == [1 + 0j, 0.9 + 0.1j]
    assert vmix[0] == pytest.approx(0.7169568 - 0.450477243j, abs=1e-12)

    noise = tmp_path / "noise.dat"
    noise.write_text(" frequency       inoise_spectrum onoise_spectrum\n"
                     " 1.00000000e+08  9.78554514e-09  3.43790460e-09 \n")
    table = wrdata.read(noise)
    assert table.vector("onoise_spectrum", complex_values=False) == pytest.approx([3.4379046e-9])
    assert table.vector("inoise_spectrum", complex_values=False) == pytest.approx([9.78554514e-9])


def test_voltage_names_are_bare(tmp_path):
    path = tmp_path / "tr.dat"
    path.write_text(" time            v(vin)          v(vmix)\n 0.0 1.0 2.0\n 1e-12 3.0 4.0\n")
    time, vin, vmix = wrdata.load(path, "time", ["vin", "vmix"], complex_values=False)
    assert vin.tolist() == [1.0, 3.0] and vmix.tolist() == [2.0, 4.0]


def test_writer_round_trip(tmp_path, wrdata_file):
    freq = np.array([1e9, 2e9])
    vmix = np.array([1 - 2j, -3 + 4j])
    path = wrdata_file(tmp_path / "a.dat", "frequency", freq, {"vmix": vmix, "gain": np.array([5.0, 6.0])})
    table = wrdata.read(path)
    assert table.vector("vmix", complex_values=True).tolist() == vmix.tolist()
    assert table.vector("gain", complex_values=False).tolist() == [5.0, 6.0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1.0 2.0 3.0\n 2.0 3.0 4.0\n", "no header"),
    (" index vin vin\n 1.0 2.0 3.0\n", "first column"),
    (" frequency vin vin frequency vmix vmix\n 1 2 3 1 4 5\n", "more than once"),
    (" frequency vin vin\n", "no data rows"),
    (" frequency vin vin\n 1.0 2.0 3.0\n 2.0 x.5 3.0\n", "'x.5' is not a number"),
    (" frequency vin vin\n 1.0 2.0 3.0\n 2.0 3.0\n", "line 3 has 2 values"),
    (" frequency vin vin\n 1.0 2.0 3.0\n 2.0 3.0 4.0 5.0\n", "line 3 has 4 values, the header names 3"),
    (" frequency vin vin\n 1.0 nan 3.0\n", "not finite"),
    (" frequency vin vin\n 2.0 2.0 3.0\n 1.0 2.0 3.0\n", "does not increase"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasError, match=message):
        wrdata.read(path)


def test_repeated_time_is_kept_and_repeated_frequency_fails(tmp_path):
    path = tmp_path / "tr.dat"
    path.write_text(" time vin\n 0.0 1.0\n 1e-12 2.0\n 1e-12 2.0\n 2e-12 3.0\n")
    assert wrdata.read(path).scale.tolist() == [0.0, 1e-12, 1e-12, 2e-12]
    path.write_text(" frequency vin\n 1e9 1.0\n 1e9 2.0\n")
    with pytest.raises(MeasError, match="does not increase"):
        wrdata.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        wrdata.read(tmp_path / "absent.dat")


def test_missing_or_wrong_vector_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(NGSPICE_AC)
    with pytest.raises(MeasError, match="no vector vlna"):
        wrdata.load(path, "frequency", ["vin", "vlna"], complex_values=True)
    with pytest.raises(MeasError, match="must be real"):
        wrdata.load(path, "frequency", ["vin"], complex_values=False)
    with pytest.raises(MeasError, match="scale is frequency"):
        wrdata.load(path, "time", ["vin"], complex_values=True)


def test_real_column_where_complex_expected_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency vin vmix\n 1e9 1.0 2.0\n")
    with pytest.raises(MeasError, match="must be complex"):
        wrdata.load(path, "frequency", ["vin", "vmix"], complex_values=True)


@pytest.mark.parametrize("name, message", [
    ("ac_truncated_row.dat", "values, the header names"),
    ("ac_text_token.dat", "is not a number"),
    ("noise_no_header.dat", "no header"),
])
def test_committed_malformed_cases_fail(name, message):
    with pytest.raises(MeasError, match=message):
        wrdata.read(CASES / name)
