# ==========================================================================
# tests/test_settle.py
# Settling time and excursion on known waveforms
# ==========================================================================

import math

import numpy as np
import pytest

from measure.settle import (high_intervals, max_excursion, settle_outside_gaps,
                            settle_time, window_mean)

TAU = 20e-6
T_STEP = 100e-6


def rc_step(direction=1.0):
    t = np.linspace(0, 400e-6, 40001)
    rise = np.where(t > T_STEP, 1 - np.exp(-(t - T_STEP) / TAU), 0.0)
    return t, 0.3 + direction * 0.1 * (1 - rise)


# ---------------------------------------------------------------- settle_time

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_rc_step_into_one_percent(direction):
    t, v = rc_step(direction)
    expected = TAU * math.log(100)
    assert settle_time(t, v, T_STEP, 0.3, 1e-3, 400e-6) == \
        pytest.approx(expected, rel=1e-4)


def test_band_of_two_tenths_of_a_percent():
    t, v = rc_step()
    assert settle_time(t, v, T_STEP, 0.3, 0.2e-3, 400e-6) == \
        pytest.approx(TAU * math.log(500), rel=1e-4)


def test_measured_from_start():
    t, v = rc_step()
    late_start = T_STEP + 30e-6
    assert settle_time(t, v, late_start, 0.3, 1e-3, 400e-6) == \
        pytest.approx(TAU * math.log(100) - 30e-6, rel=1e-3)


# last excursion on either side decides, interpolated at the band edge
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_last_exit(sign):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = sign * np.array([0.0, 2.0, -1.5, 0.5, 0.05, 0.0])
    crossing = 3.0 + (0.5 - 0.1) / (0.5 - 0.05)
    assert settle_time(t, v, 0.0, 0.0, 0.1, 5.0) == pytest.approx(crossing)
    assert settle_time(t, v, 0.5, 0.0, 0.1, 5.0) == \
        pytest.approx(crossing - 0.5)


def test_always_inside_is_zero():
    t = np.linspace(0, 1, 11)
    assert settle_time(t, 0.3 + 1e-4 * t, 0.0, 0.3, 1e-3, 1.0) == 0.0


def test_outside_at_end_is_infinite():
    t, v = rc_step()
    assert math.isinf(settle_time(t, v, T_STEP, 0.3, 1e-3, 150e-6))


def test_window_beyond_data():
    t, v = rc_step()
    with pytest.raises(ValueError, match="outside"):
        settle_time(t, v, T_STEP, 0.3, 1e-3, 500e-6)
    with pytest.raises(ValueError, match="outside"):
        settle_time(t, v, -1e-6, 0.3, 1e-3, 300e-6)


def test_bad_band_and_window():
    t, v = rc_step()
    with pytest.raises(ValueError):
        settle_time(t, v, T_STEP, 0.3, 0.0, 300e-6)
    with pytest.raises(ValueError):
        settle_time(t, v, 300e-6, 0.3, 1e-3, T_STEP)


# ---------------------------------------------------------------- max_excursion

@pytest.mark.parametrize("high, low", [(0.05, -0.02), (0.02, -0.05)])
def test_excursion_picks_larger_side(high, low):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = 0.3 + np.array([0.0, high, 0.0, low, 0.0])
    expected = high if abs(high) > abs(low) else low
    assert max_excursion(t, v, 0.0, 4.0, 0.3) == pytest.approx(expected)
    v_swapped = 0.3 + np.array([0.0, low, 0.0, high, 0.0])
    assert max_excursion(t, v_swapped, 0.0, 4.0, 0.3) == \
        pytest.approx(expected)


def test_excursion_inside_window_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 0.0, -0.1, 0.0])
    assert max_excursion(t, v, 2.0, 4.0, 0.0) == pytest.approx(-0.1)
    assert max_excursion(t, v, 0.0, 0.5, 0.0) == pytest.approx(0.25)


# ---------------------------------------------------------------- sampled output

def kicked_step(direction=1.0):
    """rc_step with a 5 mV kick of 3 us at 200 us and 300 us, and the gate."""
    t, v = rc_step(direction)
    gate = np.zeros_like(t)
    for start in (200e-6, 300e-6):
        inside = (t >= start) & (t <= start + 3e-6)
        v = np.where(inside, v - 5e-3, v)
        gate = np.where(inside, 1.8, gate)
    return t, v, gate


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_kicks_inside_gaps_are_not_judged(direction):
    t, v, gate = kicked_step(direction)
    gaps = high_intervals(t, gate, 0.9, 2e-6)
    assert settle_outside_gaps(t, v, T_STEP, 0.3, 1e-3, 400e-6, gaps) == \
        pytest.approx(TAU * math.log(100), rel=1e-4)
    assert settle_time(t, v, T_STEP, 0.3, 1e-3, 400e-6) > 200e-6


def test_kick_outside_its_gap_counts():
    t, v, gate = kicked_step()
    gaps = high_intervals(t, gate, 0.9)
    late = [(begin, end - 2e-6) for begin, end in gaps]
    assert settle_outside_gaps(t, v, T_STEP, 0.3, 1e-3, 400e-6, late) == \
        pytest.approx(300e-6 + 3e-6 - T_STEP, abs=1e-7)


def test_crossing_unseen_inside_a_gap():
    t, v = rc_step()
    crossing = T_STEP + TAU * math.log(100)
    gaps = [(crossing - 2e-6, crossing + 8e-6)]
    assert settle_outside_gaps(t, v, T_STEP, 0.3, 1e-3, 400e-6, gaps) == \
        pytest.approx(crossing + 8e-6 - T_STEP, abs=2e-8)


def test_still_outside_at_the_end():
    t, v = rc_step()
    assert settle_outside_gaps(t, v, T_STEP, 0.3, 1e-3, 150e-6, []) == math.inf


def test_empty_gap_fails():
    t, v = rc_step()
    with pytest.raises(ValueError, match="empty gap"):
        settle_outside_gaps(t, v, T_STEP, 0.3, 1e-3, 400e-6, [(2e-4, 1e-4)])


def test_gate_intervals():
    t = np.linspace(0, 10, 11)
    gate = np.array([1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1], dtype=float)
    assert high_intervals(t, gate, 0.5, 0.5) == \
        [(0.0, 1.5), (4.0, 6.5), (10.0, 10.5)]


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert window_mean(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8)
