# ---------------------------------------------------------------------------
# kick.py: late ringing after a current kick
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import finite

FIRST = (0.0, 0.2e-9)
LATE = (1.0e-9, 2.0e-9)


def response(time, wave, kick, first=FIRST, late=LATE, points=4000):
    """The first response and the late ringing of WAVE to a kick at time KICK.

    The first response is the greatest departure from the value just before
    the kick within FIRST (seconds after the kick). The late ringing is the
    greatest departure from a straight line fitted over LATE, so a slow bias
    recovery does not count as ringing.
    """
    time, wave = finite(time, "time"), finite(wave, "waveform")
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError("time and waveform differ in shape")
    if kick + late[1] > time[-1] * (1 + 1e-9) or kick - 1e-12 < time[0]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the late window of the kick at {kick:g} s")
    before = float(np.interp(kick - 1e-12, time, wave))
    grid = np.linspace(kick + first[0], kick + first[1], points)
    early = float(np.max(np.abs(np.interp(grid, time, wave) - before)))
    grid = np.linspace(kick + late[0], kick + late[1], points)
    tail = np.interp(grid, time, wave)
    trend = np.polyval(np.polyfit(grid - grid[0], tail, 1), grid - grid[0])
    return early, float(np.max(np.abs(tail - trend)))


def ring_ratio(time, waves, kick, first=FIRST, late=LATE):
    """The greatest late ringing of any of WAVES over the greatest first response.

    A stable circuit gives a small ratio; one that oscillates gives about 1 or more.
    """
    found = [response(time, wave, kick, first, late) for wave in waves]
    if not found:
        raise MeasureError("no waveform to judge")
    early = max(one[0] for one in found)
    if early == 0:
        raise MeasureError(f"no response to the kick at {kick:g} s")
    return max(one[1] for one in found) / early
