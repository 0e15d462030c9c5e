import math

import numpy as np

from . import MeasError, noise

FREQ_SCALE = 1e9  # s is taken in units of 2 pi GHz, to keep the least squares well scaled
SK_ITERATIONS = 30
FLAT_NOISE_HZ = 1e15  # noise corner of a flat input noise


class Response:
    """H(s) = a1 (s/wh) / (1 + s/wh) / (1 + s/(q w0) + s^2/w0^2), the form of both model blocks.

    a1 is the mid-band gain, wh the high-pass corner of the coupling capacitors and w0, q the
    pole pair above the bands.
    """

    def __init__(self, a1, fh, f0, q):
        self.a1, self.fh, self.f0, self.q = float(a1), float(fh), float(f0), float(q)

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        wh, w0 = 2 * np.pi * self.fh, 2 * np.pi * self.f0
        return self.a1 * (s / wh) / (1 + s / wh) / (1 + s / (self.q * w0) + (s / w0) ** 2)


def fit_response(freq, h, iterations=SK_ITERATIONS):
    """Least-squares fit of Response to complex samples, by Sanathanan-Koerner iteration.

    h (1 + d1 s + d2 s^2 + d3 s^3) = b1 s is linear in the coefficients once the denominator of
    the previous pass weights each sample, so the relative error is what is minimised. The
    smallest root of the denominator is the high-pass corner and the other two the pole pair.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or len(freq) < 5:
        raise MeasError(f"a response fit needs at least 5 samples, not {len(freq)}")
    s = 2j * np.pi * freq / FREQ_SCALE
    weight = np.abs(h)
    for _ in range(iterations):
        columns = np.array([s, -h * s, -h * s ** 2, -h * s ** 3]).T / weight[:, None]
        rhs = h / weight
        matrix = np.vstack([columns.real, columns.imag])
        vector = np.concatenate([rhs.real, rhs.imag])
        b1, d1, d2, d3 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = np.abs(1 + d1 * s + d2 * s ** 2 + d3 * s ** 3) * np.abs(h)

    # Roots are in units of 2 pi GHz
    roots = sorted(np.roots([d3, d2, d1, 1.0]), key=abs)
    corner, pair = roots[0], roots[1:]
    if abs(corner.imag) > 1e-9 * abs(corner) or corner.real >= 0 or any(root.real >= 0 for root in pair):
        raise MeasError(f"response fit has no real high-pass corner below a stable pole pair: roots "
                        f"{', '.join(f'{root * FREQ_SCALE / (2 * np.pi):.3g}' for root in roots)} Hz")
    wh = -corner.real
    w0 = math.sqrt(abs(pair[0] * pair[1]))
    q = 1 / (w0 * float(np.real(-(1 / pair[0] + 1 / pair[1]))))
    return Response(b1 * wh, wh * FREQ_SCALE / (2 * np.pi), w0 * FREQ_SCALE / (2 * np.pi), q)


def fit_rc(freq, z):
    """Parallel R and C whose admittance best matches z over the samples (least squares on Y)."""
    freq = np.asarray(freq, dtype=float)
    y = 1 / np.asarray(z, dtype=complex)
    omega = 2 * np.pi * freq
    conductance = float(np.mean(y.real))
    capacitance = float(np.sum(y.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0:
        raise MeasError(f"impedance has no positive real part to fit ({conductance:.3g} S)")
    return 1 / conductance, max(capacitance, 0.0)


def rc_impedance(resistance, capacitance, freq):
    return 1 / (1 / resistance + 2j * np.pi * np.asarray(freq, dtype=float) * capacitance)


def fit_input_noise(freq, density_sq):
    """e^2(f) = en^2 (1 + (f/fn)^2), fitted to input-referred noise in V^2/Hz. Returns (en, fn)."""
    freq = np.asarray(freq, dtype=float)
    density_sq = np.asarray(density_sq, dtype=float)
    if np.any(density_sq <= 0) or not np.all(np.isfinite(density_sq)):
        raise MeasError("input-referred noise is not positive, so the block is quieter than its source")
    # Relative weights, so both bands count alike
    matrix = np.array([np.ones_like(freq), (freq / FREQ_SCALE) ** 2]).T / density_sq[:, None]
    white, rising = np.linalg.lstsq(matrix, np.ones_like(freq), rcond=None)[0]
    if white <= 0:
        raise MeasError(f"input noise fit gives a white part of {white:.3g} V^2/Hz")
    if rising <= 0:
        return math.sqrt(white), FLAT_NOISE_HZ
    return math.sqrt(white), FREQ_SCALE * math.sqrt(white / rising)


def input_noise(en, fn, freq):
    return en ** 2 * (1 + (np.asarray(freq, dtype=float) / fn) ** 2)


def source_referred_excess(inoise_sq, temp_c, rs=50.0):
    """Input noise at the source EMF less the source resistor's own, V^2/Hz."""
    return np.asarray(inoise_sq, dtype=float) - 4 * noise.BOLTZMANN * (temp_c + 273.15) * rs


def cubic_from_tones(inputs, outputs, f1, f2, response):
    """a3 of u = a1 x + a3 x^3 ahead of the block's linear shape, from two-tone phasors.

    inputs and outputs are the complex phasors at (f1, f2) at the block input and (f1, f2,
    2f1-f2, 2f2-f1) at its output. Each IM3 product gives a3 = 4/3 Y_im a1 / (H(f_im) X^2 X*);
    the larger estimate is kept, as the IIP3 figures keep the stronger product. The model's a3 is
    real, so the estimate is rounded to the real axis: its sign says compression (against a1) or
    expansion, and its phase is returned so that a quadrature one can be seen.
    """
    x1, x2 = inputs
    _, _, y_low, y_high = outputs
    low, high = 2 * f1 - f2, 2 * f2 - f1
    estimates = [
        4 / 3 * y_low * response.a1 / (response(low) * x1 ** 2 * np.conj(x2)),
        4 / 3 * y_high * response.a1 / (response(high) * x2 ** 2 * np.conj(x1)),
    ]
    chosen = max(estimates, key=abs)
    relative = chosen / response.a1
    sign = 1.0 if relative.real >= 0 else -1.0
    return sign * math.copysign(abs(chosen), response.a1), float(np.degrees(np.angle(relative)))


def iip3_amplitude(a1, a3):
    """Input amplitude at which the extrapolated IM3 equals the fundamental, for one block."""
    if a3 == 0:
        raise MeasError("a3 is zero, so the block has no intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))
