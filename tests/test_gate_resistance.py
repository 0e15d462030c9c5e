import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gate_resistance  # noqa: E402
from gate_resistance import METAL1, METAL2  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gate_resistance_sizes.tcl"
SCRIPT = ROOT / "scripts" / "gate_resistance.py"


def totals(path, temps=(27.0,)):
    rows = gate_resistance.drawn_rows(gate_resistance.read_sizes(path))
    return {row.name: gate_resistance.total(gate_resistance.estimate(row, temps)) for row in rows}


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# KNOWN ANSWERS
# The case file's sizes by hand at 27 C. MN: poly 7 * 2 / (3 * 0.2) / 10 = 2.3333, contacts 15 / 10,
# vias 9 / 10, strap 5 um over 0.22 / 0.110 + 0.44 / 0.088 = 7 S um is 0.71429 ohm, / 12 = 0.05952,
# tab 0.088 * 1 / 2 = 0.044.

def test_hand_computed_case():
    found = totals(CASE)
    assert found["MN"][0] == pytest.approx(2.333333 + 1.5 + 0.9 + 0.059524 + 0.044, rel=1e-5)
    assert found["MP"][0] == pytest.approx(1.166667 + 0.75 + 0.45 + 0.130952 + 0.044, rel=1e-5)
    assert found["MA"][0] == pytest.approx(11.666667 + 7.5 + 0.166667, rel=1e-5)


def test_hand_computed_case_hot():
    # Poly scales by 1 + 3100e-6 * 58 + 0.3e-6 * 58^2 = 1.18081, Metal1 by 1.1972 and Metal2 by 1.203.
    strap = 5 / (0.22 / (0.110 * 1.1972) + 0.44 / (0.088 * 1.203)) / 12
    expected = 2.333333 * 1.1808092 + 1.5 + 0.9 + strap + 0.044 * 1.203
    assert totals(CASE, (85.0,))["MN"][0] == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(5.27966, rel=1e-5)


def test_row_end_metal1_strap():
    # MN before its Metal2 strap: one 0.16 um Metal1 line over 28.56 um fed at the row end, no vias.
    row = gate_resistance.Row("MN", 3.0, 0.13, 56, 0.51, "end", ((METAL1, 0.16),), False, ())
    terms = gate_resistance.estimate(row, (27.0,))
    assert [term.name for term in terms] == ["finger poly", "poly contacts", "strap"]
    assert gate_resistance.total(terms)[0] == pytest.approx(0.961538 + 0.267857 + 6.545, rel=1e-5)


# FORMS

def test_one_end_against_both_ends():
    one = gate_resistance.finger_poly(3.0, 0.13, 8, 1, 27.0)
    both = gate_resistance.finger_poly(3.0, 0.13, 8, 2, 27.0)
    assert one == pytest.approx(4 * both)
    assert one == pytest.approx(7.0 * 3.0 / (3 * 0.13) / 8)
    assert gate_resistance.contacts(8, 1) == pytest.approx(2 * gate_resistance.contacts(8, 2))
    assert gate_resistance.contacts(8, 1) == pytest.approx(15.0 / 8)


def test_end_feed_against_centre_feed():
    metals = ((METAL1, 0.2), (METAL2, 0.3))
    end = gate_resistance.strap(20.0, metals, "end", 27.0)
    centre = gate_resistance.strap(20.0, metals, "centre", 27.0)
    assert end == pytest.approx(4 * centre)


def test_parallel_metals():
    # 0.22 um of Metal1 and 0.176 um of Metal2 each give 2 S um, so together half of either.
    alone = gate_resistance.strap(10.0, ((METAL1, 0.22),), "end", 27.0)
    assert alone == pytest.approx(10.0 / 2 / 3)
    both = gate_resistance.strap(10.0, ((METAL1, 0.22), (METAL2, 0.176)), "end", 27.0)
    assert both == pytest.approx(alone / 2)


@pytest.mark.parametrize("temp, factor", [(85.0, 1.1808092), (-40.0, 1 - 0.0031 * 67 + 0.3e-6 * 67 ** 2)])
def test_temperature(temp, factor):
    cold_or_hot = gate_resistance.finger_poly(3.0, 0.13, 1, 1, temp)
    assert cold_or_hot == pytest.approx(gate_resistance.finger_poly(3.0, 0.13, 1, 1, 27.0) * factor)
    assert gate_resistance.tab(1.0, 1.0, temp) == pytest.approx(0.088 * (1 + 3500e-6 * (temp - 27.0)))
    assert gate_resistance.vias(4) == pytest.approx(9.0 / 4)


# THE DRAWN CORE

def test_drawn_core_prints_every_device():
    done = run(ROOT / "layout" / "lna_core.tcl")
    assert done.returncode == 0, done.stderr
    for name in ("MN:", "MP:", "MA:"):
        assert name in done.stdout
    assert done.stdout.count("total (ohm)") == 3


# BAD SIZES

def write_case(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "sizes.tcl"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("set n_p 20\n", "", "no set line for n_p"),
    ("set gate_m2 0.44\n", "", "no set line for gate_m2"),
    ("set wn 2.0", "set wn 2.O", "not a plain number"),
    ("set ln 0.2", "set ln [expr {0.1 * 2}]", "not a plain number"),
    ("set n_main 10", "set n_main 10.5", "not a whole number"),
    ("set n_aux 2", "set n_aux 0", "not a positive whole number"),
    ("set lp 0.25", "set lp nan", "not a positive plain number"),
    ("set feed_w 2.0", "set feed_w 2.0\nset feed_w 3.0", "set twice"),
])
def test_bad_size_fails(tmp_path, old, new, message):
    path = write_case(tmp_path, old, new)
    with pytest.raises(gate_resistance.SizeError, match=message):
        gate_resistance.read_sizes(path)
    done = run(path)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_script_fails(tmp_path):
    done = run(tmp_path / "none.tcl")
    assert done.returncode == 2
    assert "cannot read" in done.stderr
