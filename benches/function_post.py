# ---------------------------------------------------------------------------
# function_post.py: 30 GHz gain of the whole circuit in transient
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure.data import read_table, show
from measure.tones import phasor

# two whole 1 ns beats of the 30 GHz tone and the 29 GHz LO, after 1 ns
START, STOP = 1e-9, 3e-9

run = Path(os.environ["SIGNOFF_DIR"])
waves = read_table(run / "function.dat", ["source", "outp", "outn"])
source = phasor(waves["x"], waves["source"], 30e9, START, STOP)
output = phasor(waves["x"], waves["outp"] - waves["outn"], 30e9, START, STOP)
show("gain_db", float(20 * np.log10(abs(output) / (abs(source) / 2))))
