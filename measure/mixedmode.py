# ---------------------------------------------------------------------------
# mixedmode.py: mixed-mode two-ports, Rollett k and mu
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import finite

ROOT2 = np.sqrt(2.0)


def _three_port(s):
    s = finite(s, "S-parameters")
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise MeasureError(f"S-parameters: expected (points, 3, 3), got {s.shape}")
    return s


def differential(s):
    """Single-ended port 1 in, balanced ports 2 and 3 out: the (points, 2, 2) two-port."""
    s = _three_port(s)
    out = np.empty((s.shape[0], 2, 2), complex)
    out[:, 0, 0] = s[:, 0, 0]
    out[:, 0, 1] = (s[:, 0, 1] - s[:, 0, 2]) / ROOT2
    out[:, 1, 0] = (s[:, 1, 0] - s[:, 2, 0]) / ROOT2
    out[:, 1, 1] = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    return out


def common(s):
    """The same with the common mode of ports 2 and 3 as the output."""
    s = _three_port(s)
    out = np.empty((s.shape[0], 2, 2), complex)
    out[:, 0, 0] = s[:, 0, 0]
    out[:, 0, 1] = (s[:, 0, 1] + s[:, 0, 2]) / ROOT2
    out[:, 1, 0] = (s[:, 1, 0] + s[:, 2, 0]) / ROOT2
    out[:, 1, 1] = (s[:, 1, 1] + s[:, 1, 2] + s[:, 2, 1] + s[:, 2, 2]) / 2
    return out


def _two_port(s):
    s = finite(s, "two-port")
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"two-port: expected (points, 2, 2), got {s.shape}")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollett_k(s):
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("two-port: k is undefined where S12 S21 is zero")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def mu(s):
    """Edwards-Sinsky mu, the distance from the centre of the Smith chart to the nearest unstable load."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
