import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as kdb  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M3, TM2 = (8, 0), (30, 0), (134, 0)


def write_gds(path, shapes):
    """shapes: (layer, datatype) -> list of boxes (x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, boxes in shapes.items():
        index = layout.layer(*spec)
        for box in boxes:
            top.shapes(index).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def rules(path):
    return sorted({violation.rule for violation in layout_rules.check(path)})


def tie(x, y):
    return (x, y, x + 1, y + 1)


# LU.B

@pytest.mark.parametrize("tie_at, expected", [
    ((15, 0), []),
    ((25, 0), ["LU.b"]),
    ((-25, 0), ["LU.b"]),
    # 14.5 um each way is 20.5 um from the corner, inside a square but outside the circle
    ((15.5, 15.5), ["LU.b"]),
    ((13, 13), []),
])
def test_tie_distance(tmp_path, tie_at, expected):
    path = write_gds(tmp_path / "lu.gds", {ACTIV: [(0, 0, 1, 1), tie(*tie_at)], PSD: [tie(*tie_at)]})
    assert rules(path) == expected


def test_far_end_of_a_long_n_active_needs_its_own_tie(tmp_path):
    shapes = {ACTIV: [(0, 0, 50, 1), tie(-3, 0)], PSD: [tie(-3, 0)]}
    assert rules(write_gds(tmp_path / "strip.gds", shapes)) == ["LU.b"]
    # With a tie at each end the middle is still 23 um from both.
    ends = [tie(-3, 0), tie(53, 0)]
    shapes = {ACTIV: [(0, 0, 50, 1)] + ends, PSD: ends}
    assert rules(write_gds(tmp_path / "ends.gds", shapes)) == ["LU.b"]
    three = ends + [tie(24, 3)]
    shapes = {ACTIV: [(0, 0, 50, 1)] + three, PSD: three}
    assert rules(write_gds(tmp_path / "three.gds", shapes)) == []


def test_n_active_inside_nwell_needs_no_substrate_tie(tmp_path):
    shapes = {ACTIV: [(0, 0, 1, 1)], NWELL: [(-2, -2, 3, 3)]}
    assert rules(write_gds(tmp_path / "ntap.gds", shapes)) == []
    shapes = {ACTIV: [(0, 0, 1, 1)]}
    assert rules(write_gds(tmp_path / "bare.gds", shapes)) == ["LU.b"]


def test_p_active_inside_nwell_is_no_tie(tmp_path):
    shapes = {ACTIV: [(0, 0, 1, 1), tie(5, 0)], PSD: [tie(5, 0)], NWELL: [(4, -1, 7, 2)]}
    assert rules(write_gds(tmp_path / "pmos.gds", shapes)) == ["LU.b"]


# WIDE-LINE SPACING

def pair(layer, width, space, run, narrow=0.2):
    """A line of the given width and, beside it, a narrow line running alongside for run um."""
    return {layer: [(0, 0, run + 2, width), (1, width + space, run + 1, width + space + narrow)]}


@pytest.mark.parametrize("layer, width, space, run, expected", [
    (M1, 0.5, 0.20, 5, ["M1.e"]),
    (M1, 0.5, 0.23, 5, []),
    (M1, 0.3, 0.20, 5, []),  # a line of exactly 0.3 um is not wider than 0.3
    (M1, 0.5, 0.20, 0.9, []),  # run under 1 um
    (M3, 0.5, 0.22, 5, ["Mn.e"]),
    (M3, 0.5, 0.25, 5, []),
    (M3, 0.39, 0.22, 5, []),
    (M3, 12, 0.5, 12, ["Mn.f"]),
    (M3, 12, 0.5, 8, []),
    (M3, 12, 0.61, 12, []),
    (M1, 12, 0.5, 12, ["M1.f"]),
    (TM2, 6, 4, 60, ["TM2.bR"]),
    (TM2, 6, 4, 40, []),
    (TM2, 4.9, 4, 60, []),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run, expected):
    assert rules(write_gds(tmp_path / "wide.gds", pair(layer, width, space, run))) == expected


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # 0.6 um of the line is wide, the rest 0.2 um: the neighbour runs 4 um but only 0.6 um of it beside width.
    shapes = {M1: [(0, 0, 0.6, 0.5), (0.6, 0, 6, 0.2), (0, 0.7, 6, 0.9)]}
    assert rules(write_gds(tmp_path / "neck.gds", shapes)) == []
    shapes = {M1: [(0, 0, 3, 0.5), (3, 0, 6, 0.2), (0, 0.7, 6, 0.9)]}
    assert rules(write_gds(tmp_path / "long.gds", shapes)) == ["M1.e"]


def test_clean_layout(tmp_path):
    shapes = {ACTIV: [(0, 0, 10, 2), tie(12, 0)], PSD: [tie(12, 0)],
              M1: [(0, 0, 10, 0.5), (0, 0.75, 10, 0.95)], M3: [(0, 0, 20, 12), (0, 12.7, 20, 13)],
              TM2: [(0, 0, 60, 6), (0, 11.5, 60, 14)]}
    path = write_gds(tmp_path / "clean.gds", shapes)
    assert layout_rules.check(path) == []
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "0 violations" in done.stdout


def test_command_fails_on_a_violation(tmp_path):
    path = write_gds(tmp_path / "bad.gds", pair(M1, 0.5, 0.2, 5))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "M1.e Metal1" in done.stdout
    assert "1 violations" in done.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a GDS file at all\n"])
def test_missing_or_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(path)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "layout_rules:" in done.stderr


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_rules.LayoutError, match="2 top cells"):
        layout_rules.check(path)
