import numpy as np
import pytest

from measure import MeasureError
from measure.settle import fall_time, settle_band, settle_time, window_mean


def test_first_order_step_settles_at_tau_ln_100():
    tau = 0.5e-6
    time = np.linspace(0, 15e-6, 30001)
    value = 1e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    assert settle_time(time, value, 0.0, 14e-6) == pytest.approx(1e-6 + tau * np.log(100), rel=2e-3)


def test_late_excursion_is_counted():
    time = np.linspace(0, 15e-6, 15001)
    value = np.full_like(time, 2e-3)
    value[(time > 7e-6) & (time < 7.5e-6)] = 2.1e-3
    assert settle_time(time, value, 0.0, 14e-6) == pytest.approx(7.5e-6, abs=2e-9)


def test_unsettled_or_dead_supply_is_an_error():
    time = np.linspace(0, 15e-6, 1501)
    with pytest.raises(MeasureError, match="end of the run"):
        settle_time(time, np.where(time < 14.99e-6, 1.0, 2.0), 0.0, 14e-6)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, np.zeros_like(time), 0.0, 14e-6)


def test_window_mean_of_a_ramp_and_an_empty_window():
    time = np.linspace(0, 10e-6, 10001)
    assert window_mean(time, 2 * time, 2e-6, 4e-6) == pytest.approx(6e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="no window"):
        window_mean(time, time, 11e-6, 12e-6)


def test_band_settling_counts_the_last_excursion_in_either_direction():
    time = np.linspace(0, 10e-6, 10001)
    for sign in (1, -1):
        value = np.full_like(time, 1.0)
        value[(time > 3e-6) & (time < 3.4e-6)] += sign * 3e-3
        value[(time > 1e-6) & (time < 2e-6)] -= sign * 0.5
        assert settle_band(time, value, 1e-6, 8e-6, 10e-6, 2e-3) == pytest.approx(2.4e-6, abs=2e-9)


def test_band_settling_of_a_first_order_step():
    tau = 0.2e-6
    time = np.linspace(0, 6e-6, 60001)
    value = 1.5 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    assert settle_band(time, value, 1e-6, 5e-6, 6e-6, 2e-3) == pytest.approx(tau * np.log(1.5 / 2e-3), rel=2e-3)


def test_fall_time_of_a_decay_and_of_a_late_glitch():
    tau = 0.1e-6
    time = np.linspace(0, 3e-6, 30001)
    value = 10e-3 * np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    assert fall_time(time, value, 1e-6, 3e-6, 0.1e-3) == pytest.approx(tau * np.log(100), rel=2e-3)
    value[(time > 2e-6) & (time < 2.2e-6)] = 1e-3
    assert fall_time(time, value, 1e-6, 3e-6, 0.1e-3) == pytest.approx(1.2e-6, abs=2e-9)


def test_a_signal_that_never_falls_or_settles_is_an_error():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="end of the window"):
        fall_time(time, np.ones_like(time), 1e-6, 3e-6, 0.5)
    with pytest.raises(MeasureError, match="end of the window"):
        settle_band(time, np.where(time > 2.99e-6, 2.0, 1.0), 0.5e-6, 2e-6, 3e-6, 1e-3)
    with pytest.raises(MeasureError, match="NaN"):
        fall_time(time, np.full_like(time, np.nan), 1e-6, 3e-6, 0.5)
    with pytest.raises(MeasureError, match="order"):
        settle_band(time, np.ones_like(time), 2e-6, 1e-6, 3e-6, 1e-3)
