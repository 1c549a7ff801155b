import numpy as np
import pytest

from measure import MeasureError
from measure.kick import ring_ratio

TIME = np.linspace(0, 3e-9, 60001)
AFTER = np.clip(TIME - 0.5e-9, 0, None)
STEP = TIME >= 0.5e-9


def test_damped_ringing_gives_its_decay():
    wave = 0.7 + STEP * 0.01 * np.exp(-AFTER / 0.2e-9) * np.sin(2 * np.pi * 30e9 * AFTER)
    assert ring_ratio(TIME, [wave], 0.5e-9) == pytest.approx(np.exp(-1.0e-9 / 0.2e-9), rel=0.05)


def test_sustained_oscillation_gives_about_one():
    wave = STEP * 0.01 * np.sin(2 * np.pi * 100e9 * AFTER)
    assert ring_ratio(TIME, [wave], 0.5e-9) == pytest.approx(1.0, rel=0.02)


def test_slow_recovery_is_not_ringing():
    wave = 0.9 - STEP * 0.01 * np.exp(-AFTER / 20e-9)
    assert ring_ratio(TIME, [wave], 0.5e-9) < 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_ringing_on_a_quiet_wave_is_weighed_against_the_loudest_response(order):
    loud = STEP * 0.01 * np.exp(-AFTER / 0.1e-9) * np.sin(2 * np.pi * 30e9 * AFTER)
    quiet = STEP * 0.001 * np.sin(2 * np.pi * 90e9 * AFTER)
    first = np.max(np.abs(loud[(TIME >= 0.5e-9) & (TIME <= 0.7e-9)]))
    assert ring_ratio(TIME, [loud, quiet][::order], 0.5e-9) == pytest.approx(0.001 / first, rel=0.01)


def test_a_run_too_short_or_a_dead_node_is_an_error():
    with pytest.raises(MeasureError, match="before the late window"):
        ring_ratio(TIME, [np.zeros_like(TIME)], 2.5e-9)
    with pytest.raises(MeasureError, match="no response"):
        ring_ratio(TIME, [np.zeros_like(TIME)], 0.5e-9)
    with pytest.raises(MeasureError, match="no waveform"):
        ring_ratio(TIME, [], 0.5e-9)
