# ---------------------------------------------------------------------------
# npn13g2.py: every npn13G2 of the IP, found in the simulated netlist
# ---------------------------------------------------------------------------
# Paths are under the IP's instance. A drawn core is a flat extraction, so each
# device is looked up in the netlist that ran, and its nets are taken from there.
# tests/test_devices.py holds this list to the schematic's own count.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.netlist import find

DEVICES = {
    "q1":        "xbody.xcore.xlna.xq1",
    "q2":        "xbody.xcore.xlna.xq2",
    "q3":        "xbody.xcore.xbalun.xq3",
    "q4":        "xbody.xcore.xbalun.xq4",
    "q5":        "xbody.xcore.xbalun.xq5",
    "q5_ref":    "xbody.xcore.xbalun.xqr",
    "qa":        "xbody.xbase.xqa",
    "qb":        "xbody.xbase.xqb",
    "qt":        "xbody.xbase.xqt",
    "qp":        "xbody.xbase.xqp",
    "qx":        "xbody.xbase.xqx",
    "qref":      "xbody.xbase.xqref",
    "qd":        "xbody.xcascode.xqd",
    "qte":       "xbody.xcascode.xqte",
}


def devices(netlist, instance):
    """Each npn13G2 of the IP at INSTANCE, as a netlist Device; a missing one is an error."""
    found = {name: find(netlist, "npn13g2", f"{instance}.{path}") for name, path in DEVICES.items()}
    extra = [device.path for device in netlist.devices if device.kind == "npn13g2"
             and device.path.startswith(instance + ".") and device not in found.values()]
    if extra:
        raise MeasureError(f"npn13G2 not in the list: {', '.join(extra)}")
    return found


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
    """Each device's collector-emitter voltage, as arrays over the run."""
    return {name: voltage(vectors, device.nets[0]) - voltage(vectors, device.nets[2])
            for name, device in devices(netlist, instance).items()}
