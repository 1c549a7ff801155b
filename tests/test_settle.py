import numpy as np
import pytest

from measure import MeasureError
from measure.settle import settle_time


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
