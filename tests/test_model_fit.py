import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import MeasureError
from measure.data import read_table
from measure.model_fit import (NAMES, PARAMETERS, allpass_pair, balun_imbalance, compression_point, cubic_residual,
                               emf_to_u, fit_lag_gain, fit_output_network, fit_series_rlc, input_noise, lag_basis,
                               lag_gain, model_card, output_network, series_rlc, third_order)
from measure.tones import dbm, fit_cubic, phasor

BAND = np.linspace(27.5e9, 32.5e9, 51)
WIDE = np.geomspace(1e9, 90e9, 60)
P_SIDE = {"co": 0.6e-12, "gt": 1.5e-4, "ct": 55e-15, "rt": 170.0, "lt": 0.4e-9}

# Known parameters of the end-to-end case: a gain near the circuit's, a third-order
# term turned 147 deg (Enakora design review, finding S1), the n side lagging 2.2 deg.
KNOWN = {
    "rin": 42.0, "lin": 0.48e-9, "cin": 58e-15, "en": 0.65e-9, "fp": 27e9,
    "g0": 9.0, "g1": 2.5, "g2": -1.5, "g3": 0.4, "g4": 0.3, "g5": -0.2,
    "k3r": 2.0 * np.cos(np.radians(147)), "k3i": 2.0 * np.sin(np.radians(147)), "f0": 30e9,
    "b0": 0.021, "b1": 0.006, "b2": -0.004, "b3": 0.0015,
    "imb_db": 0.25, "phase_deg": 2.2,
    "co_p": 0.6e-12, "gt_p": 1.5e-4, "ct_p": 55e-15, "rt_p": 170.0, "lt_p": 0.4e-9,
    "co_n": 0.62e-12, "gt_n": 0.0, "ct_n": 48e-15, "rt_n": 180.0, "lt_n": 0.42e-9,
    "y21_0": 1.0e-3, "y21_1": -9.7e-3, "y21_2": 17e-3, "y21_3": -10e-3,
    "y12_0": -0.2e-3, "y12_1": 0.5e-3, "y12_2": -0.4e-3, "y12_3": 0.1e-3,
}


def side(params, suffix):
    return {name: params[f"{name}_{suffix}"] for name in ("co", "gt", "ct", "rt", "lt")}


# ---------------------------------------------------------------- lag basis

def test_lag_basis_is_powers_of_one_pole():
    basis = lag_basis([30e9, 60e9], 30e9)
    assert basis.shape == (2, 4)
    assert basis[0] == pytest.approx([1, 1 / (1 + 1j), 1 / (1 + 1j) ** 2, 1 / (1 + 1j) ** 3])
    assert basis[1, 3] == pytest.approx(1 / (1 + 2j) ** 3)


def test_lag_gain_fit_returns_its_coefficients():
    d = np.array([9.0, 2.5, -1.5, 0.4])
    fitted = fit_lag_gain(BAND, lag_gain(BAND, d, 27e9), 27e9)
    assert fitted == pytest.approx(d, rel=1e-6, abs=1e-9)
    # a gain of opposite sign is fitted as such
    assert fit_lag_gain(BAND, -lag_gain(BAND, d, 27e9), 27e9) == pytest.approx(-d, rel=1e-6, abs=1e-9)


def test_lag_gain_fit_refuses_garbled_input():
    h = lag_gain(BAND, [9.0, 2.5, -1.5, 0.4], 27e9)
    with pytest.raises(MeasureError, match="too few"):
        fit_lag_gain(BAND[:3], h[:3], 27e9)
    with pytest.raises(MeasureError, match="against"):
        fit_lag_gain(BAND, h[:-1], 27e9)
    broken = h.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit_lag_gain(BAND, broken, 27e9)
    with pytest.raises(MeasureError, match="positive"):
        fit_lag_gain(-BAND, h, 27e9)
    with pytest.raises(MeasureError, match="fp"):
        fit_lag_gain(BAND, h, 0.0)


# ---------------------------------------------------------------- input

def test_series_rlc_fit_returns_its_parameters():
    known = {"rin": 42.0, "lin": 0.48e-9, "cin": 58e-15}
    fitted = fit_series_rlc(BAND, series_rlc(BAND, known))
    for name in known:
        assert fitted[name] == pytest.approx(known[name], rel=1e-6)


def test_series_rlc_fit_refuses_a_negative_capacitance_or_resistance():
    zin = 42.0 + 2j * np.pi * BAND * 0.48e-9 + 1 / (2j * np.pi * BAND * 58e-15)
    with pytest.raises(MeasureError, match="cin"):
        fit_series_rlc(BAND, 42.0 + 2j * np.pi * BAND * 0.48e-9 - 1 / (2j * np.pi * BAND * 58e-15))
    with pytest.raises(MeasureError, match="rin"):
        fit_series_rlc(BAND, zin - 80.0)
    with pytest.raises(MeasureError, match="too few"):
        fit_series_rlc(BAND[:2], zin[:2])
    with pytest.raises(MeasureError, match="no values"):
        fit_series_rlc([], [])


# ---------------------------------------------------------------- output

@pytest.mark.parametrize("known", [
    P_SIDE,
    {"co": 0.62e-12, "gt": 0.0, "ct": 48e-15, "rt": 180.0, "lt": 0.42e-9},
    {"co": 0.5e-12, "gt": 5e-4, "ct": 100e-15, "rt": 220.0, "lt": 0.3e-9},
])
def test_output_network_fit_returns_its_parameters(known):
    weight = np.where((WIDE >= 27.5e9) & (WIDE <= 32.5e9), 4.0, 1.0)
    fitted = fit_output_network(WIDE, output_network(WIDE, known), weight=weight)
    for name in ("co", "ct", "rt", "lt"):
        assert fitted[name] == pytest.approx(known[name], rel=0.01)
    assert fitted["gt"] == pytest.approx(known["gt"], abs=1e-6)
    assert fitted["gt"] >= 0


def test_output_network_fit_refuses_what_it_cannot_fit():
    with pytest.raises(MeasureError, match="error|settle"):
        fit_output_network(WIDE, 50 * np.exp(1j * np.linspace(0, 20, WIDE.size)))
    zout = output_network(WIDE, P_SIDE)
    with pytest.raises(MeasureError, match="too few"):
        fit_output_network(WIDE[:5], zout[:5])
    zout[7] = np.inf
    with pytest.raises(MeasureError, match="infinite"):
        fit_output_network(WIDE, zout)
    with pytest.raises(MeasureError, match="weight"):
        fit_output_network(WIDE, output_network(WIDE, P_SIDE), weight=-np.ones(WIDE.size))


# ---------------------------------------------------------------- third order

def compression_of_the_model(k3, gain, levels):
    """Fundamental of w = u + k3r u^3 + k3i d(u^3)/dt / w0, u = gain A cos(w0 t), sampled in time."""
    w0 = 2 * np.pi * 30e9
    time = np.arange(257) / 256 / 30e9
    outputs = []
    for amplitude in levels:
        u = np.real(gain * amplitude * np.exp(1j * w0 * time))
        du = np.real(1j * w0 * gain * amplitude * np.exp(1j * w0 * time))
        w = u + k3.real * u**3 + k3.imag * 3 * u**2 * du / w0
        outputs.append(phasor(time, w, 30e9, 0, 1 / 30e9, points_per_period=256))
    return np.array(outputs)


def test_third_order_returns_the_complex_coefficient():
    k3, gain = 2.0 * np.exp(1j * np.radians(147)), 4.6 * np.exp(-0.7j)
    levels = np.array([0.005, 0.01, 0.02, 0.04, 0.06, 0.08])
    a1, a3 = fit_cubic(levels, compression_of_the_model(k3, gain, levels))
    assert a1 == pytest.approx(gain, rel=1e-9)
    assert third_order(a1, a3, gain) == pytest.approx(k3, rel=1e-9)
    # the quadrature term's sign is kept: the mirror image gives the conjugate
    a1, a3 = fit_cubic(levels, compression_of_the_model(np.conj(k3), gain, levels))
    assert third_order(a1, a3, gain) == pytest.approx(np.conj(k3), rel=1e-9)
    # a balun gain behind the nonlinearity and the phase of G cancel
    assert third_order(0.02j * a1, 0.02j * a3, abs(gain)) == pytest.approx(np.conj(k3), rel=1e-9)


def test_third_order_refuses_zero_or_garbled_input():
    with pytest.raises(MeasureError, match="a1"):
        third_order(0, 1, 5)
    with pytest.raises(MeasureError, match="gain_to_u"):
        third_order(1, 1, 0)
    with pytest.raises(MeasureError, match="NaN"):
        third_order(1, float("nan"), 5)
    with pytest.raises(MeasureError, match="one number"):
        third_order([1, 2], 1, 5)
    with pytest.raises(MeasureError, match="lacks fp"):
        emf_to_u(30e9, {name: value for name, value in KNOWN.items() if name != "fp"})


def test_cubic_residual_is_zero_on_the_cubic_and_reads_a_fifth_order_term():
    drive = np.array([0.005, 0.01, 0.02, 0.04])
    a1, a3 = 10 - 2j, -400 + 300j
    output = a1 * drive + 0.75 * a3 * drive**3
    db, deg = cubic_residual(drive, output, a1, a3)
    assert np.abs(db).max() < 1e-9 and np.abs(deg).max() < 1e-9
    db, deg = cubic_residual(drive, output * (1 + 1000 * drive**4), a1, a3)
    assert db[-1] == pytest.approx(20 * np.log10(1 + 1000 * 0.04**4))
    with pytest.raises(MeasureError, match="shape"):
        cubic_residual(drive, output[:3], a1, a3)


def test_compression_point_interpolates_between_levels():
    levels = np.array([-40.0, -30.0, -20.0, -15.0, -10.0])
    gains = np.array([20.0, 19.9, 19.5, 18.5, 16.0])
    assert compression_point(levels, gains, 20.0) == pytest.approx(-17.5)
    assert compression_point(levels, gains, 20.1) == pytest.approx(-18.0)
    with pytest.raises(MeasureError, match="no level"):
        compression_point(levels[:3], gains[:3], 20.0)
    with pytest.raises(MeasureError, match="rise"):
        compression_point(levels[::-1], gains[::-1], 20.0)
    with pytest.raises(MeasureError, match="lowest"):
        compression_point(levels, gains - 2, 20.0)


# ---------------------------------------------------------------- balun, noise

def test_balun_imbalance_sign_convention():
    i_p = 0.012 * np.exp(0.3j)
    i_n = -i_p * 10 ** (-0.25 / 20) * np.exp(-1j * np.radians(2.2))
    assert balun_imbalance(i_p, i_n) == pytest.approx((0.25, 2.2))
    # swapped outputs read with both signs turned
    assert balun_imbalance(i_n, i_p) == pytest.approx((-0.25, -2.2))
    imb, phase = balun_imbalance(np.array([i_p, i_p]), np.array([i_n, -i_p]))
    assert imb == pytest.approx([0.25, 0.0], abs=1e-12) and phase == pytest.approx([2.2, 0.0], abs=1e-12)
    with pytest.raises(MeasureError, match="zero"):
        balun_imbalance(i_p, 0)
    with pytest.raises(MeasureError, match="shape"):
        balun_imbalance([i_p, i_p], [i_n])


def test_allpass_pair_lags_the_late_side_at_f0():
    a_p, a_n = allpass_pair([30e9], 2.2, 30e9)
    assert a_p == pytest.approx([1]) and np.degrees(np.angle(a_n)) == pytest.approx([-2.2])
    a_p, a_n = allpass_pair([30e9], -3.0, 30e9)
    assert a_n == pytest.approx([1]) and np.degrees(np.angle(a_p)) == pytest.approx([-3.0])
    assert np.abs(allpass_pair(BAND, 5.0, 30e9)[1]) == pytest.approx(np.ones(BAND.size))
    with pytest.raises(MeasureError, match="outside"):
        allpass_pair(BAND, 180.0, 30e9)


def test_input_noise_refers_the_emf_noise_to_the_port():
    zin = np.array([50.0, 40 - 20j])
    en = input_noise(np.array([1.0e-9, 1.5e-9]), zin)
    assert en == pytest.approx([0.5e-9, 1.5e-9 * abs(zin[1] / (zin[1] + 50))])
    assert input_noise(1.0e-9, 25.0, rs=25) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError, match="shape"):
        input_noise(np.array([1e-9]), zin)
    with pytest.raises(MeasureError, match="rs"):
        input_noise(1e-9, 50.0, rs=0)


# ---------------------------------------------------------------- model card

def test_model_card_holds_every_parameter_once():
    card = model_card("em", KNOWN)
    words = dict(word.split("=") for line in card.splitlines()[1:] for word in line[2:].split())
    assert card.startswith(".model em enakora_model\n")
    assert list(words) == list(NAMES) == [name for name, _, _ in PARAMETERS]
    assert all(float(words[name]) == pytest.approx(KNOWN[name], rel=1e-11) for name in NAMES)
    assert all(unit for _, unit, _ in PARAMETERS)


def test_model_card_refuses_a_missing_unknown_or_non_finite_parameter():
    with pytest.raises(MeasureError, match="lacks k3i"):
        model_card("em", {name: value for name, value in KNOWN.items() if name != "k3i"})
    with pytest.raises(MeasureError, match="unknown"):
        model_card("em", {**KNOWN, "k3": 1.0})
    with pytest.raises(MeasureError, match="finite"):
        model_card("em", {**KNOWN, "en": float("nan")})
    with pytest.raises(MeasureError, match="not a number"):
        model_card("em", {**KNOWN, "en": "low"})
    with pytest.raises(MeasureError, match="SPICE name"):
        model_card("1 em", KNOWN)


# ---------------------------------------------------------------- end to end

def test_model_simulated_and_fitted_gives_its_parameters_back(tmp_path):
    """model/enakora.va with KNOWN parameters, run in ngspice, fitted back.

    Tolerances: the .ac and .noise results must equal the model's equations
    within 1e-9 (ngspice's linear solve of an exact linear network). The linear
    fits (Zin, both lag gains, the imbalance, en) see data made by their own
    equations and come back within 1e-6; the output network within 0.1 %
    (its nonlinear fit stops on a step criterion; it came back within 1e-13
    on 2026-12-21). k3 comes back within 0.1 % and 0.05 deg from the 30 GHz
    transient at reltol 1e-6, vntol 1e-12, abstol 1e-15, 0.1 ps step, where
    the model is exactly cubic (it came back within 4e-7 and 0.001 deg). The
    1 dB compression point is interpolated across a 2.5 dB step of compression
    between the 60 and 80 mV levels, so it is held to 0.3 dB of the closed form.
    Each bound still fails a factor of 2 or a swapped sign.
    """
    openvaf, ngspice = shutil.which("openvaf"), shutil.which("ngspice")
    assert openvaf, "openvaf is not on PATH: the model cannot be compiled"
    assert ngspice, "ngspice is not on PATH: the model cannot be simulated"
    build = subprocess.run([openvaf, str(ROOT / "model" / "enakora.va"), "-o", str(tmp_path / "enakora.osdi")],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0 and (tmp_path / "enakora.osdi").is_file(), build.stdout + build.stderr
    lead = {**KNOWN, "imb_db": -0.4, "phase_deg": -3.0}
    (tmp_path / "card.sp").write_text(model_card("em", KNOWN) + model_card("emq", lead))
    shutil.copy(CASES / "model_known.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "model_known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr

    # the equations themselves, in .ac
    band = read_table(tmp_path / "band.dat", ["iin*", "ip*", "in*", "w*", "ipq*", "inq*"])
    freq = band["x"]
    assert freq == pytest.approx(BAND, rel=1e-12)
    zin = -1 / band["iin"]
    g = [KNOWN[f"g{k}"] for k in range(6)]
    b = [KNOWN[f"b{k}"] for k in range(4)]
    h_lna, h_bal = lag_gain(freq, g, KNOWN["fp"]), lag_gain(freq, b, KNOWN["fp"])
    assert zin == pytest.approx(series_rlc(freq, KNOWN), rel=1e-9)
    assert band["ip"] == pytest.approx(h_lna * h_bal, rel=1e-9)
    a_p, a_n = allpass_pair(freq, KNOWN["phase_deg"], KNOWN["f0"])
    assert band["in"] == pytest.approx(-h_lna * h_bal * 10 ** (-KNOWN["imb_db"] / 20) * a_n, rel=1e-9)
    a_p, a_n = allpass_pair(freq, lead["phase_deg"], lead["f0"])
    assert band["ipq"] == pytest.approx(h_lna * h_bal * a_p, rel=1e-9)
    assert band["inq"] == pytest.approx(-h_lna * h_bal * 10 ** (-lead["imb_db"] / 20), rel=1e-9)

    # and the fits of them
    fitted = fit_series_rlc(freq, zin)
    for name in ("rin", "lin", "cin"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert fit_lag_gain(freq, band["w"], KNOWN["fp"], order=5) == pytest.approx(g, rel=1e-6)
    assert fit_lag_gain(freq, band["ip"] / band["w"], KNOWN["fp"]) == pytest.approx(b, rel=1e-6)
    at_f0 = np.argmin(np.abs(freq - KNOWN["f0"]))
    assert balun_imbalance(band["ip"][at_f0], band["in"][at_f0]) == pytest.approx((0.25, 2.2), rel=1e-6)
    assert balun_imbalance(band["ipq"][at_f0], band["inq"][at_f0]) == pytest.approx((-0.4, -3.0), rel=1e-6)

    # Zout of each side, 1 to 90 GHz, weighted 4 to 1 in the band
    wide = read_table(tmp_path / "zout.dat", ["ip*", "in*", "y21*", "y12*"])
    weight = np.where((wide["x"] >= 27.5e9) & (wide["x"] <= 32.5e9), 4.0, 1.0)
    # each cross admittance: the current into the shorted pin per volt on the other
    for name in ("y21", "y12"):
        known = [KNOWN[f"{name}_{k}"] for k in range(4)]
        assert -wide[name] == pytest.approx(lag_gain(wide["x"], known, KNOWN["fp"]), rel=1e-9)
        assert fit_lag_gain(wide["x"], -wide[name], KNOWN["fp"]) == pytest.approx(known, rel=1e-6)
    for suffix in ("p", "n"):
        zout = -1 / wide[f"i{suffix}"]
        known = side(KNOWN, suffix)
        assert zout == pytest.approx(output_network(wide["x"], known), rel=1e-9)
        fitted = fit_output_network(wide["x"], zout, weight=weight)
        for name in ("co", "ct", "rt", "lt"):
            assert fitted[name] == pytest.approx(known[name], rel=1e-3)
        assert fitted["gt"] == pytest.approx(known["gt"], abs=1e-7)

    # en alone from an ideal source; referred back from a noiseless 50 ohm source
    ideal = read_table(tmp_path / "noise_ideal.dat", ["inoise"])
    assert ideal["inoise"] == pytest.approx(np.full(6, KNOWN["en"]), rel=1e-6)
    emf = read_table(tmp_path / "noise_50.dat", ["inoise"])
    assert emf["x"] == pytest.approx(freq[::10], rel=1e-12)
    assert input_noise(emf["inoise"], zin[::10]) == pytest.approx(np.full(6, KNOWN["en"]), rel=1e-6)

    # compression at 30 GHz: k3 back through fit_cubic and third_order
    tran = read_table(tmp_path / "tran.dat", [f"ip{k}" for k in range(1, 7)] + ["in1"])
    drive = np.array([0.005, 0.01, 0.02, 0.04, 0.06, 0.08])
    output = np.array([phasor(tran["x"], tran[f"ip{k}"], 30e9, 0.3e-9, 0.5e-9) for k in range(1, 7)])
    a1, a3 = fit_cubic(drive, output)
    db, deg = cubic_residual(drive, output, a1, a3)
    assert np.abs(db).max() < 0.001 and np.abs(deg).max() < 0.01
    k3 = third_order(a1, a3, emf_to_u(KNOWN["f0"], {**KNOWN, **fitted_input(freq, zin, band)}))
    k3_known = complex(KNOWN["k3r"], KNOWN["k3i"])
    assert abs(k3) == pytest.approx(abs(k3_known), rel=1e-3)
    assert np.degrees(np.angle(k3 / k3_known)) == pytest.approx(0, abs=0.05)
    # the 1 dB compression point of the run against the closed form
    gain_db = 20 * np.log10(np.abs(output) / drive)
    small = 20 * np.log10(abs(a1))
    found = compression_point(dbm(drive), gain_db, small)
    g_u = abs(emf_to_u(KNOWN["f0"], KNOWN))
    amplitude = np.linspace(0.001, 0.1, 100001)
    exact = amplitude[np.argmax(np.abs(1 + 0.75 * k3_known * g_u**2 * amplitude**2) <= 10 ** (-1 / 20))]
    assert found == pytest.approx(float(dbm(exact)), abs=0.3)
    # the imbalance holds in the transient too
    ratio = phasor(tran["x"], tran["in1"], 30e9, 0.3e-9, 0.5e-9) / output[0]
    assert balun_imbalance(1.0, ratio) == pytest.approx((0.25, 2.2), abs=0.01)


def fitted_input(freq, zin, band):
    """Zin and the LNA gain as the bench fits them, for the transfer from the EMF to u."""
    gains = fit_lag_gain(freq, band["w"], KNOWN["fp"], order=5)
    return {**fit_series_rlc(freq, zin), **{f"g{k}": gains[k] for k in range(6)}}
