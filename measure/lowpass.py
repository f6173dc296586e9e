# ==========================================================================
# measure/lowpass.py
# Pole, corner and peaking from an AC sweep
# ==========================================================================

from typing import NamedTuple

import numpy as np

PASSBAND_HZ = 20.0


class LowPass(NamedTuple):
    gain_db: float
    pole_hz: float
    hp_corner_hz: float
    peaking_db: float


def _crossing(log_freq, mag_db, level):
    """Log frequency where mag_db first falls below level, walking the arrays."""
    below = np.flatnonzero(mag_db < level)
    if below.size == 0 or below[0] == 0:
        return None
    last = int(below[0])
    fraction = (mag_db[last - 1] - level) / (mag_db[last - 1] - mag_db[last])
    return log_freq[last - 1] + fraction * (log_freq[last] - log_freq[last - 1])


def _checked(freq, mag_db, passband_hz):
    freq = np.asarray(freq, dtype=float)
    mag_db = np.asarray(mag_db, dtype=float)
    if freq.shape != mag_db.shape or freq.size < 3:
        raise ValueError("frequency and magnitude arrays must match")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not freq[0] < passband_hz < freq[-1]:
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                         f"hold {passband_hz:g} Hz")
    return freq, mag_db


def upper_pole(freq, mag_db, passband_hz=PASSBAND_HZ):
    """Passband gain and -3 dB pole above the passband of a sweep."""
    freq, mag_db = _checked(freq, mag_db, passband_hz)
    log_freq = np.log10(freq)
    log_passband = np.log10(passband_hz)
    gain_db = float(np.interp(log_passband, log_freq, mag_db))

    upper = freq > passband_hz
    log_pole = _crossing(np.concatenate(([log_passband], log_freq[upper])),
                         np.concatenate(([gain_db], mag_db[upper])),
                         gain_db - 3.0)
    if log_pole is None:
        raise ValueError(f"no -3 dB crossing above {passband_hz:g} Hz "
                         f"up to {freq[-1]:g} Hz")
    return gain_db, float(10 ** log_pole)


def pole_from_ac(freq, mag_db, passband_hz=PASSBAND_HZ):
    """Passband gain, -3 dB pole, high-pass corner and peaking of a sweep."""
    gain_db, pole_hz = upper_pole(freq, mag_db, passband_hz)
    freq, mag_db = _checked(freq, mag_db, passband_hz)
    log_freq = np.log10(freq)
    log_passband = np.log10(passband_hz)

    # ---------------------------------------------------------------- lower corner
    lower = freq < passband_hz
    log_corner = _crossing(
        np.concatenate(([log_passband], log_freq[lower][::-1])),
        np.concatenate(([gain_db], mag_db[lower][::-1])), gain_db - 3.0)
    if log_corner is None:
        raise ValueError(f"no -3 dB crossing below {passband_hz:g} Hz "
                         f"down to {freq[0]:g} Hz")

    peaking_db = max(0.0, float(mag_db.max()) - gain_db)
    return LowPass(gain_db, pole_hz, float(10 ** log_corner), peaking_db)
