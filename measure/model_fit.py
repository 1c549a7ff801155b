# ---------------------------------------------------------------------------
# model_fit.py: fits of the behavioural model's parameters (model/enakora.va)
# ---------------------------------------------------------------------------
"""Fits of the parameters of model/enakora.va from a circuit's responses.

The model, with s = jw and L(s) = 1 / (1 + s / (2 pi fp)):

    Zin   = rin + s lin + 1 / (s cin)
    u     = H_lna(s) (V(rfin) + en),     H_lna = sum_k g_k L^k, k = 0..5
    w     = u + k3 u^3 on the fundamental at f0, k3 = k3r + j k3i
    i_p   = H_bal(s) w A_p(s),           H_bal = sum_k b_k L^k (siemens)
    i_n   = -H_bal(s) w 10^(-imb_db/20) A_n(s)
    Zout  = 1 / (s co) + 1 / (gt + s ct + 1 / (rt + s lt)), each side
    I_n  += Y21(s) V(outp),  I_p += Y12(s) V(outn),  Y = sum_k y_k L^k (into the pins)

A_p and A_n are first-order all-passes, the one on the late side turning by
phase_deg at f0 and the other unity. Every function here raises MeasureError
on input that no figure can be taken from.
"""
import math
import re

import numpy as np

from . import MeasureError
from .data import finite

# Every parameter of the model: name, unit, meaning (the datasheet's table).
PARAMETERS = (
    ("rin", "ohm", "input series resistance"),
    ("lin", "H", "input series inductance"),
    ("cin", "F", "input series capacitance"),
    ("en", "V/sqrt(Hz)", "input-referred noise voltage at the port"),
    ("fp", "Hz", "pole of the lag basis of both gains"),
    ("g0", "1", "LNA gain, lag term 0"),
    ("g1", "1", "LNA gain, lag term 1"),
    ("g2", "1", "LNA gain, lag term 2"),
    ("g3", "1", "LNA gain, lag term 3"),
    ("g4", "1", "LNA gain, lag term 4"),
    ("g5", "1", "LNA gain, lag term 5"),
    ("k3r", "1/V^2", "third-order coefficient at c2, in phase"),
    ("k3i", "1/V^2", "third-order coefficient at c2, in quadrature at f0"),
    ("f0", "Hz", "centre frequency of the quadrature term and of the phase error"),
    ("b0", "S", "balun transconductance, lag term 0"),
    ("b1", "S", "balun transconductance, lag term 1"),
    ("b2", "S", "balun transconductance, lag term 2"),
    ("b3", "S", "balun transconductance, lag term 3"),
    ("imb_db", "dB", "n output's current below p's at f0"),
    ("phase_deg", "deg", "n output's lag from antiphase at f0"),
    ("co_p", "F", "p output: series coupling capacitance"),
    ("gt_p", "S", "p output: shunt conductance"),
    ("ct_p", "F", "p output: shunt capacitance"),
    ("rt_p", "ohm", "p output: resistance of the shunt R-L branch"),
    ("lt_p", "H", "p output: inductance of the shunt R-L branch"),
    ("co_n", "F", "n output: series coupling capacitance"),
    ("gt_n", "S", "n output: shunt conductance"),
    ("ct_n", "F", "n output: shunt capacitance"),
    ("rt_n", "ohm", "n output: resistance of the shunt R-L branch"),
    ("lt_n", "H", "n output: inductance of the shunt R-L branch"),
    ("y21_0", "S", "current into outn per volt at outp, lag term 0"),
    ("y21_1", "S", "current into outn per volt at outp, lag term 1"),
    ("y21_2", "S", "current into outn per volt at outp, lag term 2"),
    ("y21_3", "S", "current into outn per volt at outp, lag term 3"),
    ("y12_0", "S", "current into outp per volt at outn, lag term 0"),
    ("y12_1", "S", "current into outp per volt at outn, lag term 1"),
    ("y12_2", "S", "current into outp per volt at outn, lag term 2"),
    ("y12_3", "S", "current into outp per volt at outn, lag term 3"),
)
NAMES = tuple(name for name, _, _ in PARAMETERS)
NETWORK = ("co", "gt", "ct", "rt", "lt")
LNA_ORDER = 5                 # lag terms of the LNA's gain: with three, 0.38 dB stayed in the band
BALUN_ORDER = 3               # of the balun's transconductance
CROSS_ORDER = 3               # of each cross admittance


def _frequencies(freq, count=1):
    freq = finite(freq, "frequency").astype(float)
    if freq.ndim != 1:
        raise MeasureError("frequency: one row of values is needed")
    if np.any(freq <= 0):
        raise MeasureError("frequency: values must be positive")
    if np.unique(freq).size < count:
        raise MeasureError(f"too few points: {np.unique(freq).size} frequencies, {count} or more needed")
    return freq


def _response(freq, values, what, count=1):
    freq = _frequencies(freq, count)
    values = finite(values, what).astype(complex)
    if values.shape != freq.shape:
        raise MeasureError(f"{what}: {values.size} values against {freq.size} frequencies")
    return freq, values


def _keys(p, names, what):
    missing = [name for name in names if name not in p]
    if missing:
        raise MeasureError(f"{what} lacks {', '.join(missing)}")
    values = {name: float(finite(p[name], name)) for name in names}
    return values


def _scalar(value, what):
    value = finite(value, what)
    if value.size != 1:
        raise MeasureError(f"{what}: one number is needed, not {value.size}")
    return complex(value.reshape(()))


def _positive(value, what):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def lag_basis(freq, fp, order=3):
    """Columns L^0 .. L^order of the lag L(s) = 1 / (1 + j f / fp), as an (n, order + 1) array."""
    freq = _frequencies(freq)
    fp = _positive(fp, "fp")
    if int(order) != order or order < 0:
        raise MeasureError(f"order must be a whole number from 0, not {order!r}")
    lag = 1 / (1 + 1j * freq / fp)
    return np.column_stack([lag**k for k in range(int(order) + 1)])


def fit_lag_gain(freq, h, fp, order=3):
    """Real d_k with sum_k d_k L^k closest to the complex H, by least squares.

    The real and imaginary parts are stacked, so the d_k are real: the model's
    gains are real sums of real lag networks. Columns are scaled to unit norm
    before the solve.
    """
    freq, h = _response(freq, h, "gain", count=int(order) + 1 if order >= 0 else 1)
    basis = lag_basis(freq, fp, order)
    system = np.vstack([basis.real, basis.imag])
    norms = np.linalg.norm(system, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(system / norms, np.concatenate([h.real, h.imag]), rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"lag basis of order {order} is rank {rank} on these frequencies: no unique fit")
    return solution / norms


def lag_gain(freq, d, fp):
    """sum_k d_k L^k at each frequency."""
    d = finite(d, "coefficients").astype(float)
    if d.ndim != 1:
        raise MeasureError("coefficients: one row of values is needed")
    return lag_basis(freq, fp, d.size - 1) @ d


def fit_series_rlc(freq, zin):
    """rin, lin, cin of Zin = rin + j w lin + 1 / (j w cin), by linear least squares.

    Re Zin gives rin (its mean); Im Zin = w lin - (1 / cin) / w is linear in
    lin and 1 / cin. A negative resistance, inductance or capacitance is no
    series R-L-C and fails.
    """
    freq, zin = _response(freq, zin, "Zin", count=3)
    omega = 2 * np.pi * freq
    system = np.column_stack([omega, -1 / omega])
    norms = np.linalg.norm(system, axis=0)
    (lin, elastance), *_ = np.linalg.lstsq(system / norms, zin.imag, rcond=None)
    lin, elastance = lin / norms[0], elastance / norms[1]
    rin = float(np.mean(zin.real))
    if rin < 0:
        raise MeasureError(f"fitted rin {rin:.4g} ohm is negative")
    if lin < 0:
        raise MeasureError(f"fitted lin {lin:.4g} H is negative")
    if elastance <= 0:
        raise MeasureError(f"fitted cin is negative or infinite (1/cin = {elastance:.4g} 1/F)")
    return {"rin": rin, "lin": float(lin), "cin": float(1 / elastance)}


def series_rlc(freq, p):
    """Zin of the series R-L-C in P (rin, lin, cin)."""
    p = _keys(p, ("rin", "lin", "cin"), "series R-L-C")
    s = 2j * np.pi * _frequencies(freq)
    return p["rin"] + s * p["lin"] + 1 / (s * p["cin"])


def output_network(freq, p):
    """Zout = 1 / (s co) + 1 / (gt + s ct + 1 / (rt + s lt)) of P (co, gt, ct, rt, lt)."""
    p = _keys(p, NETWORK, "output network")
    s = 2j * np.pi * _frequencies(freq)
    return 1 / (s * p["co"]) + 1 / (p["gt"] + s * p["ct"] + 1 / (p["rt"] + s * p["lt"]))


# Conductance unit of the fitted gt: the parameter is gt * _G_SCALE_OHM, near 1 for 50 ohm.
_G_SCALE_OHM = 50.0
_NETWORK_START = {"co": 0.6e-12, "gt": 0.0, "ct": 50e-15, "rt": 170.0, "lt": 0.4e-9}
# Bounds of the fitted network, far outside any balun output (log co, ct, rt, lt;
# gt * 50 ohm). Without them a start can run off into a network that has lost a
# branch (lt to 1e-150 H), where the fit stalls far from the physical one.
_NETWORK_LOW = np.array([math.log(1e-15), math.log(1e-16), math.log(1.0), math.log(1e-12), 0.0])
_NETWORK_HIGH = np.array([math.log(1e-10), math.log(1e-11), math.log(1e5), math.log(1e-7), 5.0])


def _network_terms(s, theta):
    co, ct, rt, lt = np.exp(theta[:4])
    gt = theta[4] / _G_SCALE_OHM
    branch = rt + s * lt
    shunt = gt + s * ct + 1 / branch
    z = 1 / (s * co) + 1 / shunt
    dz_dy = -1 / shunt**2
    jac = np.column_stack([
        -1 / (s * co),                        # d/d ln co
        dz_dy * s * ct,                       # d/d ln ct
        dz_dy * (-rt / branch**2),            # d/d ln rt
        dz_dy * (-s * lt / branch**2),        # d/d ln lt
        dz_dy / _G_SCALE_OHM,                 # d/d (gt * 50 ohm)
    ])
    return z, jac


def fit_output_network(freq, zout, weight=None, start=None, iterations=2000, max_error=0.05):
    """co, gt, ct, rt, lt of Zout = 1 / (s co) + 1 / (gt + s ct + 1 / (rt + s lt)).

    Levenberg-Marquardt on the complex relative error WEIGHT (Zfit / Zout - 1),
    real and imaginary parts stacked, for a fixed count of ITERATIONS. co, ct,
    rt and lt are fitted as their logarithms, so they stay positive; gt is
    fitted as gt * 50 ohm and clamped at 0 after each step (a projected step),
    so a network with no shunt loss ends at gt = 0 exactly; every parameter
    is held inside bounds far wider than any balun output's (1 fF to 100 pF,
    1 ohm to 100 kohm, 1 pH to 100 nH, gt up to 0.1 S). START (a dict of
    the five) is tried first, then the typical values of the balun's output,
    then eight starts with co read from the data's lowest frequency and ct,
    rt, lt at the corners of 20 to 100 fF, 80 to 300 ohm, 0.2 to 1 nH; the
    fit of least error is kept.
    A start that has not settled after ITERATIONS steps is judged where it
    stopped; the fit fails when no start gives a finite result or the best
    one's weighted rms relative error exceeds MAX_ERROR.
    """
    freq, zout = _response(freq, zout, "Zout", count=6)
    if np.any(zout == 0):
        raise MeasureError("Zout: a zero impedance has no relative error")
    if weight is None:
        weight = np.ones_like(freq)
    weight = finite(weight, "weight").astype(float)
    if weight.shape != freq.shape or np.any(weight < 0) or np.count_nonzero(weight) < 6:
        raise MeasureError("weight: one non-negative value a frequency, six or more of them non-zero")
    weight = weight / np.sqrt(np.mean(weight**2))
    s = 2j * np.pi * freq

    starts = []
    if start is not None:
        starts.append(_keys(start, NETWORK, "start"))
    starts.append(dict(_NETWORK_START))
    lowest = np.argmin(freq)
    co = -1 / (2 * np.pi * freq[lowest] * zout[lowest].imag) if zout[lowest].imag < 0 else _NETWORK_START["co"]
    for ct in (20e-15, 100e-15):
        for rt in (80.0, 300.0):
            for lt in (0.2e-9, 1e-9):
                starts.append({"co": co, "gt": 0.0, "ct": ct, "rt": rt, "lt": lt})

    best = None
    for guess in starts:
        values = [guess[name] for name in NETWORK]
        if not all(np.isfinite(values)) or min(values[0], values[2], values[3], values[4]) <= 0 or values[1] < 0:
            raise MeasureError(f"start {guess}: co, ct, rt, lt must be positive and gt not negative")
        theta = np.array([math.log(guess["co"]), math.log(guess["ct"]), math.log(guess["rt"]),
                          math.log(guess["lt"]), guess["gt"] * _G_SCALE_OHM])
        result = _levenberg_marquardt(s, zout, weight, theta, iterations)
        if result is not None and (best is None or result[1] < best[1]):
            best = result
    if best is None:
        raise MeasureError(f"output network fit found no finite result in {iterations} iterations")
    theta, cost = best
    error = math.sqrt(cost / freq.size)
    if error > max_error:
        raise MeasureError(f"output network fit leaves {100 * error:.3g} % rms relative error (limit {100 * max_error:g} %)")
    co, ct, rt, lt = np.exp(theta[:4])
    return {"co": float(co), "gt": float(theta[4] / _G_SCALE_OHM), "ct": float(ct), "rt": float(rt), "lt": float(lt)}


def _levenberg_marquardt(s, zout, weight, theta, iterations):
    """(theta, cost) after a projected Levenberg-Marquardt, or None if it did not settle."""
    def evaluate(theta):
        z, jac = _network_terms(s, theta)
        residual = weight * (z / zout - 1)
        jac = (weight / zout)[:, None] * jac
        return (np.concatenate([residual.real, residual.imag]), np.vstack([jac.real, jac.imag]))

    with np.errstate(all="ignore"):
        residual, jac = evaluate(theta)
        cost = float(residual @ residual)
        damping = 1e-3
        for _ in range(iterations):
            if not np.isfinite(cost):
                return None
            normal = jac.T @ jac
            gradient = jac.T @ residual
            settled = False
            while damping < 1e12:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
                trial = np.clip(theta + step, _NETWORK_LOW, _NETWORK_HIGH)
                trial_residual, trial_jac = evaluate(trial)
                trial_cost = float(trial_residual @ trial_residual)
                if np.isfinite(trial_cost) and trial_cost <= cost:
                    moved = np.max(np.abs(trial - theta))
                    improvement = cost - trial_cost
                    theta, residual, jac, cost = trial, trial_residual, trial_jac, trial_cost
                    damping = max(damping / 3, 1e-12)
                    settled = moved < 1e-10 or improvement <= 1e-13 * cost
                    break
                damping *= 4
            else:
                return theta, cost          # no step lowers the cost: a minimum
            if settled:
                return theta, cost
    return (theta, cost) if np.isfinite(cost) else None


def third_order(a1, a3, gain_to_u):
    """Complex k3 of w = u + k3 u^3 from a compression fit: (a3 / a1) / |gain_to_u|^2.

    A1 and A3 come from measure.tones.fit_cubic on the circuit's 30 GHz
    compression run, with the drive A the source's peak EMF, so that the
    output phasor is a1 A + (3/4) a3 A^3. GAIN_TO_U is the model's complex
    transfer G from that EMF to u at f0 (the input divider and H_lna).

    With the drive A cos(wt), u = |G| A cos(wt + th). The fundamental of
    u^3 is (3/4) |G|^3 A^3 cos(wt + th), at u's own phase, so on the
    fundamental w = G A (1 + (3/4) k3 |G|^2 A^2), and the output is
    H_bal G A (1 + (3/4) k3 |G|^2 A^2). Against a1 A + (3/4) a3 A^3 this is
    a1 = H_bal G and a3 = a1 k3 |G|^2, so k3 = (a3 / a1) / |G|^2. H_bal and
    the phase of G cancel; only |G| matters.
    """
    a1, a3, gain = _scalar(a1, "a1"), _scalar(a3, "a3"), _scalar(gain_to_u, "gain_to_u")
    if a1 == 0:
        raise MeasureError("a1 is zero: no linear gain to refer a3 to")
    if gain == 0:
        raise MeasureError("gain_to_u is zero")
    return (a3 / a1) / abs(gain) ** 2


def cubic_residual(drive, output, a1, a3):
    """Output against a1 A + (3/4) a3 A^3 at each drive: (dB array, deg array)."""
    drive = finite(drive, "drive").astype(float)
    output = finite(output, "output").astype(complex)
    if drive.shape != output.shape or drive.ndim != 1:
        raise MeasureError("drive and output differ in shape")
    cubic = complex(a1) * drive + 0.75 * complex(a3) * drive**3
    if np.any(cubic == 0) or np.any(output == 0):
        raise MeasureError("a zero output or cubic has no ratio")
    ratio = output / cubic
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def compression_point(drive_dbm, gain_db, small_signal_db):
    """Input level of 1 dB compression, interpolated between the two levels around it.

    DRIVE_DBM rises; GAIN_DB is the gain at each level; the first level whose
    gain lies 1 dB or more under SMALL_SIGNAL_DB closes the bracket.
    """
    drive_dbm = finite(drive_dbm, "drive levels").astype(float)
    gain_db = finite(gain_db, "gains").astype(float)
    if drive_dbm.ndim != 1 or drive_dbm.shape != gain_db.shape or drive_dbm.size < 2:
        raise MeasureError("compression needs two or more levels, each with one gain")
    if np.any(np.diff(drive_dbm) <= 0):
        raise MeasureError("drive levels must rise")
    if not np.isfinite(small_signal_db):
        raise MeasureError("small-signal gain is not a number")
    compression = small_signal_db - gain_db
    reached = np.nonzero(compression >= 1.0)[0]
    if reached.size == 0:
        raise MeasureError(f"no level reaches 1 dB compression (greatest {compression.max():.3g} dB)")
    index = reached[0]
    if index == 0:
        raise MeasureError("the lowest level is already compressed by 1 dB: no bracket")
    low, high = compression[index - 1], compression[index]
    return float(drive_dbm[index - 1] + (1.0 - low) / (high - low) * (drive_dbm[index] - drive_dbm[index - 1]))


def balun_imbalance(i_p, i_n):
    """(imb_db, phase_deg) with i_n / i_p = -10^(-imb_db/20) exp(-j phase_deg).

    Positive imb_db: the n current is the smaller; positive phase_deg: the n
    current lags antiphase. Arrays give arrays, scalars give floats.
    """
    i_p = finite(i_p, "i_p").astype(complex)
    i_n = finite(i_n, "i_n").astype(complex)
    if i_p.shape != i_n.shape:
        raise MeasureError("i_p and i_n differ in shape")
    if np.any(i_p == 0) or np.any(i_n == 0):
        raise MeasureError("a zero output current has no imbalance")
    antiphase = -i_n / i_p
    imb_db = -20 * np.log10(np.abs(antiphase))
    phase_deg = -np.degrees(np.angle(antiphase))
    if imb_db.ndim == 0:
        return float(imb_db), float(phase_deg)
    return imb_db, phase_deg


def allpass_pair(freq, phase_deg, f0):
    """(A_p, A_n) of the model: the late side's all-pass turning by |phase_deg| at F0, the other 1."""
    freq = _frequencies(freq)
    f0 = _positive(f0, "f0")
    if not np.isfinite(phase_deg) or abs(phase_deg) >= 180:
        raise MeasureError(f"phase_deg {phase_deg!r} lies outside -180 to 180")
    t = math.tan(math.radians(abs(phase_deg)) / 2) / (2 * math.pi * f0)
    lag = (1 - 2j * np.pi * freq * t) / (1 + 2j * np.pi * freq * t)
    one = np.ones_like(lag)
    return (lag, one) if phase_deg < 0 else (one, lag)


def input_noise(inoise_emf, zin, rs=50.0):
    """en at the port from the circuit's own noise referred to the source EMF: inoise |zin / (zin + rs)|.

    INOISE_EMF is ngspice's inoise_spectrum with a noiseless source of RS
    (V/sqrt(Hz) at the EMF); the model adds en to V(rfin), which the EMF
    reaches through the divider zin / (zin + rs).
    """
    inoise_emf = finite(inoise_emf, "inoise").astype(float)
    zin = finite(zin, "Zin").astype(complex)
    rs = _positive(rs, "rs")
    if inoise_emf.shape != zin.shape:
        raise MeasureError("inoise and Zin differ in shape")
    if np.any(inoise_emf < 0):
        raise MeasureError("inoise: a noise density is not negative")
    en = inoise_emf * np.abs(zin / (zin + rs))
    return float(en) if en.ndim == 0 else en


def emf_to_u(freq, p, rs=50.0):
    """The model's transfer from the EMF of a source of RS to u: Zin / (Zin + rs) H_lna.

    A single frequency gives a complex number, an array of them an array.
    """
    rs = _positive(rs, "rs")
    lna = tuple(f"g{k}" for k in range(LNA_ORDER + 1))
    _keys(p, lna + ("fp",), "LNA gain")
    single = np.ndim(freq) == 0
    freq = np.atleast_1d(freq)
    zin = series_rlc(freq, p)
    gain = zin / (zin + rs) * lag_gain(freq, [p[name] for name in lna], p["fp"])
    return complex(gain[0]) if single else gain


def model_card(name, params):
    """Text of the '.model NAME enakora_model ...' card with every parameter of PARAMETERS."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise MeasureError(f"model name {name!r} is not a SPICE name")
    missing = [key for key in NAMES if key not in params]
    if missing:
        raise MeasureError(f"model card lacks {', '.join(missing)}")
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise MeasureError(f"model card has unknown parameters {', '.join(unknown)}")
    words = []
    for key in NAMES:
        try:
            value = float(params[key])
        except (TypeError, ValueError):
            raise MeasureError(f"{key} = {params[key]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{key} = {value!r} is not finite")
        words.append(f"{key}={value:.12g}")
    lines = [f".model {name} enakora_model"]
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"
