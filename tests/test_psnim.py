import importlib.util

import pytest

from conftest import CASES, ROOT
from measure import MeasureError

spec = importlib.util.spec_from_file_location("psnim", ROOT / "doc" / "psnim.py")
psnim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(psnim)

CORE = (CASES / "psnim_core.spice").read_text()


def test_cex_is_the_one_cap_cmim_from_b1_to_e1():
    words, wiring = psnim.find_cex(CORE)
    assert words[:4] == ["x1", "b1", "e1", "cap_cmim"]
    # both wiring capacitors between b1 and e1, in either order, and not the one to ground
    assert wiring == pytest.approx(2.5519e-15, rel=1e-9)


def test_removal_takes_cex_alone():
    words, _ = psnim.find_cex(CORE)
    removed = psnim.without_device(CORE, words)
    assert "\nX1 b1 e1" not in removed
    assert "* removed for the PSNIM comparison: X1 b1 e1 cap_cmim l=3u w=3u" in removed
    assert removed.count("\n") == CORE.count("\n")
    with pytest.raises(MeasureError):
        psnim.find_cex(removed)


def test_two_candidates_fail():
    with pytest.raises(MeasureError):
        psnim.find_cex(CORE.replace("X5 rfin lb_in", "X5 e1 b1"))


def test_missing_core_fails():
    with pytest.raises(MeasureError):
        psnim.find_cex(CORE.replace("fe_core", "other_core"))
