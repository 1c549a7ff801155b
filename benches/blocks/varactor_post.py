# ---------------------------------------------------------------------------
# varactor_post.py: C(V), Q and junction-law fits of the varactor candidates;
# division, conversion gain and intercept of their stack pairs and of cap_mixer
# ---------------------------------------------------------------------------
# Levels: the tone level is the power available per tone from the 100 ohm
# differential source, read from its EMF. Conversion gain is a voltage ratio:
# cap_mixer's IF differential voltage over the source's half-EMF (E/2, E the
# differential EMF), as the front end's gain is read; a stack pair's IF node
# voltage over the half-EMF of the one side that feeds each stack (E/4), which
# is the same figure for a pair that makes half the mixer. IIP3 is the lower of
# the two products' intercepts in the louder run; the IM3 slope between the two
# runs must be 3 +- 0.2 for cap_mixer.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, read_table, show
from measure.netlist import read_deck
from measure.tones import available_dbm, dbm, iip3_dbm, im3_slope, phasor, require_cubic
from mos import thin_devices, worst_terminal
from npn13g2 import voltage

run = Path(os.environ["SIGNOFF_DIR"])

F1, F2, FLO = 30.0e9, 30.2e9, 29.0e9
IF1, IF2 = F1 - FLO, F2 - FLO
PRODUCTS = {"lower": 2 * IF1 - IF2, "upper": 2 * IF2 - IF1}
START, STOP = 3e-9, 8e-9
POINTS = 21
# Every phasor is taken on a 2 THz grid. phasor's default of 64 points a period
# samples an IF tone's window at 64 GHz or less, and the mixer's products near
# 30 and 60 GHz then alias onto the IF bins.
SAMPLING = 2e12


def tone(time, wave, freq):
    return phasor(time, wave, freq, START, STOP, points_per_period=int(np.ceil(SAMPLING / freq)))

# ---------------------------------------------------------------------------
# 1. C(V) and Q, and the junction-law fits
# ---------------------------------------------------------------------------
# bias of each probe at index k, as the deck sets it, and the reverse voltage
# V of the junction law: well above gate for the svaricap, -Vgs for the MOS
# gate (its capacitance falls as Vgs falls), Vcb for the base-collector junction
BIAS = {
    "svaricap": lambda k: -2 + 0.2 * k,
    "nmos": lambda k: -0.6 + 0.095 * k,
    "bc": lambda k: 0.075 * k,
}
REVERSE = {"svaricap": lambda v: v, "nmos": lambda v: -v, "bc": lambda v: v}
# where each fit is made: the junctions from zero reverse bias up, over the
# widest range where the law holds; the MOS gate over the swing that cap_mixer
# gives it (Vgs 0.45 +- 0.6 V) and nowhere narrower, since its flat depleted
# part would fit any law with n near zero
FIT = {"svaricap": (0.0, 1.6), "nmos": (-0.15, 1.05), "bc": (0.0, 1.5)}
SEARCH = {"svaricap": True, "nmos": False, "bc": True}
HOLDS_PCT = 2.0


def fit_junction(reverse, cap):
    """K, phi, n of C = K / (phi + V)^n, least squares in log C for each phi on a grid; the fit's rms and greatest relative error."""
    best = None
    for phi in np.geomspace(max(0.02, 0.02 - reverse.min()), 10.0, 600):
        if phi + reverse.min() <= 0:
            continue
        basis = np.column_stack([np.ones_like(reverse), -np.log(phi + reverse)])
        (log_k, n), *_ = np.linalg.lstsq(basis, np.log(cap), rcond=None)
        error = np.exp(basis @ np.array([log_k, n])) / cap - 1
        rms = float(np.sqrt(np.mean(error**2)))
        if best is None or rms < best[3]:
            best = (float(np.exp(log_k)), float(phi), float(n), rms, float(np.max(np.abs(error))))
    if best is None:
        raise MeasureError("junction fit: no phi keeps phi + V positive")
    return best


cv = read_table(run / "varactor_cv.dat", ["index", "ysv*", "ymn*", "ysd*", "ybc*"])
freq = cv["x"]
rows = {f: np.flatnonzero(np.isclose(freq, f, rtol=1e-6)) for f in (1e9, 30e9)}
for f, chosen in rows.items():
    if len(chosen) != POINTS:
        raise MeasureError(f"C(V) table: {len(chosen)} points at {f:g} Hz, not {POINTS}")
index = cv["index"][rows[1e9]]
if not np.allclose(index, np.arange(POINTS)):
    raise MeasureError("C(V) table: bias indices out of order")
for name, column in (("svaricap", "ysv"), ("nmos", "ymn"), ("bc", "ybc")):
    bias = BIAS[name](index)
    cap = cv[column][rows[1e9]].imag / (2 * np.pi * 1e9)
    quality = cv[column][rows[30e9]].imag / cv[column][rows[30e9]].real
    if np.any(cap <= 0):
        raise MeasureError(f"{name}: a capacitance at or under zero")
    show(f"{name}_c_min_ff", cap.min() * 1e15)
    show(f"{name}_c_max_ff", cap.max() * 1e15)
    show(f"{name}_tuning", cap.max() / cap.min())
    show(f"{name}_q30_min", quality.min())
    show(f"{name}_q30_max", quality.max())
    # the widest range from the fit's low end over which the law holds within
    # HOLDS_PCT; failing any of four points or more, the fit over the whole range
    low, high = FIT[name]
    chosen = None
    for top in sorted(bias[(bias >= low + 0.3) & (bias <= high + 1e-9)]) if SEARCH[name] else [high]:
        inside = (bias >= low - 1e-9) & (bias <= top + 1e-9)
        if inside.sum() < 4:
            continue
        fit = fit_junction(REVERSE[name](bias[inside]), cap[inside])
        if 100 * fit[4] < HOLDS_PCT:
            chosen = (top, fit)
    holds = chosen is not None
    if not holds:
        inside = (bias >= low - 1e-9) & (bias <= high + 1e-9)
        chosen = (high, fit_junction(REVERSE[name](bias[inside]), cap[inside]))
    top, (k_fit, phi, n, rms, worst) = chosen
    show(f"{name}_fit_k_ff", k_fit * 1e15)
    show(f"{name}_fit_phi_v", phi)
    show(f"{name}_fit_n", n)
    show(f"{name}_fit_rms_pct", 100 * rms)
    show(f"{name}_fit_max_pct", 100 * worst)
    show(f"{name}_fit_to_v", top)
    if holds:
        print(f"# {name}: the junction law holds from {low:g} to {top:.3g} V of its bias "
              f"(greatest error {100 * worst:.2g} %, limit {HOLDS_PCT:g} %); beyond, or nowhere wider, it does not")
    else:
        print(f"# {name}: the junction law holds nowhere from {low:g} V; fitted from {low:g} to {high:g} V, "
              f"greatest error {100 * worst:.2g} % (limit {HOLDS_PCT:g} %)")
# the MOS gate's share that reaches source and drain; the rest goes to the
# substrate, a load on the tap
share = cv["ysd"][rows[1e9]].imag / cv["ymn"][rows[1e9]].imag
show("nmos_sd_share_min", share.min())

# ---------------------------------------------------------------------------
# 2. tap division at the bias point, 30 GHz, LO static
# ---------------------------------------------------------------------------
PAIRS = {"nmos": "n", "svaricap": "s", "bc": "b"}
names = [f"v(x{p}p.{node})*" for p in PAIRS.values() for node in ("rfp", "lo1", "t1")]
division = read_table(run / "varactor_div.dat", names)
at = np.flatnonzero(np.isclose(division["x"], 30e9, rtol=1e-6))
if len(at) != 1:
    raise MeasureError("division table: no single 30 GHz row")
for name, p in PAIRS.items():
    rf, lo, tap = (division[f"v(x{p}p.{node})"][at[0]] for node in ("rfp", "lo1", "t1"))
    ratio = (tap - lo) / (rf - lo)
    show(f"{name}_division", abs(ratio))
    show(f"{name}_division_deg", float(np.degrees(np.angle(ratio))))


# ---------------------------------------------------------------------------
# 2 and 3. transients
# ---------------------------------------------------------------------------
def levels(time, wave):
    """dBm (any one reference) of the IF tones and the two products in WAVE."""
    spots = {"if1": IF1, "if2": IF2, **PRODUCTS}
    return {name: float(dbm(abs(tone(time, wave, f)))) for name, f in spots.items()}


runs = []
for label in ("low", "high"):
    vectors = read_raw(run / f"varactor_{label}.raw")
    time = vectors["time"]
    emf = abs(tone(time, vectors["v(emp)"] - vectors["v(emn)"], F1))
    runs.append((label, vectors, time, emf, float(available_dbm(emf, 100.0))))
if not runs[1][4] > runs[0][4] + 1:
    raise MeasureError("the louder run is not 1 dB or more above the quiet one")
for label, _, _, _, level_dbm in runs:
    show(f"tone_{label}_dbm", level_dbm)

# stack pairs: the IF node less its LO-only twin's, over the half-EMF of one side
for name, p in PAIRS.items():
    found = []
    for label, vectors, time, emf, level_dbm in runs:
        wave = vectors[f"v({p}if)"] - vectors[f"v({p}tif)"]
        found.append((level_dbm, levels(time, wave), abs(tone(time, wave, IF1)) / (emf / 4)))
    level_dbm, level, gain = found[1]
    show(f"{name}_stack_gain_db", 20 * np.log10(gain))
    mid = {"lower": iip3_dbm(level_dbm, level["if1"], level["lower"]),
           "upper": iip3_dbm(level_dbm, level["if2"], level["upper"])}
    setting = min(mid, key=mid.get)
    show(f"{name}_stack_iip3_dbm", mid[setting])
    show(f"{name}_stack_im3_slope", im3_slope([t for t, _, _ in found], [lv[setting] for _, lv, _ in found]))
    _, vectors, time, _, _ = runs[1]
    running = tone(time, vectors[f"v(x{p}p.t1)"] - vectors[f"v(x{p}p.lo1)"], F1) / \
        tone(time, vectors[f"v(x{p}p.rfp)"] - vectors[f"v(x{p}p.lo1)"], F1)
    show(f"{name}_division_lo_on", abs(running))

# cap_mixer
found = []
for label, vectors, time, emf, level_dbm in runs:
    wave = vectors["v(ifp)"] - vectors["v(ifn)"]
    found.append((level_dbm, levels(time, wave)))
level_dbm, level = found[1]
_, vectors, time, emf, _ = runs[1]
wave = vectors["v(ifp)"] - vectors["v(ifn)"]
if_amp = abs(tone(time, wave, IF1))
rf_pins = abs(tone(time, vectors["v(rfp)"] - vectors["v(rfn)"], F1))
show("mixer_gain_db", 20 * np.log10(if_amp / (emf / 2)))
show("mixer_gain_pins_db", 20 * np.log10(if_amp / rf_pins))
mid = {"lower": iip3_dbm(level_dbm, level["if1"], level["lower"]), "upper": iip3_dbm(level_dbm, level["if2"], level["upper"])}
for product, value in mid.items():
    show(f"mixer_iip3_{product}_dbm", value)
show("mixer_iip3_dbm", min(mid.values()))
slopes = {product: im3_slope([t for t, _ in found], [lv[product] for _, lv in found]) for product in PRODUCTS}
for product, value in slopes.items():
    show(f"mixer_im3_slope_{product}", value)
setting = min(mid, key=mid.get)
show("mixer_im3_slope", slopes[setting])
# the intercept also as the RF pair's own voltage in 100 ohm: the input is not
# matched, so the pins carry nearly the whole EMF, not half
show("mixer_iip3_pins_dbm", min(mid.values()) + 20 * np.log10(rf_pins / (emf / 2)))
# balance: LO at the RF pair and LO and RF at the IF pair, dBm in 100 ohm
show("mixer_lo_at_rf_dbm", float(dbm(abs(tone(time, vectors["v(rfp)"] - vectors["v(rfn)"], FLO)), 100.0)))
show("mixer_lo_at_if_dbm", float(dbm(abs(tone(time, wave, FLO)), 100.0)))
show("mixer_rf_at_if_dbm", float(dbm(abs(tone(time, wave, F1)), 100.0)))
show("mixer_sum_at_if_dbm", float(dbm(abs(tone(time, wave, F1 + FLO)), 100.0)))
# LO power taken from both sources
grid = np.linspace(START, STOP, 200001)
taken = 0.0
for pin, source in (("lop", "lep"), ("lon", "len")):
    current = (vectors[f"v({source})"] - vectors[f"v({pin})"]) / 50
    taken += float(np.mean(np.interp(grid, time, vectors[f"v({pin})"] * current)))
show("mixer_lo_taken_mw", 1e3 * taken)

# ratings with the LO running, both runs, the whole of each
netlist = read_deck(run / "run.sp")
devices = thin_devices(netlist, "xmix")
worst = max((worst_terminal(vectors, devices, np.ones_like(time, dtype=bool))
             for _, vectors, time, _, _ in runs), key=lambda found: found[0])
show("mixer_lv_max_v", worst[0])
print(f"# mixer_lv_max_v is |v{worst[2]}| of {worst[1]}")
show("mixer_lv_count", len(devices))
# source and drain to bulk: the ends' junctions, forward below 0 V
ends = {net for device in devices for net in (device.nets[0], device.nets[2])}
bulks = {device.nets[3] for device in devices}
if bulks != {"0"}:
    raise MeasureError(f"cap_mixer's sg13_lv bulks are not all on ground: {sorted(bulks)}")
show("mixer_lv_sd_max_v", max(float(np.max(voltage(v, net))) for _, v, _, _, _ in runs for net in ends))
show("mixer_lv_sd_min_v", min(float(np.min(voltage(v, net))) for _, v, _, _, _ in runs for net in ends))
npn = [device for device in netlist.devices if device.kind == "npn13g2" and device.path.startswith("xmix.")]
show("mixer_npn_count", len(npn))
if npn:
    raise MeasureError("cap_mixer holds npn13G2, whose Vce this bench does not read")
print("# cap_mixer has no npn13G2: no Vce to read")
# the base-collector pair's Vce (its emitters are on its bases)
bc = [device for device in netlist.devices if device.kind == "npn13g2" and device.path.startswith("xbp.")]
if len(bc) != 4:
    raise MeasureError(f"{len(bc)} npn13G2 in the base-collector pair, not 4")
show("bc_vce_max_v", max(float(np.max(voltage(v, d.nets[0]) - voltage(v, d.nets[2]))) for _, v, _, _, _ in runs for d in bc))

require_cubic(slopes[setting])
