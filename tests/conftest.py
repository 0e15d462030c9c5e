import numpy as np
import pytest


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file laid out as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in header)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def wrdata_file():
    return write_wrdata


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path
