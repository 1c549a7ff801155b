# ---------------------------------------------------------------------------
# cm_twotone_post.py: mode 3 intercept at the IF, its slope, Vce with the LO
# ---------------------------------------------------------------------------
# The chain's intercept is input-referred: the tone's available power at rfin
# plus half the IF tone's lead over its product. The front end's own intercept
# is read in the same run on the balun's pair, with the mixer as its load.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.netlist import Netlist, read_deck
from measure.tones import available_dbm, dbm, iip3_dbm, im3_slope, phasor, require_cubic
from mos import thin_devices, worst_terminal
from npn13g2 import by_block, devices, voltage

RF_LOW, RF_HIGH, LO = 30.0e9, 30.2e9, 29e9
IF_LOW, IF_HIGH = RF_LOW - LO, RF_HIGH - LO
# whole periods of every tone, product and LO harmonic: 0.2 GHz grid
START, STOP = 1e-9, 6e-9
COPIES = {"low": "", "mid": "_sw"}
INSTANCES = {"": "xdut", "_sw": "xsw"}
# resampling step of every phasor: the IF pair carries the LO's and the sum
# product's residue up to 120 GHz, which phasor's default 64 points a period of
# 0.8 GHz would fold onto the IF bins
STEP = 0.25e-12
# a product must stand this far above the bins one step further out from the
# tones (0.6 and 1.6 GHz at the IF, 29.6 and 30.6 GHz at the balun's pair),
# whatever lies there: the start's skirts, or the numerics' floor
FLOOR_MARGIN_DB = 10

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "cm_twotone.raw")
netlist = read_deck(run / "run.sp")
time = vectors["time"]


def node(copy, net):
    """The vector of NET in COPY: the fixture's copy has top-level names, the second copy the _sw ones."""
    name = f"v({net}{copy})" if net in ("source", "rfin", "ifp", "ifn") else f"v({INSTANCES[copy]}.{net})"
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the run")
    return vectors[name]


def levels(wave, low, high):
    """Levels in dBm (re 50 ohm) of the tones LOW and HIGH, their third-order
    products and the bins beyond the products, over the window."""
    spacing = high - low
    freqs = {"f1": low, "f2": high, "lower": low - spacing, "upper": high + spacing,
             "floor_lower": low - 2 * spacing, "floor_upper": high + 2 * spacing}
    return {name: float(dbm(abs(phasor(time, wave, freq, START, STOP, int(np.ceil(1 / (freq * STEP)))))))
            for name, freq in freqs.items()}


def intercepts(tone, levels):
    """Each product's intercept: lower (2 f1 - f2) and upper (2 f2 - f1)."""
    return {"lower": iip3_dbm(tone, levels["f1"], levels["lower"]),
            "upper": iip3_dbm(tone, levels["f2"], levels["upper"])}


def reading(copy):
    """Available power per tone, and the levels at the IF pair and at the balun's pair."""
    tone = float(available_dbm(phasor(time, node(copy, "source"), RF_LOW, START, STOP)))
    chain = levels(node(copy, "ifp") - node(copy, "ifn"), IF_LOW, IF_HIGH)
    front = levels(node(copy, "outp") - node(copy, "outn"), RF_LOW, RF_HIGH)
    return tone, chain, front


runs = {name: reading(copy) for name, copy in COPIES.items()}
if not runs["mid"][0] > runs["low"][0] + 1:
    raise MeasureError(f"the intercept copy ({runs['mid'][0]:.2f} dBm) is not the louder of the two")
for name, (tone, chain, front) in runs.items():
    show(f"tone_{name}_dbm", tone)
    show(f"gain_{name}_db", chain["f1"] - tone)
    show(f"fe_gain_{name}_db", front["f1"] - tone)

# the chain's intercept from the -41 dBm copy, the lower of the two products
tone, chain, front = runs["mid"]
mid = intercepts(tone, chain)
for product, value in mid.items():
    show(f"iip3_{product}_dbm", value)
show("iip3_low_dbm", min(intercepts(*runs["low"][:2]).values()))
show("iip3_dbm", min(mid.values()))
fe = intercepts(tone, front)
show("fe_iip3_dbm", min(fe.values()))
show("iip3_below_fe_db", min(fe.values()) - min(mid.values()))

# slopes from -44 to -41 dBm; the product that sets the intercept must be cubic
inputs = [runs[name][0] for name in COPIES]
slopes = {product: im3_slope(inputs, [runs[name][1][product] for name in COPIES]) for product in ("lower", "upper")}
for product, slope in slopes.items():
    show(f"im3_slope_{product}", slope)
fe_slopes = {product: im3_slope(inputs, [runs[name][2][product] for name in COPIES]) for product in ("lower", "upper")}
show("fe_im3_slope", fe_slopes[min(fe, key=fe.get)])
setting = min(mid, key=mid.get)
show("im3_slope", slopes[setting])

# each product against the floor beyond it, in the quieter copy, where it is
# lowest; printed for both products, judged on the one that sets the intercept
margins = {}
for where, index in (("if", 1), ("fe", 2)):
    quiet = runs["low"][index]
    for product in ("lower", "upper"):
        margins[(where, product)] = quiet[product] - quiet[f"floor_{product}"]
        show(f"{where}_floor_margin_{product}_db", margins[(where, product)])

# ratings over the whole run, the LO running from t = 0, both copies: every
# npn13G2 of the front end and of the mixer, every sg13_lv device of the IP
everything = np.ones_like(time, dtype=bool)
peaks, lv = {}, []
for copy, instance in INSTANCES.items():
    front_end = Netlist([device for device in netlist.devices if not device.path.startswith(f"{instance}.xmix.")],
                        netlist.instances)
    npn = dict(devices(front_end, instance))
    npn.update({device.path[len(instance) + 1:].replace(".", "_"): device for device in netlist.devices
                if device.kind == "npn13g2" and device.path.startswith(f"{instance}.xmix.")})
    for name, device in npn.items():
        wave = voltage(vectors, device.nets[0]) - voltage(vectors, device.nets[2])
        peak = float(np.max(np.broadcast_to(np.asarray(wave, dtype=float), time.shape)))
        peaks[name] = max(peaks.get(name, peak), peak)
    lv += thin_devices(netlist, instance)
for name, value in by_block(peaks).items():
    show(f"vce_{name}_peak_v", value)
worst = max(peaks, key=peaks.get)
show("vce_max_v", peaks[worst])
print(f"# vce_max_v is {worst}'s")
show("npn_count", len(peaks))
peak, device, pair = worst_terminal(vectors, lv, everything)
show("lv_max_v", peak)
print(f"# lv_max_v is |v{pair}| of {device}")

# last, so that every figure above is printed: the slope and the floor fail the run
for where, product in (("if", setting), ("fe", min(fe, key=fe.get))):
    if margins[(where, product)] < FLOOR_MARGIN_DB:
        raise MeasureError(f"the {where} {product} product stands {margins[(where, product)]:.1f} dB above the "
                           f"floor beyond it, under {FLOOR_MARGIN_DB} dB: it is not resolved")
require_cubic(slopes[setting])
