# ---------------------------------------------------------------------------
# settle.py: settling time of a power-up transient
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import finite


def settle_time(time, value, ramp_start, final_from, tolerance=0.01):
    """Time from RAMP_START until VALUE stays within TOLERANCE of its final value.

    The final value is the mean from FINAL_FROM to the end of the run. A run
    whose last sample is still outside the band, or whose final value is zero,
    has not settled and is an error.
    """
    time, value = finite(time, "time"), finite(value, "value")
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    tail = time >= final_from
    if tail.sum() < 2 or final_from <= ramp_start:
        raise MeasureError("no final window to take the settled value from")
    final = np.trapezoid(value[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    if final == 0:
        raise MeasureError("final value is zero: nothing to settle to")
    outside = np.abs(value - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(max(time[last + 1] - ramp_start, 0.0))
