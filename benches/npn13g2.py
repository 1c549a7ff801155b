# ---------------------------------------------------------------------------
# npn13g2.py: every npn13G2 of the IP, by its nets
# ---------------------------------------------------------------------------
# Nets are as ngspice names them under the IP's instance (xdut), "0" for ground.
# tests/test_devices.py holds this list to the netlist's own count.

DEVICES = {
    "q1":        ("xcore.xlna.cm", "e1"),
    "q2":        ("c2", "xcore.xlna.cm"),
    "q3":        ("xcore.xbalun.c3", "degp"),
    "q4":        ("xcore.xbalun.c4", "degn"),
    "q5":        ("tail", "xcore.xbalun.e5"),
    "q5_ref":    ("itail", "xcore.xbalun.er"),
    "qa":        ("@iref", "0"),
    "qb":        ("xbase.xloop.nref", "0"),
    "qt":        ("xbase.xloop.tail", "xbase.xloop.nte"),
    "qp":        ("vb1", "0"),
    "qx":        ("xbase.xloop.nx", "0"),
    "qref":      ("xbase.xloop.nsense", "0"),
    "qd":        ("xcascode.xloop.nd", "0"),
    "qte":       ("xcascode.xloop.t2", "xcascode.xloop.nte"),
}


def net(instance, name):
    """A device net's vector name in the raw file: inner nets under INSTANCE, '@' for the bench's own."""
    if name == "0":
        return None
    return f"v({name[1:]})" if name.startswith("@") else f"v({instance}.{name})"


def vce(vectors, instance):
    """Each device's collector-emitter voltage, as arrays over the run."""
    found = {}
    for device, (collector, emitter) in DEVICES.items():
        low = net(instance, emitter)
        found[device] = vectors[net(instance, collector)] - (vectors[low] if low else 0.0)
    return found
