# ---------------------------------------------------------------------------
# standby_post.py: off current, on and off times, ratings through en's edges
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure.data import read_raw, show
from measure.netlist import read_deck
from measure.settle import fall_time, settle_band, window_mean
from mos import thin_devices, worst_terminal
from npn13g2 import collector_current, devices, vce

# en falls at 15 us and rises at 25 us; the run ends at 30 us
FALL, RISE, END = 15e-6, 25e-6, 30e-6
ON_FROM, OFF_FROM, FINAL_FROM = 13e-6, 24e-6, 28e-6

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "standby.raw")
netlist = read_deck(run / "run.sp")
time = vectors["time"]
supply = -vectors["i(vsupply)"]

# mode 1 before the fall, mode 2 at the end of the off time
i_on = window_mean(time, supply, ON_FROM, FALL)
i_off = window_mean(time, supply, OFF_FROM, RISE)
show("i_on_ma", 1e3 * i_on)
show("i_off_ua", 1e6 * i_off)
show("v_iref_off_v", window_mean(time, vectors["v(iref)"], OFF_FROM, RISE))
show("off_time_us", 1e6 * fall_time(time, supply, FALL, RISE, 0.01 * i_on))

# turn-on: the supply current within 1 % and each bias within 2 mV of its final value
i_final = window_mean(time, supply, FINAL_FROM, END)
settling = {"supply": settle_band(time, supply, RISE, FINAL_FROM, END, 0.01 * i_final)}
for net in ("vb1", "vcas", "vbb"):
    settling[net] = settle_band(time, vectors[f"v(xdut.xbody.{net})"], RISE, FINAL_FROM, END, 2e-3)
for name, value in settling.items():
    show(f"on_{name}_us", 1e6 * value)
show("on_time_us", 1e6 * max(settling.values()))
show("i_final_ma", 1e3 * i_final)

# Q1 through turn-on
npn = devices(netlist, "xdut")
rising = time >= RISE
show("ic_q1_peak_ma", 1e3 * float(np.max(collector_current(vectors, npn["q1"])[rising])))

# ratings from the fall to the end: off, both edges and the new operating point
edges = time >= FALL
peaks = {name: float(np.max(wave[edges])) for name, wave in vce(vectors, netlist, "xdut").items()}
worst = max(peaks, key=peaks.get)
show("vce_max_v", peaks[worst])
print(f"# vce_max_v is {worst}'s")
show("npn_count", len(peaks))
peak, device, pair = worst_terminal(vectors, thin_devices(netlist, "xdut"), edges)
show("lv_max_v", peak)
print(f"# lv_max_v is |v{pair}| of {device}")
