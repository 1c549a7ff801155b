# ---------------------------------------------------------------------------
# npn13g2.py: every npn13G2 of the IP, found in the simulated netlist
# ---------------------------------------------------------------------------
# Paths are under the IP's instance. A drawn block is a flat extraction, so each
# device is looked up in the netlist that ran, and its nets are taken from there.
# The core's devices keep their names in its extraction; the bias blocks' units
# do not, and their drawn dummies (every terminal on ground) appear as well, so
# those are counted rather than named. tests/test_devices.py holds the count to
# the schematic's own.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasureError
from measure.netlist import find

CORE = {
    "q1":        "xbody.xcore.xlna.xq1",
    "q2":        "xbody.xcore.xlna.xq2",
    "q3":        "xbody.xcore.xbalun.xq3",
    "q4":        "xbody.xcore.xbalun.xq4",
    "q5":        "xbody.xcore.xbalun.xq5",
    "q5_ref":    "xbody.xcore.xbalun.xqr",
}

# the bias blocks' npn13G2 in the schematic: Qref; the chain's foot and the tail
# loop's tail
BIAS = {"xbody.xbase": 1, "xbody.xcascode": 2}


def devices(netlist, instance):
    """Every npn13G2 of the IP at INSTANCE, as {name: netlist Device}.

    The core's by their names above, the bias blocks' by their paths under
    INSTANCE. A missing core device, a block with fewer than its schematic's
    count, or an npn13G2 outside the core and the blocks is an error.
    """
    found = {name: find(netlist, "npn13g2", f"{instance}.{path}") for name, path in CORE.items()}
    for block, count in BIAS.items():
        prefix = f"{instance}.{block}."
        units = [device for device in netlist.devices if device.kind == "npn13g2" and device.path.startswith(prefix)]
        if len(units) < count:
            raise MeasureError(f"{len(units)} npn13G2 in {instance}.{block}, where the schematic has {count}")
        found.update({device.path[len(instance) + 1:].replace(".", "_"): device for device in units})
    extra = [device.path for device in netlist.devices if device.kind == "npn13g2"
             and device.path.startswith(instance + ".") and device not in found.values()]
    if extra:
        raise MeasureError(f"npn13G2 not in the core or a bias block: {', '.join(extra)}")
    return found


def by_block(values):
    """VALUES ({device: number}) as figures to print: each core device's own, and
    the greatest of each bias block, whose devices carry no design names."""
    shown = {name: values[name] for name in CORE}
    for block in BIAS:
        prefix = block.replace(".", "_") + "_"
        shown[block.split(".")[-1][1:] + "_max"] = max(value for name, value in values.items()
                                                       if name.startswith(prefix))
    return shown


def voltage(vectors, net):
    if net == "0":
        return 0.0
    name = f"v({net})"
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the run")
    return vectors[name]


def collector_current(vectors, device):
    name = f"i(@q.{device.path}.qnpn13g2[ic])"
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the run")
    return vectors[name]


def vce(vectors, netlist, instance):
    """Each device's collector-emitter voltage, as arrays over the run (a dummy
    with both on ground gives zeros)."""
    shape = next(iter(vectors.values())).shape
    return {name: np.broadcast_to(np.asarray(voltage(vectors, device.nets[0]) - voltage(vectors, device.nets[2]),
                                             dtype=float), shape)
            for name, device in devices(netlist, instance).items()}
