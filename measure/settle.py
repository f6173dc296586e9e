# ==========================================================================
# measure/settle.py
# Settling time and excursion of a waveform
# ==========================================================================

import math

import numpy as np


def _window(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value arrays must match, two points or more")
    if not t1 > t0:
        raise ValueError(f"empty window {t0:g} to {t1:g}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} lies outside the data "
                         f"({t[0]:g} to {t[-1]:g})")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside],
                             [np.interp(t1, t, v)]))
    return times, values


def settle_time(t, v, t_start, v_ref, band, t_end):
    """Time after t_start from which v stays within v_ref +- band to t_end.

    Returns 0 when v never leaves the band and infinity when it is still
    outside at t_end.
    """
    if not band > 0:
        raise ValueError("band must be positive")
    times, values = _window(t, v, t_start, t_end)
    error = values - v_ref
    outside = np.abs(error) > band
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(times) - 1:
        return math.inf

    # crossing back into the band
    edge = v_ref + math.copysign(band, error[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return crossing - t_start


def max_excursion(t, v, t0, t1, v_ref):
    """Largest deviation of v from v_ref in t0 to t1, with its sign."""
    _, values = _window(t, v, t0, t1)
    error = values - v_ref
    return float(error[np.argmax(np.abs(error))])


def settle_outside_gaps(t, v, t_start, v_ref, band, t_end, gaps):
    """settle_time with v not judged inside the (from, to) gaps.

    A sampler's kick is judged on its own, so the band holds only where no
    sample is being taken. When the last point outside the band lies just
    before a gap, the crossing is unseen and the end of the gap is taken.
    """
    if not band > 0:
        raise ValueError("band must be positive")
    times, values = _window(t, v, t_start, t_end)
    judged = np.ones(times.size, dtype=bool)
    for begin, end in gaps:
        if not end > begin:
            raise ValueError(f"empty gap {begin:g} to {end:g}")
        judged &= ~((times >= begin) & (times <= end))
    error = values - v_ref
    outside = judged & (np.abs(error) > band)
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(times) - 1:
        return math.inf
    if not judged[last + 1]:
        return times[last + 1 + int(np.argmax(judged[last + 1:]))] - t_start

    edge = v_ref + math.copysign(band, error[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return crossing - t_start


def high_intervals(t, gate, threshold, after=0.0):
    """(from, to) intervals where gate exceeds threshold, each lengthened
    by after. A gate still high at the end closes at the last point."""
    t = np.asarray(t, dtype=float)
    high = np.asarray(gate, dtype=float) > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    intervals = []
    start = t[0] if high[0] else None
    for index in edges:
        if high[index + 1]:
            start = t[index + 1]
        else:
            intervals.append((start, t[index] + after))
            start = None
    if start is not None:
        intervals.append((start, t[-1] + after))
    return intervals


def window_mean(t, v, t0, t1):
    """Time average of v over t0 to t1, trapezoidal."""
    times, values = _window(t, v, t0, t1)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))
