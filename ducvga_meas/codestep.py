import numpy as np

from . import MeasError

POINTS_PER_PERIOD = 32
MIN_STEPS_PER_PERIOD = 16  # coarsest simulator step accepted, per tone period
FINAL_SPAN = 50e-9  # end of a record or interval averaged for its gain
STATIC_LEAD = 40e-9  # shortest tone start-up ahead of a static run's window
STEADY_DB = 0.01  # largest change between the halves of a static run's window


def gain_envelope(time, vin, vout, freq, points_per_period=POINTS_PER_PERIOD):
    """Gain in dB against time, one value per whole period of the tone at freq.

    Each period is resampled on a uniform grid and its Fourier coefficient at freq is taken,
    so the envelope follows the tone's amplitude and ignores the DC drift of either node.
    Returns the centre time of each period and the gain.
    """
    time, vin, vout = (np.asarray(x, dtype=float) for x in (time, vin, vout))
    if freq <= 0:
        raise MeasError(f"tone frequency {freq:g} Hz must be positive")
    if time.ndim != 1 or vin.shape != time.shape or vout.shape != time.shape:
        raise MeasError("time, input and output records differ in length")
    if len(time) < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(vin) & np.isfinite(vout)):
        raise MeasError("record is empty, not in time order, or holds non-numbers")
    period = 1 / freq
    largest_step = float(np.max(np.diff(time)))
    if largest_step > period / MIN_STEPS_PER_PERIOD:
        raise MeasError(f"time step {largest_step:g} s is too coarse for {freq / 1e6:g} MHz "
                        f"(at most 1/{MIN_STEPS_PER_PERIOD} period)")

    # PERIODS
    count = int(np.floor((time[-1] - time[0]) / period))
    if count < 1:
        raise MeasError(f"record of {time[-1] - time[0]:g} s holds no whole period of {freq / 1e6:g} MHz")
    offset = np.arange(points_per_period) * (period / points_per_period)
    starts = time[0] + np.arange(count) * period
    grid = (starts[:, None] + offset).ravel()
    phase = np.exp(-2j * np.pi * offset / period)
    amp_in = np.abs(np.interp(grid, time, vin).reshape(count, -1) @ phase)
    amp_out = np.abs(np.interp(grid, time, vout).reshape(count, -1) @ phase)
    if np.any(amp_in <= 0):
        raise MeasError("no tone at the input in some period")
    return starts + period / 2, 20 * np.log10(amp_out / amp_in)


def final_gain(centre, gain, stop, span=FINAL_SPAN):
    window = (centre > stop - span) & (centre <= stop)
    if not np.any(window):
        raise MeasError(f"no period ends within {span:g} s before {stop:g} s")
    return float(np.mean(gain[window]))


def static_gain(centre, gain, span=FINAL_SPAN, lead=STATIC_LEAD, steady_db=STEADY_DB):
    """Gain of a run at one static code, from the last span of its envelope.

    The run must give the tone at least lead before the window, and the two halves of the window
    must agree within steady_db, so that a record too short or still drifting fails.
    """
    centre, gain = np.asarray(centre, dtype=float), np.asarray(gain, dtype=float)
    if len(centre) < 2:
        raise MeasError("static run holds fewer than two periods")
    half_period = (centre[1] - centre[0]) / 2
    stop = float(centre[-1] + half_period)
    length = stop - (centre[0] - half_period)
    if length < lead + span:
        raise MeasError(f"static run of {length:g} s is shorter than {lead + span:g} s (start-up and window)")
    early = final_gain(centre, gain, stop - span / 2, span / 2)
    late = final_gain(centre, gain, stop, span / 2)
    if abs(late - early) > steady_db:
        raise MeasError(f"static gain moves {late - early:+.3g} dB over its last {span:g} s, "
                        f"more than {steady_db} dB")
    return final_gain(centre, gain, stop, span)


def code_change(centre, gain, start, stop, before, after, tolerance_db=0.5):
    """Settling time, excursion and residual of one code change at start, held until stop.

    before and after are the static gains of the old and the new code. The settling time runs
    from start to the end of the last period whose gain lies more than tolerance_db from after.
    The excursion is how far the gain goes beyond the span between before and after, and the
    residual is how far the end of the interval still lies from after (signed).
    """
    if not start < stop:
        raise MeasError(f"code change at {start:g} s does not precede its end at {stop:g} s")
    inside = (centre > start) & (centre <= stop)
    if not np.any(inside):
        raise MeasError(f"no period between {start:g} and {stop:g} s")
    times, values = centre[inside], gain[inside]
    half_period = (centre[1] - centre[0]) / 2 if len(centre) > 1 else 0.0

    outside = np.abs(values - after) > tolerance_db
    if outside[-1]:
        raise MeasError(f"gain has not settled within {tolerance_db} dB of its static {after:.3f} dB by {stop:g} s")
    settle = float(times[np.flatnonzero(outside)[-1]] + half_period - start) if np.any(outside) else 0.0

    low, high = min(before, after), max(before, after)
    excursion = float(max(np.max(values) - high, low - np.min(values), 0.0))
    residual = final_gain(centre, gain, stop) - after
    return settle, excursion, residual
