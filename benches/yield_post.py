# ---------------------------------------------------------------------------
# yield_post.py: Ic(Q1), the loop outputs' headroom, and whether the bias stalled
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.data import read_raw, show
from measure.netlist import read_deck
from measure.settle import window_mean
from npn13g2 import collector_current, devices

# a stall: Q1 outside 3 to 7.5 mA, or a loop output within 50 mV of a rail
IC_LOW, IC_HIGH, RAIL_BAND = 3e-3, 7.5e-3, 0.05
FINAL_FROM, END = 5e-6, 6e-6

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "yield.raw")
netlist = read_deck(run / "run.sp")
time = vectors["time"]


def final(wave):
    return window_mean(time, wave, FINAL_FROM, END)


ic_q1 = final(collector_current(vectors, devices(netlist, "xdut")["q1"]))
show("ic_q1_ma", 1e3 * ic_q1)
headroom = {}
for loop, block in (("w1", "xbase"), ("g2", "xcascode")):
    output = final(vectors[f"v(xdut.{loop})"])
    rail = final(vectors[f"v(xdut.xbody.{block}.rail)"])
    show(f"{loop}_v", output)
    headroom[loop] = min(output, rail - output)
    show(f"{loop}_headroom_v", headroom[loop])
stalled = not IC_LOW <= ic_q1 <= IC_HIGH or min(headroom.values()) < RAIL_BAND
show("stall", float(stalled))
