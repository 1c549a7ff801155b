# ---------------------------------------------------------------------------
# cm_power_post.py: mode 3 supply power and device ratings, LO running
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, show
from measure.netlist import find, read_deck
from measure.settle import window_mean
from mos import thin_devices
from npn13g2 import CORE, voltage

# static run settled over its last microsecond; the LO run's kept window holds
# 58 whole LO periods, its first point one 0.5 ps output step in
STATIC_FROM, STATIC_END = 14e-6, 15e-6
RUNNING = (2e-9, 4e-9)
STEP = 0.5e-12
OP_TOLERANCE = 0.01

run = Path(os.environ["SIGNOFF_DIR"])
netlist = read_deck(run / "run.sp")
static = read_raw(run / "cm_power_static.raw")
point = read_raw(run / "cm_power_op.raw")
running = read_raw(run / "cm_power_lo.raw")
if running["time"][0] > RUNNING[0] + STEP * 1.01 or running["time"][-1] < RUNNING[1] - 1e-15:
    raise MeasureError(f"the LO run's kept window does not hold {RUNNING[0]:g} to {RUNNING[1]:g} s")


def supply_power(vectors):
    """Power from vcc and into the iref pin, and the supply current, as waves."""
    supply = -vectors["i(vsupply)"]
    return supply * vectors["v(vcc)"] + vectors["i(v.xref.vpin)"] * vectors["v(iref)"], supply


def difference(vectors, plus, minus):
    return np.asarray(voltage(vectors, plus) - voltage(vectors, minus), dtype=float)


def swing(plus, minus, signed):
    """The greatest of a terminal voltage over the LO window: as run, and with
    its window mean replaced by the operating point's value, the state that the
    mixer's slow bias nodes reach. SIGNED takes the value, else its magnitude."""
    time = running["time"]
    wave = np.broadcast_to(difference(running, plus, minus), time.shape)
    settled = wave - window_mean(time, wave, *RUNNING) + float(np.ravel(difference(point, plus, minus))[0])
    measure = (lambda values: np.max(values)) if signed else (lambda values: np.max(np.abs(values)))
    return float(measure(wave)), float(measure(settled))


def worst(items):
    """(value, label) of the greatest of ITEMS, each (value, label); none is an error."""
    items = list(items)
    if not items:
        raise MeasureError("no device voltage read")
    return max(items, key=lambda item: item[0])


# static power after the ramp, LO off
p_static, i_static = (window_mean(static["time"], wave, STATIC_FROM, STATIC_END) for wave in supply_power(static))
show("p_static_mw", 1e3 * p_static)
show("i_static_ma", 1e3 * i_static)

# the LO run starts from an operating point that must be the settled ramp's
i_point = float(np.ravel(supply_power(point)[1])[0])
show("op_mismatch_pct", 100 * (i_point / i_static - 1))
if abs(i_point / i_static - 1) > OP_TOLERANCE:
    raise MeasureError(f"supply current at the operating point, {1e3 * i_point:.4g} mA, is not within "
                       f"{100 * OP_TOLERANCE:g} % of the settled ramp's {1e3 * i_static:.4g} mA")

# power with the LO running
p_running, i_running = (window_mean(running["time"], wave, *RUNNING) for wave in supply_power(running))
show("p_mw", 1e3 * p_running)
show("i_supply_ma", 1e3 * i_running)
show("p_lo_delta_mw", 1e3 * (p_running - p_static))

# sg13_lv ratings, LO running: the IP's, and the mixer's alone
thin = thin_devices(netlist, "xdut")
pairs = {"gs": (1, 2), "gd": (1, 0), "ds": (0, 2)}
direct, settled = [], []
for device in thin:
    for pair, (plus, minus) in pairs.items():
        as_run, on_point = swing(device.nets[plus], device.nets[minus], signed=False)
        direct.append((as_run, f"|v{pair}| of {device.path}"))
        settled.append((on_point, f"|v{pair}| of {device.path}"))
peak_run, where_run = worst(direct)
peak_settled, where_settled = worst(settled)
show("lv_run_max_v", peak_run)
print(f"# lv_run_max_v is {where_run}, 2 to 4 ns after the LO starts")
show("lv_settled_max_v", peak_settled)
print(f"# lv_settled_max_v is {where_settled}, its swing on the operating point's DC")
show("lv_max_v", max(peak_run, peak_settled))
peak, where = worst((value, label) for value, label in settled if " of xdut.xmix." in label)
show("lv_mixer_max_v", peak)
peak, where = worst((value, label) for value, label in settled if " of xdut.xmix." not in label)
show("lv_bias_max_v", peak)
print(f"# lv_bias_max_v is {where}")

# the mixer's source and drain junctions to the body, which the rating rule
# leaves out, swing with the LO; printed beside the kit's BVDSS, 2.0 V minimum
junctions = []
for device in (item for item in thin if item.path.startswith("xdut.xmix.")):
    for pair, (plus, minus) in {"db": (0, 3), "sb": (2, 3)}.items():
        junctions.append((max(swing(device.nets[plus], device.nets[minus], signed=False)),
                          f"|v{pair}| of {device.path}"))
peak, where = worst(junctions)
show("lv_mixer_body_max_v", peak)
print(f"# lv_mixer_body_max_v is {where}")

# npn13G2 collector-emitter voltage, LO running; the core's devices must be there
for path in CORE.values():
    find(netlist, "npn13g2", f"xdut.{path}")
bipolars = [device for device in netlist.devices if device.kind == "npn13g2" and device.path.startswith("xdut.")]
direct, settled = [], []
for device in bipolars:
    as_run, on_point = swing(device.nets[0], device.nets[2], signed=True)
    direct.append((as_run, device.path))
    settled.append((on_point, device.path))
peak_run, _ = worst(direct)
peak_settled, where = worst(settled)
show("vce_max_v", max(peak_run, peak_settled))
print(f"# vce_max_v is Vce of {where}")
show("npn_count", len(bipolars))
show("lv_count", len(thin))
