# ---------------------------------------------------------------------------
# stability_post.py: k, mu and kick ringing from the stability bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasureError
from measure.data import extreme, read_table, show
from measure.kick import ring_ratio
from measure.mixedmode import common, differential, mu, rollett_k

PORTS = [f"s{row}{column}*" for row in (1, 2, 3) for column in (1, 2, 3)]
NODES = ["outp", "outn", "rfin", "vb1", "vcas", "vbb", "itail", "vcc"]
KICKS = {"rfin": 0.3e-9, "vb1": 2.8e-9, "vcas": 5.3e-9, "vbb": 7.8e-9, "itail": 10.3e-9, "vcc": 12.8e-9}

run = Path(os.environ["SIGNOFF_DIR"])
table = read_table(run / "sparameters.dat", PORTS)
freq = table["x"]
matrix = np.stack([table[name[:-1]] for name in PORTS], axis=1).reshape(-1, 3, 3)
for mode, two_port in (("", differential(matrix)), ("_cm", common(matrix))):
    show(f"k{mode}_min", extreme(freq, rollett_k(two_port), 1e9, 60e9, min, "k"))
    show(f"mu{mode}_min", extreme(freq, mu(two_port), 1e9, 60e9, min, "mu"))

waves = read_table(run / "kick.dat", NODES + ["i_supply"])
time = waves["x"]

# The operating point is a true one only if both copies draw their current: the
# power bench reads 10.9 to 13.2 mA a copy over the five corners. A point that
# ngspice's transient start left short of it (2.9 mA for both, Enakora design
# failures, 9.5) fails here.
supply_ma = -1e3 * float(waves["i_supply"][0])
show("supply_op_ma", supply_ma)
if not 18.0 <= supply_ma <= 30.0:
    raise MeasureError(f"the operating point draws {supply_ma:.2f} mA for the two copies, outside 18 to 30 mA: "
                       "not the circuit's bias")
differential_out, common_out = waves["outp"] - waves["outn"], (waves["outp"] + waves["outn"]) / 2
ratios = {node: ring_ratio(time, [differential_out, common_out, waves[node]], kick) for node, kick in KICKS.items()}
for node, ratio in ratios.items():
    show(f"ring_{node}", ratio)
show("ring_ratio", max(ratios.values()))
