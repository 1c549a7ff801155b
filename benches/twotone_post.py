# ---------------------------------------------------------------------------
# twotone_post.py: peak Vce of every npn13G2, and the static-LO intercept
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure.data import read_raw, show
from measure.netlist import read_deck
from measure.tones import two_tone_iip3_dbm
from npn13g2 import vce

TONE_DBM = -25.0
START, STOP = 0.5e-9, 2.5e-9

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "twotone.raw")
netlist = read_deck(run / "run.sp")
peaks = {}
for copy, instance in (("static", "xdut"), ("switching", "xsw")):
    for device, wave in vce(vectors, netlist, instance).items():
        peaks[(copy, device)] = float(np.max(wave))
    show(f"vce_{copy}_max_v", max(value for (name, _), value in peaks.items() if name == copy))
for device in sorted({device for _, device in peaks}):
    show(f"vce_{device}_peak_v", max(peaks[("static", device)], peaks[("switching", device)]))
show("vce_max_v", max(peaks.values()))
show("npn_count", len(peaks) // 2)

output = vectors["v(outp)"] - vectors["v(outn)"]
show("iip3_static_dbm", two_tone_iip3_dbm(vectors["time"], output, 29.5e9, 30.5e9, TONE_DBM, START, STOP))
