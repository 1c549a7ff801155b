# ---------------------------------------------------------------------------
# power_post.py: supply power, start-up and operating point
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.settle import settle_time
from measure.netlist import read_deck
from mos import thin_devices, worst_terminal
from npn13g2 import by_block, collector_current, devices, vce, voltage

RAMP_START, FINAL_FROM = 0.0, 14e-6

run = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(run / "power.raw")
netlist = read_deck(run / "run.sp")
npn = devices(netlist, "xdut")
time = vectors["time"]
final = time >= FINAL_FROM
if final.sum() < 2:
    raise MeasureError("the run has no final microsecond")


def settled(wave):
    return float(np.trapezoid(wave[final], time[final]) / (time[final][-1] - time[final][0]))


supply_current = -vectors["i(vsupply)"]
reference = vectors["i(v.xref.vpin)"]
show("p_mw", 1e3 * settled(supply_current * vectors["v(vcc)"] + reference * vectors["v(iref)"]))
show("i_supply_ma", 1e3 * settled(supply_current))
show("settle_us", 1e6 * settle_time(time, supply_current, RAMP_START, FINAL_FROM))

# operating point, per corner
show("iref_delivered_ua", 1e6 * settled(reference))
current = {device: settled(collector_current(vectors, npn[device])) for device in ("q1", "q3", "q4", "q5")}
for device, value in current.items():
    show(f"ic_{device}_ma", 1e3 * value)
show("q3_q4_split_pct", 100 * (current["q3"] / current["q4"] - 1))
q1 = npn["q1"]
show("vbc_q1_v", settled(voltage(vectors, q1.nets[1]) - voltage(vectors, q1.nets[0])))

# the quad's on switch (static LO: lop high), channel held at 0 V by the IF loads
show("vgs_on_v", settled(vectors["v(lop)"] - np.maximum(vectors["v(outp)"], vectors["v(ifp)"])))
show("ron_ohm", 1 / settled(vectors["@n.xquad.xm1.nsg13_lv_nmos[gds]"]))

voltages = {device: settled(wave) for device, wave in vce(vectors, netlist, "xdut").items()}
for device, value in by_block(voltages).items():
    show(f"vce_{device}_v", value)
show("vce_max_v", max(voltages.values()))
show("npn_count", len(voltages))

# thin-oxide ratings at the operating point: the IP's devices, then the quad's
peak, device, pair = worst_terminal(vectors, thin_devices(netlist, "xdut"), final)
show("lv_max_v", peak)
print(f"# lv_max_v is |v{pair}| of {device}")
peak, device, pair = worst_terminal(vectors, thin_devices(netlist, "xquad"), final)
show("lv_quad_max_v", peak)
print(f"# lv_quad_max_v is |v{pair}| of {device}")
