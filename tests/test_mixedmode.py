import cmath
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.mixedmode import common, differential, mu, rollett_k


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def test_published_two_port_k_and_mu():
    # Pozar, Microwave Engineering, 4th edition, section 12.1, Example 12.1:
    # a GaAs FET at 2 GHz, K = 0.607, |delta| = 0.696, mu = 0.86.
    s = np.array([[polar(0.894, -60.6), polar(0.020, 62.4)], [polar(3.122, 123.6), polar(0.781, -27.6)]])
    assert rollett_k(s)[0] == pytest.approx(0.607, abs=0.001)
    assert mu(s)[0] == pytest.approx(0.86, abs=0.005)


def test_k_is_symmetric_and_mu_is_not():
    s = np.array([[polar(0.894, -60.6), polar(0.020, 62.4)], [polar(3.122, 123.6), polar(0.781, -27.6)]])
    flipped = s[::-1, ::-1]
    assert rollett_k(flipped)[0] == pytest.approx(rollett_k(s)[0])
    assert mu(flipped)[0] != pytest.approx(mu(s)[0], abs=0.01)


def ideal_balun(sign=1):
    root = 1 / math.sqrt(2)
    return np.array([[[0, root, -root], [root, 0.5, 0.5], [-root, 0.5, 0.5]]], complex) * np.array([1, sign, sign])[:, None] * np.array([1, sign, sign])[None, :]


def test_ideal_balun_mixed_mode():
    dd, cc = differential(ideal_balun()), common(ideal_balun())
    assert dd[0] == pytest.approx(np.array([[0, 1], [1, 0]]))
    assert abs(cc[0, 1, 0]) == pytest.approx(0)
    assert abs(cc[0, 1, 1]) == pytest.approx(1)
    assert rollett_k(dd)[0] == pytest.approx(1)
    assert mu(dd)[0] == pytest.approx(1)


def test_swapped_outputs_turn_the_differential_gain_over():
    swapped = ideal_balun()[:, [0, 2, 1]][:, :, [0, 2, 1]]
    assert differential(swapped)[0, 1, 0] == pytest.approx(-1)


def test_stable_attenuator_has_k_above_one():
    # 6 dB matched pad: S11 = S22 = 0, S21 = S12 = 0.5
    s = np.array([[0, 0.5], [0.5, 0]], complex)
    assert rollett_k(s)[0] == pytest.approx((1 + 0.25**2) / (2 * 0.25))
    assert mu(s)[0] == pytest.approx(1 / 0.25)


def test_bad_shapes_and_nan_are_errors():
    with pytest.raises(MeasureError, match="points, 3, 3"):
        differential(np.zeros((4, 2, 2)))
    with pytest.raises(MeasureError, match="NaN"):
        rollett_k(np.array([[0, np.nan], [1, 0]]))
    with pytest.raises(MeasureError, match="undefined"):
        rollett_k(np.array([[0.5, 0], [1, 0.5]]))
