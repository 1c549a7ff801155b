# ---------------------------------------------------------------------------
# settle.py: settling, turn-on and turn-off times of a transient
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import finite


def _checked(time, value):
    time, value = finite(time, "time"), finite(value, "value")
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    return time, value


def window_mean(time, value, start, stop):
    """Time average of VALUE from START to STOP; a window with under two points is an error."""
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or stop <= start:
        raise MeasureError(f"no window from {start:g} to {stop:g} s in the run")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def _last_exit(time, outside, start, stop, end="window"):
    """Time from START to the end of the last excursion before STOP."""
    within = (time >= start) & (time <= stop)
    if within.sum() < 2:
        raise MeasureError(f"no points from {start:g} to {stop:g} s in the run")
    if outside[within][-1]:
        raise MeasureError(f"still outside the band at the end of the {end}")
    candidates = np.nonzero(outside & within)[0]
    if candidates.size == 0:
        return 0.0
    return float(max(time[candidates[-1] + 1] - start, 0.0))


def settle_time(time, value, ramp_start, final_from, tolerance=0.01):
    """Time from RAMP_START until VALUE stays within TOLERANCE of its final value.

    The final value is the mean from FINAL_FROM to the end of the run. A run
    whose last sample is still outside the band, or whose final value is zero,
    has not settled and is an error.
    """
    time, value = _checked(time, value)
    if final_from <= ramp_start:
        raise MeasureError("no final window to take the settled value from")
    final = window_mean(time, value, final_from, time[-1])
    if final == 0:
        raise MeasureError("final value is zero: nothing to settle to")
    outside = np.abs(value - final) > tolerance * abs(final)
    return _last_exit(time, outside, ramp_start, time[-1], "run")


def settle_band(time, value, start, final_from, stop, band):
    """Time from START until VALUE stays within BAND (absolute) of its mean over FINAL_FROM to STOP."""
    time, value = _checked(time, value)
    if not start < final_from < stop or band <= 0:
        raise MeasureError("settling window or band out of order")
    final = window_mean(time, value, final_from, stop)
    return _last_exit(time, np.abs(value - final) > band, start, stop)


def fall_time(time, value, start, stop, threshold):
    """Time from START until VALUE stays at or under THRESHOLD, up to STOP."""
    time, value = _checked(time, value)
    if stop <= start:
        raise MeasureError("fall window out of order")
    return _last_exit(time, value > threshold, start, stop)
