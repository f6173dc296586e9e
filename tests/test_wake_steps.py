# ==========================================================================
# tests/test_wake_steps.py
# Committed wake step windows against their generator
# ==========================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _generator():
    spec = importlib.util.spec_from_file_location("wake_steps", ROOT / "scripts" / "wake_steps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_file_is_current():
    committed = (ROOT / "benches" / "wake_steps.spice").read_text()
    assert committed == _generator().deck()


def test_corners_are_half_a_microsecond_apart_in_each_window():
    generator = _generator()
    times = generator.corners()
    assert times == sorted(times)
    for start, stop in generator.WINDOWS:
        inside = [time for time in times if start - 1e-12 <= time <= stop + 1e-12]
        gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
        assert inside[0] == start and abs(inside[-1] - stop) < 1e-12
        assert max(gaps) < 0.5e-6 + 1e-12 and min(gaps) > 0.5e-6 - 1e-12
