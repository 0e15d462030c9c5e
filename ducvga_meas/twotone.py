import numpy as np

from . import MeasError

CYCLE_TOLERANCE = 1e-3
POINTS_PER_PERIOD = 64
MIN_STEPS_PER_PERIOD = 32  # coarsest simulator step accepted, per period of the highest tone
MERGE_GAP = 1e-4  # periods of the highest tone
STENCIL = 8
IM3_FLOOR = 1e-9
TONE_MISMATCH = 1.01  # largest ratio of the two source tones
SLOPE = 3.0  # dB of IM3 per dB of input, in the weakly nonlinear region
SLOPE_TOLERANCE = 0.15
MIN_LEVEL_STEP_DB = 5.0
FLOOR_MARGIN = 10.0  # IM3 over the neighbouring empty bins, 20 dB


def integer_cycles(freq, window):
    cycles = freq * window
    count = round(cycles)
    if count < 1 or abs(cycles - count) > CYCLE_TOLERANCE * cycles:
        raise MeasError(f"window {window:g} s holds {cycles:.4f} periods of {freq / 1e6:g} MHz, not an integer")
    return count


def resample(time, signals, grid, stencil=STENCIL):
    """Lagrange interpolation of each signal onto grid from the stencil nearest samples.

    Cubic interpolation of a non-uniform record leaves spurs of about 1e-8 of the tone at the
    IM3 frequencies, above the floor of the distortion check, so eight samples are used.
    """
    start = np.searchsorted(time, grid, side="right") - stencil // 2
    start = np.clip(start, 0, len(time) - stencil)
    nodes = start[:, None] + np.arange(stencil)
    at = time[nodes]
    weights = np.ones_like(at)
    for j in range(stencil):
        for m in range(stencil):
            if m != j:
                weights[:, j] *= (grid - at[:, m]) / (at[:, j] - at[:, m])
    return np.array([np.sum(weights * np.asarray(signal)[nodes], axis=1) for signal in signals])


def tone_amplitudes(time, signals, freqs, window, base_freq, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude of each signal at each frequency, over the last window of the record.

    The window is trimmed to exactly the integer number of base_freq periods that it holds,
    and every frequency must fall on a bin of that window. Returns (len(signals), len(freqs)).
    """
    return np.abs(tone_phasors(time, signals, freqs, window, base_freq, points_per_period))


def tone_phasors(time, signals, freqs, window, base_freq, points_per_period=POINTS_PER_PERIOD):
    """Complex peak amplitude of each signal at each frequency, phase taken at the window's start."""
    time = np.asarray(time, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    window = integer_cycles(base_freq, window) / base_freq
    for freq in freqs:
        integer_cycles(freq, window)

    # Samples closer than MERGE_GAP (breakpoints, times equal as printed) are dropped, because
    # the interpolation weights of a near pair grow without bound.
    top = float(np.max(freqs))
    keep = np.concatenate([[True], np.diff(time) >= MERGE_GAP / top])
    time = time[keep]
    signals = [np.asarray(signal, dtype=float)[keep] for signal in signals]

    # WINDOW
    if len(time) < STENCIL:
        raise MeasError(f"record holds {len(time)} samples, at least {STENCIL} needed")
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasError(f"record spans {time[-1] - time[0]:g} s, shorter than the {window:g} s window")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    if largest_step > 1 / (MIN_STEPS_PER_PERIOD * top):
        raise MeasError(
            f"time step {largest_step:g} s in the window is too coarse for {top / 1e6:g} MHz "
            f"(at most 1/{MIN_STEPS_PER_PERIOD} period; set the transient's maximum step)")

    # DFT
    count = int(np.ceil(points_per_period * top * window))
    offset = np.arange(count) * (window / count)
    samples = resample(time, signals, start + offset)
    phase = np.exp(-2j * np.pi * np.outer(offset, freqs))
    return 2 / count * (samples @ phase)


def available_power_dbm(emf_amplitude, rs=50.0):
    return 10 * np.log10(emf_amplitude ** 2 / (8 * rs) / 1e-3)


def iip3_dbm(source, fundamental, im3, floor=0.0, rs=50.0):
    """IIP3 from tone amplitudes: source EMF (f1, f2), output (f1, f2), output IM3 (both products).

    The weaker output fundamental is taken with the available power of its own tone, against
    the stronger IM3 product, so unequal tones give the worse figure. floor is the largest
    output amplitude in the empty bins beside the IM3 products.
    """
    source, fundamental, im3 = (np.asarray(x, dtype=float) for x in (source, fundamental, im3))
    weak = int(np.argmin(fundamental))
    if fundamental[weak] <= 0 or not 1 / TONE_MISMATCH <= source[0] / source[1] <= TONE_MISMATCH:
        raise MeasError(f"tones of {source[0]:.3g} and {source[1]:.3g} V at the source: two equal tones needed")
    if np.min(im3) < IM3_FLOOR * fundamental[weak]:
        raise MeasError(
            f"IM3 product at {np.min(im3) / fundamental[weak]:.3g} of the fundamental, below {IM3_FLOOR:g}: "
            "no measurable distortion")
    if np.min(im3) < FLOOR_MARGIN * floor:
        raise MeasError(
            f"IM3 product {np.min(im3):.3g} V is within {20 * np.log10(FLOOR_MARGIN):.0f} dB of the "
            f"{floor:.3g} V in the empty bins beside it (no distortion above the record's own error, or drift)")
    ratio_db = 20 * np.log10(fundamental[weak] / np.max(im3))
    return float(available_power_dbm(source[weak], rs) + ratio_db / 2)


def two_tone_amplitudes(time, vsrc, vout, f1, f2, window):
    """Source tones, output tones, output IM3 products (lower, upper) and the empty-bin floor."""
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasError(f"tones {f1:g} and {f2:g} Hz must be distinct and positive")
    spacing = abs(f2 - f1)
    low, high = 2 * min(f1, f2) - max(f1, f2), 2 * max(f1, f2) - min(f1, f2)

    # Products near the tones all lie at f1 + k (f2 - f1), so with two or more spacing periods
    # in the window the bins next to each IM3 product hold only the record's own error.
    cycles = integer_cycles(spacing, window)
    if cycles < 2:
        raise MeasError(f"window {window:g} s must hold at least two periods of the {spacing / 1e6:g} MHz spacing")
    bin_width = spacing / cycles
    if low - bin_width <= 0:
        raise MeasError(f"lower IM3 product of {f1:g} and {f2:g} Hz falls too close to DC")
    freqs = [f1, f2, low, high, low - bin_width, low + bin_width, high - bin_width, high + bin_width]
    amplitudes = tone_amplitudes(time, [vsrc, vout], freqs, window, spacing)
    return amplitudes[0, :2], amplitudes[1, :2], amplitudes[1, 2:4], float(np.max(amplitudes[1, 4:]))


def two_tone_iip3(time, vsrc, vout, f1, f2, window, rs=50.0):
    source, fundamental, im3, floor = two_tone_amplitudes(time, vsrc, vout, f1, f2, window)
    return iip3_dbm(source, fundamental, im3, floor, rs)


def im3_slope(source_high, im3_high, source_low, im3_low):
    """dB of output IM3 per dB of input between two drive levels, from the weaker tone and the stronger product."""
    step_db = 20 * np.log10(np.min(source_high) / np.min(source_low))
    if step_db < MIN_LEVEL_STEP_DB:
        raise MeasError(f"drive levels {step_db:.2f} dB apart, at least {MIN_LEVEL_STEP_DB:g} dB needed for the slope")
    return float(20 * np.log10(np.max(im3_high) / np.max(im3_low)) / step_db)


def two_level_iip3(high, low, f1, f2, window, rs=50.0):
    """IIP3 at two drive levels, checked by the IM3 slope between them.

    high and low are (time, vsrc, vout). Returns (iip3_dbm at the high level, iip3_dbm at the
    low level, slope). A slope off 3 dB/dB means the high level is past the weakly nonlinear
    region, or the low level sits on the record's own error, and either way the figure is wrong.
    """
    measured = [two_tone_amplitudes(*record, f1, f2, window) for record in (high, low)]
    iip3 = [iip3_dbm(*figures, rs) for figures in measured]
    slope = im3_slope(measured[0][0], measured[0][2], measured[1][0], measured[1][2])
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise MeasError(f"IM3 rises {slope:.3f} dB/dB between the two levels, not {SLOPE:g} within {SLOPE_TOLERANCE:g}")
    return iip3[0], iip3[1], slope
