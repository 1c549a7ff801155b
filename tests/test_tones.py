import numpy as np
import pytest

from measure import MeasureError
from measure.tones import (available_dbm, cubic_iip3_amplitude, dbm, fit_cubic, im3_slope, phasor, require_cubic,
                           spectrum_dbm, two_tone_iip3_dbm, two_tone_levels)


def uneven_time(stop, step):
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(2 * stop / step)) * step)
    return np.concatenate([[0.0], time[time < stop], [stop]])


def test_phasor_of_cosine_and_sine():
    time = uneven_time(2e-9, 0.2e-12)
    assert phasor(time, 0.3 * np.cos(2 * np.pi * 30e9 * time), 30e9, 0, 2e-9) == pytest.approx(0.3, abs=1e-4)
    assert phasor(time, 0.3 * np.sin(2 * np.pi * 30e9 * time), 30e9, 0, 2e-9) == pytest.approx(-0.3j, abs=1e-4)


def test_window_of_no_whole_number_of_periods_is_an_error():
    time = uneven_time(2e-9, 0.2e-12)
    with pytest.raises(MeasureError, match="whole number"):
        phasor(time, np.cos(2 * np.pi * 30e9 * time), 30e9, 0, 1.01e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        phasor(time, np.cos(2 * np.pi * 30e9 * time), 30e9, 0, 3e-9)


def test_nan_in_a_waveform_is_an_error():
    time = uneven_time(1e-9, 0.2e-12)
    wave = np.cos(2 * np.pi * 30e9 * time)
    wave[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phasor(time, wave, 30e9, 0, 1e-9)


def test_cubic_two_tone_intercept_matches_closed_form():
    a1, a3 = 10.0, -40.0
    amplitude = 0.005
    time = uneven_time(2.5e-9, 0.1e-12)
    drive = amplitude * (np.cos(2 * np.pi * 29.5e9 * time) + np.cos(2 * np.pi * 30.5e9 * time))
    wave = a1 * drive + a3 * drive**3
    found = two_tone_iip3_dbm(time, wave, 29.5e9, 30.5e9, dbm(amplitude), 0.5e-9, 2.5e-9)
    assert found == pytest.approx(float(dbm(cubic_iip3_amplitude(a1, a3))), abs=0.05)


def test_twice_the_cubic_term_lowers_the_intercept_by_3_dB():
    assert float(dbm(cubic_iip3_amplitude(10, 80))) == pytest.approx(float(dbm(cubic_iip3_amplitude(10, 40))) - 3.0103, abs=1e-3)


def test_complex_fit_finds_a_turned_third_order_term():
    a1, a3 = 10.0 + 0j, 40.0 * np.exp(1j * np.radians(180 - 73))
    drive = np.linspace(0.005, 0.05, 8)
    output = a1 * drive + 0.75 * a3 * drive**3
    fitted_a1, fitted_a3 = fit_cubic(drive, output)
    assert fitted_a1 == pytest.approx(a1)
    assert fitted_a3 == pytest.approx(a3)
    # A fit of the gain's magnitude alone sees only the in-phase part, about 0.3 of a3,
    # and puts the intercept about 5 dB high.
    magnitude_only = np.polyfit(0.75 * drive**2, np.abs(output) / drive, 1)[0]
    error = float(dbm(cubic_iip3_amplitude(10, magnitude_only)) - dbm(cubic_iip3_amplitude(10, abs(fitted_a3))))
    assert error == pytest.approx(10 * np.log10(1 / np.cos(np.radians(73))), abs=0.2)


def test_fit_refuses_too_few_or_bad_drives():
    with pytest.raises(MeasureError, match="three or more"):
        fit_cubic([0.1, 0.2], [1, 2])
    with pytest.raises(MeasureError, match="positive"):
        fit_cubic([0.0, 0.1, 0.2], [0, 1, 2])


def test_zero_third_order_term_has_no_intercept():
    with pytest.raises(MeasureError, match="zero"):
        cubic_iip3_amplitude(10, 0)


def two_tones(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * 29.5e9 * time) + np.cos(2 * np.pi * 30.5e9 * time))


def test_available_power_of_an_emf():
    assert float(available_dbm(35.57e-3)) == pytest.approx(-25.0, abs=0.01)
    assert float(available_dbm(5.637e-3)) == pytest.approx(-41.0, abs=0.01)
    assert float(available_dbm(2 * 35.57e-3) - available_dbm(35.57e-3)) == pytest.approx(6.0206, abs=1e-3)


def test_two_tone_levels_keep_each_product_apart():
    time = uneven_time(2.5e-9, 0.1e-12)
    amplitudes = {"f1": 0.2, "f2": 0.1, "lower": 0.004, "upper": 0.001}
    freqs = {"f1": 29.5e9, "f2": 30.5e9, "lower": 28.5e9, "upper": 31.5e9}
    wave = sum(amplitudes[name] * np.cos(2 * np.pi * freqs[name] * time + 0.3) for name in freqs)
    levels = two_tone_levels(time, wave, 29.5e9, 30.5e9, 0.5e-9, 2.5e-9)
    for name, amplitude in amplitudes.items():
        assert levels[name] == pytest.approx(float(dbm(amplitude)), abs=0.01)


def test_slope_of_a_cubic_is_3_and_of_a_fifth_order_term_is_5():
    time = uneven_time(2.5e-9, 0.1e-12)
    for law, expected in ((lambda x: 10 * x - 40 * x**3, 3.0), (lambda x: 10 * x + 4e5 * x**5, 5.0)):
        inputs, lower, upper = [], [], []
        for amplitude in (0.02, 0.028):
            levels = two_tone_levels(time, law(two_tones(time, amplitude)), 29.5e9, 30.5e9, 0.5e-9, 2.5e-9)
            inputs.append(float(dbm(amplitude)))
            lower.append(levels["lower"])
            upper.append(levels["upper"])
        assert im3_slope(inputs, lower) == pytest.approx(expected, abs=0.01)
        assert im3_slope(inputs, upper) == pytest.approx(expected, abs=0.01)
        assert im3_slope(inputs[::-1], lower[::-1]) == pytest.approx(expected, abs=0.01)


def test_slope_from_levels():
    assert im3_slope([-41, -38], [-89.9, -80.9]) == pytest.approx(3.0)
    assert im3_slope([-31, -25], [-57.0, -24.0]) == pytest.approx(5.5)
    assert im3_slope([-41, -38, -35], [-90.0, -81.0, -72.0]) == pytest.approx(3.0)


def test_slope_refuses_missing_or_garbled_runs():
    with pytest.raises(MeasureError, match="two or more"):
        im3_slope([-38], [-81.0])
    with pytest.raises(MeasureError, match="within 0.1 dB"):
        im3_slope([-38, -38], [-81.0, -80.0])
    with pytest.raises(MeasureError, match="shape"):
        im3_slope([-41, -38], [-90.0])
    with pytest.raises(MeasureError, match="NaN"):
        im3_slope([-41, -38], [-90.0, np.nan])
    with pytest.raises(MeasureError, match="no values"):
        im3_slope([], [])


def test_cubic_slope_check_holds_3_within_its_tolerance():
    assert require_cubic(3.15) == pytest.approx(3.15)
    assert require_cubic(2.85) == pytest.approx(2.85)
    for slope in (3.25, 2.75, 5.5, 1.5, 6.0, -3.0, float("nan")):
        with pytest.raises(MeasureError, match="cubic region"):
            require_cubic(slope)


def test_spectrum_reads_each_tone_and_product_at_its_bin():
    time = uneven_time(6e-9, 0.1e-12)
    amplitudes = {29.5e9: 0.2, 30.5e9: 0.1, 28.5e9: 2e-4, 31.5e9: 1e-5}
    wave = 0.3 + sum(amplitude * np.cos(2 * np.pi * freq * time + 0.7) for freq, amplitude in amplitudes.items())
    freq, level = spectrum_dbm(time, wave, 2e-9, 6e-9, 0.1e-12)
    assert freq[1] == pytest.approx(0.25e9)
    for tone, amplitude in amplitudes.items():
        assert level[np.argmin(abs(freq - tone))] == pytest.approx(float(dbm(amplitude)), abs=0.05)
    # the offset reads at 0 Hz; a bin two away from every tone holds nothing
    assert level[0] == pytest.approx(float(dbm(0.3)), abs=0.01)
    assert level[np.argmin(abs(freq - 30.0e9))] < float(dbm(1e-5)) - 30


def test_spectrum_refuses_a_garbled_window_or_waveform():
    time = uneven_time(6e-9, 0.1e-12)
    wave = np.cos(2 * np.pi * 30e9 * time)
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum_dbm(time, wave, 2e-9, 6e-9, 0.3e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        spectrum_dbm(time, wave, 2e-9, 7e-9, 0.1e-12)
    with pytest.raises(MeasureError, match="shape"):
        spectrum_dbm(time, wave[:-1], 2e-9, 6e-9, 0.1e-12)
    wave[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spectrum_dbm(time, wave, 2e-9, 6e-9, 0.1e-12)
