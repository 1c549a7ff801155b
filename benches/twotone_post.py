# ---------------------------------------------------------------------------
# twotone_post.py: low-level intercept and its slope, peak Vce under stress
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.netlist import read_deck
from measure.tones import available_dbm, iip3_dbm, im3_slope, phasor, require_cubic, two_tone_levels
from npn13g2 import by_block, vce

LOW, HIGH = 29.5e9, 30.5e9
START, STOP = 0.5e-9, 2.5e-9

run = Path(os.environ["SIGNOFF_DIR"])


def tones(vectors, source, outp, outn):
    """Available input per tone, read from the EMF, and the output levels of tones and products."""
    time = vectors["time"]
    tone = float(available_dbm(phasor(time, vectors[source], LOW, START, STOP)))
    levels = two_tone_levels(time, vectors[outp] - vectors[outn], LOW, HIGH, START, STOP)
    return tone, levels


def intercepts(tone, levels):
    """Each product's intercept: lower (2 f1 - f2) and upper (2 f2 - f1)."""
    return {"lower": iip3_dbm(tone, levels["f1"], levels["lower"]), "upper": iip3_dbm(tone, levels["f2"], levels["upper"])}


# collector stress at -25 dBm
stress = read_raw(run / "twotone_stress.raw")
netlist = read_deck(run / "run.sp")
peaks = {}
for copy, instance in (("static", "xdut"), ("switching", "xsw")):
    for device, wave in vce(stress, netlist, instance).items():
        peaks[(copy, device)] = float(np.max(wave))
    show(f"vce_{copy}_max_v", max(value for (name, _), value in peaks.items() if name == copy))
both = {device: max(peaks[("static", device)], peaks[("switching", device)]) for _, device in peaks}
for device, value in by_block(both).items():
    show(f"vce_{device}_peak_v", value)
show("vce_max_v", max(peaks.values()))
show("npn_count", len(peaks) // 2)

# -25 dBm is past the IM3 onset: printed for the record, not the intercept
tone, levels = tones(stress, "v(source)", "v(outp)", "v(outn)")
show("tone_stress_dbm", tone)
show("iip3_stress_dbm", min(intercepts(tone, levels).values()))

# intercept from the -44 and -41 dBm runs, the lower of the two products
quiet = read_raw(run / "twotone_low.raw")
runs = [tones(quiet, f"v(source{copy})", f"v(outp{copy})", f"v(outn{copy})") for copy in ("", "_sw")]
if not runs[1][0] > runs[0][0] + 1:
    raise MeasureError(f"the intercept run ({runs[1][0]:.2f} dBm) is not the louder of the two")
for name, (tone, levels) in zip(("low", "mid"), runs):
    show(f"tone_{name}_dbm", tone)
    show(f"gain_{name}_db", levels["f1"] - tone)
show("iip3_low_dbm", min(intercepts(*runs[0]).values()))
mid = intercepts(*runs[1])
for product, value in mid.items():
    show(f"iip3_{product}_dbm", value)
show("iip3_dbm", min(mid.values()))

# The slope is checked on the product that sets the intercept. The other one
# can sit in a partial null between the LNA's and the balun's IM3 (2.3 at
# slow_hot, 4 dB above), and is printed only.
inputs = [tone for tone, _ in runs]
slopes = {product: im3_slope(inputs, [levels[product] for _, levels in runs]) for product in ("lower", "upper")}
for product, slope in slopes.items():
    show(f"im3_slope_{product}", slope)
setting = min(mid, key=mid.get)
show("im3_slope", slopes[setting])
require_cubic(slopes[setting])
