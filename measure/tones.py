# ---------------------------------------------------------------------------
# tones.py: tone phasors, powers and third-order intercepts
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import finite


def _window(time, wave, start, stop):
    """TIME and WAVE checked: finite, one shape, time rising, [start, stop] inside the run."""
    time, wave = finite(time, "time"), finite(wave, "waveform")
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError("time and waveform differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return time, wave


def phasor(time, wave, freq, start, stop, points_per_period=64):
    """Complex amplitude of FREQ in WAVE over [start, stop], a whole number of its periods.

    The waveform is resampled onto a uniform grid first, since ngspice's
    time steps are uneven. The result is A where wave ~ Re(A exp(j 2 pi f t)).
    """
    time, wave = _window(time, wave, start, stop)
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.6g} periods of {freq:g} Hz, not a whole number")
    count = int(round(periods)) * points_per_period
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, wave)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of peak AMPLITUDE in RESISTANCE, in dBm."""
    power = np.abs(finite(amplitude, "amplitude")) ** 2 / (2 * resistance)
    if np.any(power <= 0):
        raise MeasureError("amplitude: zero power has no level in dBm")
    return 10 * np.log10(power / 1e-3)


def available_dbm(emf, resistance=50.0):
    """Power that a source of peak EMF behind RESISTANCE gives a matched load, in dBm."""
    return dbm(np.abs(finite(emf, "EMF")) / 2, resistance)


def iip3_dbm(input_dbm, fundamental_dbm, im3_dbm):
    """Input intercept from one two-tone point: Pin + (Pfund - Pim3) / 2, all per tone."""
    return input_dbm + (fundamental_dbm - im3_dbm) / 2


def two_tone_levels(time, wave, f1, f2, start, stop):
    """Levels in dBm of the tones F1 and F2 in WAVE and of their products 2 F1 - F2 (lower) and 2 F2 - F1 (upper)."""
    if f1 <= 0 or f2 <= f1:
        raise MeasureError("two tones need 0 < f1 < f2")
    freqs = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    if freqs["lower"] <= 0:
        raise MeasureError("the lower product 2 f1 - f2 falls at or below 0 Hz")
    return {name: float(dbm(abs(phasor(time, wave, freq, start, stop)))) for name, freq in freqs.items()}


def two_tone_iip3_dbm(time, wave, f1, f2, input_dbm, start, stop):
    """IIP3 from a two-tone waveform, the lower and upper products taken apart; the lower of the two is returned."""
    levels = two_tone_levels(time, wave, f1, f2, start, stop)
    lower = iip3_dbm(input_dbm, levels["f1"], levels["lower"])
    upper = iip3_dbm(input_dbm, levels["f2"], levels["upper"])
    return float(min(lower, upper))


def im3_slope(input_dbm, im3_dbm):
    """Slope of a third-order product's level against the tone level, dB per dB, fitted over two or more runs."""
    input_dbm = finite(input_dbm, "input levels").astype(float)
    im3_dbm = finite(im3_dbm, "IM3 levels").astype(float)
    if input_dbm.ndim != 1 or input_dbm.shape != im3_dbm.shape:
        raise MeasureError("input and IM3 levels differ in shape")
    if input_dbm.size < 2:
        raise MeasureError("a slope needs two or more runs")
    if np.ptp(input_dbm) < 0.1:
        raise MeasureError("the runs' input levels lie within 0.1 dB: no slope")
    return float(np.polyfit(input_dbm, im3_dbm, 1)[0])


def require_cubic(slope, tolerance=0.2):
    """SLOPE itself if it lies within TOLERANCE of 3, so that an intercept read there is the cubic one."""
    if not np.isfinite(slope) or abs(slope - 3) > tolerance:
        raise MeasureError(f"IM3 slope {slope:.3g} is outside 3 +- {tolerance:g}: the runs are not in the cubic region")
    return float(slope)


def cubic_iip3_amplitude(a1, a3):
    """Peak input amplitude of the intercept of y = a1 x + a3 x^3: sqrt(4/3 |a1 / a3|)."""
    if a3 == 0:
        raise MeasureError("a3 is zero: no third-order intercept")
    return float(np.sqrt(4 / 3 * abs(a1 / a3)))


def fit_cubic(drive, output):
    """Complex a1 and a3 from a single-tone compression run.

    OUTPUT is the complex fundamental phasor at each real peak DRIVE, so that
    output = a1 A + (3/4) a3 A^3. Amplitude and phase are both fitted: a
    third-order term turned away from the linear one compresses the gain by
    less than its magnitude, and a fit of |gain| alone reads IIP3 too high.
    """
    drive, output = finite(drive, "drive").astype(float), finite(output, "output").astype(complex)
    if drive.shape != output.shape or drive.ndim != 1 or drive.size < 3:
        raise MeasureError("fit needs three or more drive levels, each with one output")
    if np.any(drive <= 0):
        raise MeasureError("drive: amplitudes must be positive")
    basis = np.column_stack([drive, 0.75 * drive**3]).astype(complex)
    (a1, a3), *_ = np.linalg.lstsq(basis, output, rcond=None)
    return complex(a1), complex(a3)


def spectrum_dbm(time, wave, start, stop, step, resistance=50.0):
    """Hann-windowed spectrum of WAVE over [start, stop): each bin's frequency and level in dBm.

    The waveform is resampled onto a uniform grid of STEP first. The window's
    coherent gain is divided out, so a sine that falls on a bin reads its own
    level there. Over whole periods of every tone, as over whole beats of two
    tones, the periodic Hann window leaks into the two neighbouring bins only.
    """
    time, wave = _window(time, wave, start, stop)
    if not step > 0:
        raise MeasureError("step: must be positive")
    steps = (stop - start) / step
    if abs(steps - round(steps)) > 1e-6 * steps or round(steps) < 16:
        raise MeasureError(f"window holds {steps:.6g} steps of {step:g} s, not a whole number of 16 or more")
    count = int(round(steps))
    grid = start + step * np.arange(count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(np.interp(grid, time, wave) * window)) / window.sum()
    amplitude[0] /= 2
    # a bin of exactly zero has no level: floor it far under any simulated one
    return np.fft.rfftfreq(count, step), dbm(np.maximum(amplitude, 1e-30), resistance)
