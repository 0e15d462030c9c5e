import numpy as np

from . import MeasError

BANDS = ((729e6, 960e6), (1805e6, 2170e6))
MIN_BAND_POINTS = 3
EDGE_TOLERANCE = 1e-9  # relative, so that a printed edge frequency still counts as inside


def _nearest(freq, target):
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0:
        raise MeasError(f"no frequency points to pick {target / 1e6:g} MHz from")
    return freq, int(np.argmin(np.abs(freq - target)))


def edge_index(freq, target, tolerance=EDGE_TOLERANCE):
    """Index of the point at target, which must be a point of the sweep and not only near one."""
    freq, index = _nearest(freq, target)
    if abs(freq[index] - target) > tolerance * target:
        raise MeasError(f"sweep has no point at {target / 1e6:g} MHz (nearest {freq[index] / 1e6:.9g} MHz)")
    return index


def band_mask(freq, bands=BANDS, min_points=MIN_BAND_POINTS, edges=False):
    """Points inside the bands, edges included; with edges, each edge must be a point of the sweep."""
    freq = np.asarray(freq, dtype=float)
    mask = np.zeros(freq.shape, dtype=bool)
    for low, high in bands:
        if edges:
            edge_index(freq, low)
            edge_index(freq, high)
        inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
        count = int(np.count_nonzero(inside))
        if count < min_points:
            raise MeasError(f"band {low / 1e6:g} to {high / 1e6:g} MHz holds {count} points, at least {min_points} needed")
        if freq.min() > low * (1 + EDGE_TOLERANCE) or freq.max() < high * (1 - EDGE_TOLERANCE):
            raise MeasError(f"sweep {freq.min() / 1e6:g} to {freq.max() / 1e6:g} MHz does not reach both edges "
                            f"of the {low / 1e6:g} to {high / 1e6:g} MHz band")
        mask |= inside
    return mask


def nearest_index(freq, target, tolerance=0.01):
    freq, index = _nearest(freq, target)
    if abs(freq[index] - target) > tolerance * target:
        raise MeasError(f"no point within {tolerance:.0%} of {target / 1e6:g} MHz (nearest {freq[index] / 1e6:g} MHz)")
    return index


def _checked(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasError("worst pick over no values")
    if np.any(np.isnan(values)):
        raise MeasError("worst pick over values that include NaN")
    return values


def worst_min(values):
    return float(np.min(_checked(values)))


def worst_max(values):
    return float(np.max(_checked(values)))
