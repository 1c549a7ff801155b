import re
import sys

import pytest

from conftest import ROOT
from measure import MeasureError
from measure.netlist import Device, Netlist, find, read_deck

sys.path.insert(0, str(ROOT / "benches"))
from npn13g2 import BIAS, CORE, devices  # noqa: E402


def subcircuits():
    """Each subcircuit of cells/ with the masters of its instances."""
    found, current = {}, None
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current.append([word for word in words[1:] if "=" not in word][-1].lower())
    return found


def count(cells, name, kind):
    return sum(1 if master == kind else count(cells, master, kind) for master in cells.get(name, []))


def test_every_npn13g2_of_the_ip_is_measured():
    cells = subcircuits()
    assert "enakora" in cells
    assert count(cells, "enakora", "npn13g2") == len(CORE) + sum(BIAS.values())
    assert count(cells, "bias_base", "npn13g2") == BIAS["xbody.xbase"]
    assert count(cells, "bias_cascode", "npn13g2") == BIAS["xbody.xcascode"]


def test_the_count_sees_nested_and_repeated_instances():
    cells = {"top": ["mid", "mid", "npn13g2"], "mid": ["npn13g2", "cap_cmim", "npn13g2"]}
    assert count(cells, "top", "npn13g2") == 5


def ip_netlist(tmp_path):
    deck = tmp_path / "ip.sp"
    deck.write_text(f"ip alone\n.include {ROOT / 'cells' / 'enakora.spice'}\nxdut rfin outp outn iref en vcc 0 enakora\n")
    return read_deck(deck)


def test_every_listed_npn13g2_is_found_in_the_schematic(tmp_path):
    found = devices(ip_netlist(tmp_path), "xdut")
    assert len(found) == len(CORE) + sum(BIAS.values())
    assert set(CORE) <= set(found) and "xbody_xbase_xqref" in found and "xbody_xcascode_xqd" in found
    assert found["q1"].nets[:3] == ("xdut.xbody.xcore.xlna.cm", "xdut.xbody.b1", "xdut.xbody.e1")


def test_a_missing_or_unlisted_npn13g2_fails(tmp_path):
    netlist = ip_netlist(tmp_path)
    q4 = find(netlist, "npn13g2", "xdut.xbody.xcore.xbalun.xq4")
    with pytest.raises(MeasureError, match="0 npn13g2 devices at xdut.xbody.xcore.xbalun.xq4"):
        devices(Netlist([device for device in netlist.devices if device != q4], netlist.instances), "xdut")
    extra = Device("xdut.xbody.xcore.xspare", "npn13g2", q4.nets)
    with pytest.raises(MeasureError, match="not in the core or a bias block: xdut.xbody.xcore.xspare"):
        devices(Netlist(netlist.devices + [extra], netlist.instances), "xdut")


def test_a_bias_block_short_of_its_units_fails_and_dummies_count(tmp_path):
    netlist = ip_netlist(tmp_path)
    unit = find(netlist, "npn13g2", "xdut.xbody.xbase.xqref")
    with pytest.raises(MeasureError, match="0 npn13G2 in xdut.xbody.xbase, where the schematic has 1"):
        devices(Netlist([device for device in netlist.devices if device != unit], netlist.instances), "xdut")
    dummy = Device("xdut.xbody.xbase.x900", "npn13g2", ("0", "0", "0", "0"))
    found = devices(Netlist(netlist.devices + [dummy], netlist.instances), "xdut")
    assert found["xbody_xbase_x900"] is dummy and len(found) == len(CORE) + sum(BIAS.values()) + 1
