import pytest

from conftest import CASES
from measure import MeasureError
from measure.netlist import capacitance, defined_cells, extracted, find, flatten, owner, read_deck, without_cells
from measure.noise import net_owner, prefix_owner


def test_nested_deck_flattens_with_ports_bound_and_inner_nets_prefixed():
    netlist = read_deck(CASES / "nested.sp")
    paths = sorted(device.path for device in netlist.devices)
    assert paths == ["rsource", "vsupply", "xdut.xbody.xbias", "xdut.xbody.xcore.cw1", "xdut.xbody.xcore.cw2", "xdut.xbody.xcore.rfloat0", "xdut.xbody.xcore.rx1",
                     "xdut.xbody.xcore.xbalun_xq3", "xdut.xbody.xcore.xlna_xq1", "xdut.xbody.xcore.xlna_xq2",
                     "xdut.xbody.xlb.lcoil", "xdut.xbody.xlb.rloss"]
    q1 = find(netlist, "npn13g2", "xdut.xbody.xcore.xlna.xq1")
    assert q1.nets == ("xdut.xbody.xcore.xlna_cm", "rfin", "0", "0")
    # the continuation line ties both loop ports to one net
    assert find(netlist, "rppd", "xdut.xbody.xbias").nets[2:] == ("xdut.w1", "xdut.w1")
    assert netlist.local("xdut.xbody.xcore", "xdut.xbody.mid") == "c2"
    assert netlist.local("xdut.xbody.xcore", "xdut.xbody.xcore.xbalun_b3") == "xbalun_b3"


def test_a_missing_or_doubled_device_is_an_error():
    netlist = read_deck(CASES / "nested.sp")
    with pytest.raises(MeasureError, match="0 npn13g2"):
        find(netlist, "npn13g2", "xdut.xbody.xcore.xbalun.xq4")
    with pytest.raises(MeasureError, match="no device holds"):
        owner(netlist, "xdut.xbody.xother.r1")


def test_noise_generators_go_to_blocks_by_the_nets_they_touch():
    netlist = read_deck(CASES / "nested.sp")
    outside = prefix_owner({"lna": ["xdut.xbody.xlb."], "bias": ["xdut.xbody.xbias"]})
    block_of = net_owner(netlist, "xdut.xbody.xcore", [("balun", ["xbalun_b3", "out"]), ("lna", ["rfin", "xlna_cm", "c2"])], outside)
    assert block_of("xdut.xbody.xcore.xlna_xq1.qnpn13g2") == "lna"
    assert block_of("xdut.xbody.xcore.xlna_xq2.qnpn13g2") == "lna"
    assert block_of("xdut.xbody.xcore.xbalun_xq3.qnpn13g2") == "balun"
    # a resistor from the LNA's output to the balun's base belongs to the balun
    assert block_of("xdut.xbody.xcore.rx1") == "balun"
    assert block_of("xdut.xbody.xlb.rloss") == "lna"
    # a tie-off touches no marked net; the net one capacitor away marks it
    assert block_of("xdut.xbody.xcore.rfloat0") == "balun"
    assert block_of("xdut.xbody.xbias.nr1") == "bias"
    with pytest.raises(MeasureError, match="touches no net"):
        net_owner(netlist, "xdut.xbody.xcore", [("balun", ["out"])], outside)("xdut.xbody.xcore.xlna_xq1.qnpn13g2")


def test_unknown_elements_and_broken_subcircuits_are_errors():
    with pytest.raises(MeasureError, match="kind not read"):
        flatten("title\nq1 c b e model\n")
    with pytest.raises(MeasureError, match="never closed"):
        flatten("title\n.subckt a x\nr1 x 0 1\n")
    with pytest.raises(MeasureError, match="ports"):
        flatten("title\n.subckt a x y\nr1 x y 1\n.ends\nx1 n a\n")
    with pytest.raises(MeasureError, match="no such deck"):
        read_deck(CASES / "absent.sp")


def test_an_extraction_is_told_from_a_schematic_by_its_heading():
    extraction = "title\n* core, extracted by Magic\n.subckt core a b\ncw1 a b 2f\n.ends\n"
    schematic = "title\n* core\n.subckt core a b\nxc a b cap_cmim w=2u l=2u\n.ends\n"
    assert extracted(extraction, "core")
    assert not extracted(schematic, "core")
    with pytest.raises(MeasureError, match="no definition of other"):
        extracted(schematic, "other")


def test_wiring_on_a_net_adds_every_plain_capacitor_that_touches_it():
    netlist = read_deck(CASES / "nested.sp")
    assert capacitance(netlist, "xdut.xbody.xcore", "xbalun_b3") == pytest.approx(2.1e-15)
    assert capacitance(netlist, "xdut.xbody.xcore", "c2") == 0.0
    with pytest.raises(MeasureError, match="value not read"):
        flatten("title\nc1 a 0 lots\n")


PROJECT = """* cells
.subckt core a b
r1 a b 1k
.ends core
.SUBCKT top a
xc a 0 core
.ends top
.subckt bias a
r2 a 0 2k
.ends bias
"""


def test_given_cells_replace_the_projects_own_definitions():
    assert defined_cells(PROJECT) == ["core", "top", "bias"]
    kept = without_cells(PROJECT, ["core", "BIAS"])
    assert defined_cells(kept) == ["top"]
    assert "r1" not in kept and "r2" not in kept and "xc a 0 core" in kept


def test_a_given_cell_missing_doubled_or_unclosed_is_an_error():
    with pytest.raises(MeasureError, match="exactly once"):
        without_cells(PROJECT, ["core", "quad"])
    with pytest.raises(MeasureError, match="twice"):
        defined_cells(PROJECT + ".subckt core a b\n.ends core\n")
    with pytest.raises(MeasureError, match="never closed"):
        without_cells(PROJECT + ".subckt quad a\nr3 a 0 1\n", ["quad"])
    with pytest.raises(MeasureError, match="closes"):
        without_cells(".subckt core a\nr1 a 0 1\n.ends top\n", ["core"])
