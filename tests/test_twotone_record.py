import importlib.util

import pytest

from conftest import CASES, ROOT
from measure import MeasureError

spec = importlib.util.spec_from_file_location("twotone_record", ROOT / "records" / "twotone_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def tt(case):
    return CASES / case / "spec" / "model" / "tt"


def test_model_iip3_is_the_judged_row_at_tt():
    # values.csv holds the row iip3 at two corners; tt's is taken, not slow_cold's or the log's
    value, source = record.model_iip3(tt("model_run"))
    assert value == pytest.approx(-12.5)
    assert "values.csv" in source


def test_model_iip3_from_the_bench_printout():
    value, source = record.model_iip3(tt("model_run_log"))
    assert value == pytest.approx(-13.75)
    assert source.endswith("printed iip3_dbm")


def test_garbled_or_missing_model_run_fails():
    with pytest.raises(MeasureError, match="holds model.iip3_dbm"):
        record.model_iip3(tt("model_run_garbled"))
    with pytest.raises(MeasureError, match="does not exist"):
        record.model_side("tests/cases/no_such_model_run")
    with pytest.raises(MeasureError, match="holds no model.card or enakora.osdi"):
        record.model_side("tests/cases/model_run/spec")
