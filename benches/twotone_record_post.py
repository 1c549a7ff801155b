# ---------------------------------------------------------------------------
# twotone_record_post.py: levels, intercepts, slopes and spectra of the record
# ---------------------------------------------------------------------------
# Usage: python3 benches/twotone_record_post.py circuit|model, in $SIGNOFF_DIR's
# run of twotone_record.sp or twotone_record_model.sp. Writes figures.json and
# spectrum.csv there for records/twotone_record.py, then checks the IM3 slope.
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.netlist import expand, extracted
from measure.tones import available_dbm, iip3_dbm, im3_slope, phasor, require_cubic, spectrum_dbm, two_tone_levels

LOW, HIGH = 29.5e9, 30.5e9
START, STOP, STEP = 2e-9, 6e-9, 0.1e-12      # four whole beats after 2 ns of settling
KEEP = (20e9, 40e9)                          # the spectrum's span kept for the plot
RUNS = (("low", "twotone_record_low.raw"), ("high", "twotone_record_high.raw"))

if len(sys.argv) != 2 or sys.argv[1] not in ("circuit", "model"):
    raise SystemExit("usage: twotone_record_post.py circuit|model")
side = sys.argv[1]
run = Path(os.environ["SIGNOFF_DIR"])

figures = {"side": side, "window_s": [START, STOP], "step_s": STEP,
           "corner": {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("corner", "vdd", "temp", "vlo")}}
if side == "circuit":
    # the record is of the three drawn blocks' extractions: the netlist that ran must say so
    deck = expand(run / "run.sp")
    core = all(extracted(deck, cell) for cell in ("fe_core", "bias_base_loop", "bias_cascode_loop"))
    figures["core_extracted"] = bool(core)
    show("core_extracted", float(core))
    if not core:
        raise MeasureError("a drawn block ran as its schematic, not as Magic's extraction")

levels, spectra = {}, {}
for name, file in RUNS:
    vectors = read_raw(run / file)
    time, out = vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]
    tone = float(available_dbm(phasor(time, vectors["v(source)"], LOW, START, STOP)))
    found = two_tone_levels(time, out, LOW, HIGH, START, STOP)
    intercepts = {"lower": iip3_dbm(tone, found["f1"], found["lower"]),
                  "upper": iip3_dbm(tone, found["f2"], found["upper"])}
    freq, level = spectrum_dbm(time, out, START, STOP, STEP)
    # the windowed spectrum must read the phasors' levels at the tones and products
    for product, at in (("f1", LOW), ("f2", HIGH), ("lower", 2 * LOW - HIGH), ("upper", 2 * HIGH - LOW)):
        binned = float(level[np.argmin(abs(freq - at))])
        if abs(binned - found[product]) > (0.2 if product in ("f1", "f2") else 1.0):
            raise MeasureError(f"{name}: spectrum reads {binned:.2f} dBm at {at / 1e9:g} GHz, "
                               f"the phasor {found[product]:.2f} dBm")
    keep = (freq >= KEEP[0]) & (freq <= KEEP[1])
    spectra[name] = (freq[keep], level[keep])
    levels[name] = {"tone_dbm": tone, **{f"{key}_dbm": value for key, value in found.items()},
                    "gain_db": found["f1"] - tone, "iip3_lower_dbm": intercepts["lower"],
                    "iip3_upper_dbm": intercepts["upper"], "iip3_dbm": min(intercepts.values())}
    for key, value in levels[name].items():
        show(f"{name}_{key}", value)
figures["levels"] = levels

if not levels["high"]["tone_dbm"] > levels["low"]["tone_dbm"] + 1:
    raise MeasureError("the -35 dBm run is not the louder of the two")
inputs = [levels[name]["tone_dbm"] for name, _ in RUNS]
slopes = {product: im3_slope(inputs, [levels[name][f"{product}_dbm"] for name, _ in RUNS])
          for product in ("lower", "upper")}
setting = "lower" if levels["high"]["iip3_lower_dbm"] <= levels["high"]["iip3_upper_dbm"] else "upper"
figures.update(slopes=slopes, setting_product=setting, iip3_dbm=levels["high"]["iip3_dbm"])
for product, slope in slopes.items():
    show(f"im3_slope_{product}", slope)
show("iip3_dbm", figures["iip3_dbm"])

# both files are written before the check, so a failed slope is recorded with its figures
(run / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
freq = spectra["low"][0]
if not np.array_equal(freq, spectra["high"][0]):
    raise MeasureError("the two runs' spectra differ in frequency")
with open(run / "spectrum.csv", "w") as table:
    table.write(f"# differential output spectrum of the {side}, Hann window over "
                f"{START * 1e9:g} to {STOP * 1e9:g} ns, dBm into 50 ohm; written by benches/twotone_record_post.py\n")
    table.write(f"freq_ghz,tone_{inputs[0]:.2f}_dbm,tone_{inputs[1]:.2f}_dbm\n")
    for row in zip(freq, spectra["low"][1], spectra["high"][1]):
        table.write(f"{row[0] / 1e9:.4f},{row[1]:.3f},{row[2]:.3f}\n")

# the slope of the product that sets the intercept must be the cubic one; the other is printed
show("im3_slope", require_cubic(slopes[setting]))
