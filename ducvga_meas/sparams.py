import numpy as np

from . import MeasError

Z0 = 50.0


def db20(ratio):
    magnitude = np.abs(np.asarray(ratio))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasError("ratio for dB is zero or not finite")
    return 20 * np.log10(magnitude)


def zin_from_port(vsrc, vin, rs=Z0):
    return vin * rs / (vsrc - vin)


def s11_from_zin(zin, z0=Z0):
    return (zin - z0) / (zin + z0)


def z_from_excitations(first, second):
    """Each excitation is (v1, i1, v2, i2) over frequency, i flowing into the port."""
    v1a, i1a, v2a, i2a = (np.asarray(x, dtype=complex) for x in first)
    v1b, i1b, v2b, i2b = (np.asarray(x, dtype=complex) for x in second)
    volts = np.stack([np.stack([v1a, v1b], -1), np.stack([v2a, v2b], -1)], -2)
    amps = np.stack([np.stack([i1a, i1b], -1), np.stack([i2a, i2b], -1)], -2)

    # Two excitations that drive the ports alike leave Z undefined.
    scale = np.max(np.abs(amps), axis=(-2, -1)) ** 2
    if np.any(np.abs(np.linalg.det(amps)) <= 1e-12 * scale):
        raise MeasError("port currents of the two excitations are not independent")
    return volts @ np.linalg.inv(amps)


def s_from_z(z, z0=Z0):
    identity = np.eye(2)
    try:
        return (z - z0 * identity) @ np.linalg.inv(z + z0 * identity)
    except np.linalg.LinAlgError:
        raise MeasError("Z + Z0 is singular") from None


def rollett(s):
    """Rollett K and |D| of S (..., 2, 2). A unilateral point gives K = +-inf."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    loop = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(loop > 0, numerator / np.where(loop > 0, loop, 1), np.copysign(np.inf, numerator))
    return k, np.abs(delta)
