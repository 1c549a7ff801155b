import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from antenna import violations  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_counts_each_category_and_keeps_the_clean_ones():
    assert violations(CASES / "antenna_two.lyrdb") == {"Ant.a": 0, "Ant.b_Metal1": 2}


def test_a_missing_or_garbled_report_fails():
    with pytest.raises(SystemExit, match="cannot read"):
        violations(CASES / "antenna_none.lyrdb")
    with pytest.raises(SystemExit, match="cannot read"):
        violations(CASES / "antenna_garbled.lyrdb")
