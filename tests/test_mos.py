import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError
from measure.netlist import Device, Netlist

sys.path.insert(0, str(ROOT / "benches"))
from mos import thin_devices, worst_terminal  # noqa: E402

TIME = np.linspace(0, 1e-6, 11)
WINDOW = TIME >= 0.5e-6


def netlist():
    return Netlist([
        Device("xdut.xa", "sg13_lv_nmos", ("xdut.d1", "xdut.g1", "0", "0")),
        Device("xdut.xb", "sg13_lv_pmos", ("xdut.d2", "xdut.g2", "xdut.s2", "xdut.s2")),
        Device("xdut.xc", "sg13_hv_nmos", ("xdut.d3", "0", "0", "0")),
        Device("xquad.xm", "sg13_lv_nmos", ("outp", "lop", "ifp", "0")),
    ], {})


def vectors(vds_a, vgd_b):
    return {
        "v(xdut.d1)": np.full_like(TIME, vds_a), "v(xdut.g1)": np.full_like(TIME, 0.6),
        "v(xdut.d2)": np.full_like(TIME, 0.6 - vgd_b), "v(xdut.g2)": np.full_like(TIME, 0.6),
        "v(xdut.s2)": np.full_like(TIME, 1.0),
    }


def test_thin_devices_are_the_lv_ones_under_the_instance():
    assert [device.path for device in thin_devices(netlist(), "xdut")] == ["xdut.xa", "xdut.xb"]
    with pytest.raises(MeasureError, match="no sg13_lv device under xnone"):
        thin_devices(netlist(), "xnone")


def test_the_worst_terminal_pair_in_either_order():
    devices = thin_devices(netlist(), "xdut")
    assert worst_terminal(vectors(1.3, 0.5), devices, WINDOW) == (pytest.approx(1.3), "xdut.xa", "ds")
    assert worst_terminal(vectors(0.5, -1.25), devices, WINDOW) == (pytest.approx(1.25), "xdut.xb", "gd")


def test_only_the_window_counts_and_a_missing_node_fails():
    devices = thin_devices(netlist(), "xdut")
    waves = vectors(0.5, 0.1)
    waves["v(xdut.d1)"] = np.where(TIME < 0.5e-6, 2.0, 0.5)
    assert worst_terminal(waves, devices, WINDOW)[0] == pytest.approx(0.6)
    del waves["v(xdut.g2)"]
    with pytest.raises(MeasureError, match="no vector v\\(xdut.g2\\)"):
        worst_terminal(waves, devices, WINDOW)
