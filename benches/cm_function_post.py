# ---------------------------------------------------------------------------
# cm_function_post.py: mode 3 conversion gain, LO leakage, ratings with the LO
# ---------------------------------------------------------------------------
# Conversion gain is a voltage gain, as the project's gain rows are: the IF
# pair's differential amplitude at 1 GHz over the source's half-EMF at 30 GHz,
# which is the voltage a matched 50 ohm input would take. The IF pair has no
# external termination: it carries cap_mixer's own high-impedance IF load and
# drives an on-chip IF stage, so no IF power is defined; the noise figure,
# taken at the same pair, holds the load's choice to account.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.netlist import Netlist, read_deck
from measure.tones import available_dbm, dbm, phasor
from mos import thin_devices, worst_terminal
from npn13g2 import by_block, devices, voltage

RF, LO, IF = 30e9, 29e9, 1e9
# the IF common mode settles with the taps' 22.5 kohm and about 100 fF (near
# 3 ns); the differential gain moves by 0.013 dB from the 1-2 ns window to the
# 2-3 ns one at tt, and by 0.05 dB in all to 6 ns (cm_function at tt, 6 ns run)
START, STOP = 2e-9, 3e-9
EARLIER = 1e-9
DRIFT_MAX_DB = 0.05
STEP = 0.25e-12

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "cm_function.raw")
netlist = read_deck(run / "run.sp")
time = vectors["time"]


def fine(wave, freq, start, stop):
    """FREQ's phasor, resampled every 0.25 ps: the IF pair carries the LO's and
    the sum product's residue up to 120 GHz, which phasor's default 64 points
    a period of 1 GHz would fold onto the IF bins."""
    return phasor(time, wave, freq, start, stop, int(np.ceil(1 / (freq * STEP))))


def gain_db(start, stop):
    emf = phasor(time, vectors["v(source)"], RF, start, stop)
    output = fine(vectors["v(ifp)"] - vectors["v(ifn)"], IF, start, stop)
    return float(20 * np.log10(abs(output) / (abs(emf) / 2)))


# levels read from the sources' EMF
show("rf_dbm", float(available_dbm(phasor(time, vectors["v(source)"], RF, START, STOP))))
for side in ("p", "n"):
    show(f"lo_{side}_dbm", float(available_dbm(phasor(time, vectors[f"v(lo_{side})"], LO, START, STOP))))

# conversion gain, and its drift from the window before
gain = gain_db(START, STOP)
drift = gain - gain_db(EARLIER, START)
show("gain_db", gain)
show("gain_drift_db", drift)
if abs(drift) > DRIFT_MAX_DB:
    raise MeasureError(f"the gain moved {drift:.3f} dB between the last two windows: the IF has not settled")

# LO leakage: the 29 GHz power that rfin delivers into the source's 50 ohm;
# lo_rf_pair_dbm is the LO left on the balun's pair (differential, re 50 ohm)
show("lo_leak_dbm", float(dbm(abs(phasor(time, vectors["v(rfin)"], LO, START, STOP)))))
show("lo_rf_pair_dbm", float(dbm(abs(phasor(time, vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"], LO, START, STOP)))))

# ratings over the whole run, the LO running from t = 0: every npn13G2 of the
# front end (found as npn13g2.py finds them) and of the mixer, and every
# sg13_lv device of the IP, the mixer's varactors included
everything = np.ones_like(time, dtype=bool)
front = Netlist([device for device in netlist.devices if not device.path.startswith("xdut.xmix.")],
                netlist.instances)
npn = dict(devices(front, "xdut"))
npn.update({device.path[len("xdut."):].replace(".", "_"): device for device in netlist.devices
            if device.kind == "npn13g2" and device.path.startswith("xdut.xmix.")})
peaks = {name: float(np.max(np.broadcast_to(np.asarray(voltage(vectors, device.nets[0])
                                                        - voltage(vectors, device.nets[2]), dtype=float),
                                            time.shape)))
         for name, device in npn.items()}
for name, value in by_block(peaks).items():
    show(f"vce_{name}_peak_v", value)
worst = max(peaks, key=peaks.get)
show("vce_max_v", peaks[worst])
print(f"# vce_max_v is {worst}'s")
show("npn_count", len(peaks))

peak, device, pair = worst_terminal(vectors, thin_devices(netlist, "xdut"), everything)
show("lv_max_v", peak)
print(f"# lv_max_v is |v{pair}| of {device}")
peak, device, pair = worst_terminal(vectors, thin_devices(netlist, "xdut.xmix"), everything)
show("lv_mixer_max_v", peak)
print(f"# lv_mixer_max_v is |v{pair}| of {device}")
