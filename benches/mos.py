# ---------------------------------------------------------------------------
# mos.py: terminal voltages of the IP's thin-oxide MOS devices
# ---------------------------------------------------------------------------
# Devices are found in the netlist that ran, so a drawn block's flat
# extraction is read as its schematic is.
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from npn13g2 import voltage

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")


def thin_devices(netlist, instance):
    """Every sg13_lv device under INSTANCE; finding none is an error."""
    found = [device for device in netlist.devices
             if device.kind in THIN and device.path.startswith(instance + ".")]
    if not found:
        raise MeasureError(f"no sg13_lv device under {instance}")
    return found


def worst_terminal(vectors, devices, window):
    """(greatest |Vgs|, |Vgd| or |Vds| over WINDOW, the device and the pair) of DEVICES."""
    worst = (-1.0, "", "")
    for device in devices:
        drain, gate, source = (voltage(vectors, net) for net in device.nets[:3])
        for pair, wave in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            wave = np.broadcast_to(np.asarray(wave, dtype=float), window.shape)
            peak = float(np.max(np.abs(wave[window])))
            if peak > worst[0]:
                worst = (peak, device.path, pair)
    if worst[0] < 0:
        raise MeasureError("no terminal voltage read")
    return worst
