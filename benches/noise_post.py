# ---------------------------------------------------------------------------
# noise_post.py: noise figure and block shares from the noise bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure.data import read_raw, read_table, show
from measure.noise import BOLTZMANN, T0, block_shares, device_totals, noise_figure_db, worst_nf_db

BLOCKS = {
    "lna": ["xdut.xcore.xlna.", "xdut.xlb.", "xdut.xle.", "xdut.xlc."],
    "balun": ["xdut.xcore.xbalun.", "xdut.xllp.", "xdut.xlln.", "xdut.xldp.", "xdut.xldn."],
    "quad": ["xquad.", "rlo_p", "rlo_n"],
    "bias": ["xdut.xbase.", "xdut.xcascode.", "xref."],
}

run = Path(os.environ["SIGNOFF_DIR"])
band = read_table(run / "noise_band.dat", ["inoise", "onoise"])
show("nf_db", worst_nf_db(band["x"], band["inoise"], 27.5e9, 32.5e9))
show("nf_30g_db", float(noise_figure_db(np.interp(30e9, band["x"], band["inoise"]))))

spot = read_raw(run / "noise_spot.raw")
source = float(np.sqrt(4 * BOLTZMANN * T0 * 50) * spot["onoise_spectrum"][0] / spot["inoise_spectrum"][0])
for block, share in block_shares(device_totals(spot), BLOCKS, source).items():
    show(f"noise_{block}_pct", share)
