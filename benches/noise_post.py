# ---------------------------------------------------------------------------
# noise_post.py: noise figure and block shares from the noise bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure.data import read_raw, read_table, show
from measure.netlist import capacitance, expand, extracted, flatten
from measure.noise import (BOLTZMANN, T0, block_shares, device_totals, net_owner, noise_figure_db,
                           prefix_owner, worst_nf_db)

# The drawn core is one flat cell, so its devices go to the balun or the LNA by
# the nets that they touch, as the core names them; everything else by its path.
CORE = "xdut.xbody.xcore"
CORE_NETS = [
    ("balun", ["xbalun_b3", "xbalun_b4", "xbalun_c3", "xbalun_c4", "xbalun_e5", "xbalun_er",
               "tail", "itail", "degp", "degn", "llp", "lln", "outp", "outn"]),
    ("lna", ["rfin", "lb_in", "b1", "e1", "c2", "vb1", "vcas", "xlna_cm"]),
]
OUTSIDE = prefix_owner({
    "lna": ["xdut.xbody.xlb.", "xdut.xbody.xle.", "xdut.xbody.xlc."],
    "balun": ["xdut.xbody.xllp.", "xdut.xbody.xlln.", "xdut.xbody.xldp.", "xdut.xbody.xldn."],
    "quad": ["xquad.", "rlo_p", "rlo_n"],
    "bias": ["xdut.xbody.xbase.", "xdut.xbody.xcascode.", "xref.", "xen."],
})

run = Path(os.environ["SIGNOFF_DIR"])
deck = expand(run / "run.sp")
netlist = flatten(deck)
block_of = net_owner(netlist, CORE, CORE_NETS, OUTSIDE)

# which core ran, and the wiring on the tail against its budget
show("core_extracted", float(extracted(deck, "fe_core")))
show("bias_extracted", float(extracted(deck, "bias_base_loop") and extracted(deck, "bias_cascode_loop")))
show("tail_wire_ff", 1e15 * capacitance(netlist, CORE, "tail"))

band = read_table(run / "noise_band.dat", ["inoise", "onoise"])
show("nf_db", worst_nf_db(band["x"], band["inoise"], 27.5e9, 32.5e9))
show("nf_30g_db", float(noise_figure_db(np.interp(30e9, band["x"], band["inoise"]))))

spot = read_raw(run / "noise_spot.raw")
source = float(np.sqrt(4 * BOLTZMANN * T0 * 50) * spot["onoise_spectrum"][0] / spot["inoise_spectrum"][0])
shares = block_shares(device_totals(spot), block_of, ["lna", "balun", "quad", "bias"], source)
for block, share in shares.items():
    show(f"noise_{block}_pct", share)
