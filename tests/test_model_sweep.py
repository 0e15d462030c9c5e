import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_sweep  # noqa: E402

from ducvga_meas import MeasError  # noqa: E402


def test_p1db_of_a_known_cubic():
    # y = a1 x (1 - c x^2) for one tone of peak x: the fundamental is a1 x (1 - 3/4 c x^2).
    levels = np.arange(-40.0, -4.5, 1.0)
    amplitude = np.array([model_sweep.emf(level) for level in levels])
    cubic = 4.0
    gains = 20 * np.log10(1 - 0.75 * cubic * amplitude ** 2)
    expected = 10 * np.log10((1 - 10 ** (-1 / 20)) / (0.75 * cubic) / (8 * 50 * 1e-3))
    assert model_sweep.p1db_dbm(levels, gains) == pytest.approx(expected, abs=0.05)


def test_p1db_needs_the_sweep_to_reach_it():
    levels = np.arange(-40.0, 0.5, 1.0)
    with pytest.raises(MeasError, match="no P1dB"):
        model_sweep.p1db_dbm(levels, np.zeros_like(levels))


def test_cubic_is_set_once_per_code():
    cards = ".model vga_fit ducvga_vga\n+ a1_0=-0.35 a3_0=-1 fh_0=6e7\n+ a1_7=-2.1 a3_7=-5 fh_7=6e7\n"
    changed = model_sweep.with_cubics(cards, {0: (-2.5, 0, 3), 7: (-6.0, 0, 3)})
    assert "a3_0=-2.5 " in changed and "a3_7=-6 " in changed
    assert model_sweep.card_value(changed, "a1_7") == -2.1
    with pytest.raises(MeasError, match="no a1_3"):
        model_sweep.card_value(changed, "a1_3")
