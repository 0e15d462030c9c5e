import numpy as np

from . import MeasError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def nf_db(sin, temp_c, rs=50.0):
    """IEEE noise figure from Sin (V^2/Hz at the source EMF), which holds the source's own 4kTRs."""
    temp = temp_c + 273.15
    factor = 1 + (np.asarray(sin, dtype=float) - 4 * BOLTZMANN * temp * rs) / (4 * BOLTZMANN * T0 * rs)
    if np.any(factor <= 0) or not np.all(np.isfinite(factor)):
        raise MeasError("noise factor is not positive (input noise below the source's own)")
    return 10 * np.log10(factor)
