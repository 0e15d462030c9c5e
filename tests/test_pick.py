import numpy as np
import pytest

from ducvga_meas import MeasError, pick


def test_band_edges_are_inclusive():
    freq = np.array([700e6, 728.9e6, 729e6, 850e6, 960e6, 960.1e6, 1.5e9,
                     1804.9e6, 1805e6, 2e9, 2170e6, 2170.1e6])
    inside = freq[pick.band_mask(freq)]
    assert inside.tolist() == [729e6, 850e6, 960e6, 1805e6, 2e9, 2170e6]


@pytest.mark.parametrize("freq, band", [
    ([729e6, 800e6, 960e6, 1805e6, 2170e6], "1805 to 2170"),
    ([729e6, 960e6, 1805e6, 1900e6, 2170e6], "729 to 960"),
    ([1805e6, 1900e6, 2170e6], "729 to 960"),
])
def test_band_with_too_few_points_fails(freq, band):
    with pytest.raises(MeasError, match=band):
        pick.band_mask(np.array(freq))


@pytest.mark.parametrize("freq, band", [
    (np.linspace(700e6, 2.1e9, 281), "1805 to 2170"),
    (np.linspace(740e6, 2.2e9, 293), "729 to 960"),
])
def test_sweep_short_of_a_band_edge_fails(freq, band):
    with pytest.raises(MeasError, match=f"does not reach both edges of the {band}"):
        pick.band_mask(freq)


def test_edges_must_be_points_of_the_sweep():
    # The old 301-point sweep lacks 729 MHz, and its 730 MHz point is 0.14 % away.
    freq = np.linspace(0.7e9, 2.2e9, 301)
    assert np.count_nonzero(pick.band_mask(freq)) == 121
    with pytest.raises(MeasError, match="no point at 729 MHz \\(nearest 730 MHz\\)"):
        pick.band_mask(freq, edges=True)
    with pytest.raises(MeasError, match="no point at 729 MHz"):
        pick.edge_index(freq, 729e6)

    freq = np.concatenate([np.linspace(729e6, 960e6, 78), np.linspace(1805e6, 2170e6, 74)])
    assert np.count_nonzero(pick.band_mask(freq, edges=True)) == 152
    assert [pick.edge_index(freq, edge) for edge in (729e6, 960e6, 1805e6, 2170e6)] == [0, 77, 78, 151]


@pytest.mark.parametrize("edge", [729e6, 960e6, 1805e6, 2170e6])
def test_edge_point_tolerance(edge):
    freq = np.array([729e6, 800e6, 960e6, 1805e6, 1900e6, 2170e6])
    index = list(freq).index(edge)
    for offset in (5e-10, -5e-10):
        near = freq.copy()
        near[index] = edge * (1 + offset)
        assert pick.edge_index(near, edge) == index
        assert pick.band_mask(near, edges=True).sum() == 6
    for offset in (2e-9, -2e-9, 1e-6):
        far = freq.copy()
        far[index] = edge * (1 + offset)
        with pytest.raises(MeasError, match=f"no point at {edge / 1e6:g} MHz"):
            pick.band_mask(far, edges=True)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0, 5.0], [5.0, 2.0, 1.0, 3.0], [1.0, 3.0, 5.0], [5.0, 3.0, 1.0]])
def test_worst_picks_in_either_order(values):
    assert pick.worst_min(values) == 1.0
    assert pick.worst_max(values) == 5.0
    assert pick.worst_min(np.array(values) - 10) == -9.0


@pytest.mark.parametrize("worst", [pick.worst_min, pick.worst_max])
def test_worst_pick_of_nothing_or_nan_fails(worst):
    with pytest.raises(MeasError, match="no values"):
        worst([])
    with pytest.raises(MeasError, match="NaN"):
        worst([1.0, np.nan, 2.0])


def test_nearest_point():
    freq = np.array([500e6, 895e6, 904e6, 1.5e9, 1.91e9])
    assert pick.nearest_index(freq, 900e6) == 2
    assert pick.nearest_index(freq, 1.9e9) == 4
    with pytest.raises(MeasError, match="within 1%"):
        pick.nearest_index(np.array([500e6, 1.93e9]), 1.9e9)
    with pytest.raises(MeasError):
        pick.nearest_index(np.array([]), 1.9e9)
