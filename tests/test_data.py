import pytest

from measure import MeasureError
from measure.data import run_record


def test_a_run_record_gives_its_command_date_and_commit(tmp_path):
    (tmp_path / "command.txt").write_text("command: signoff sim x ac --corner tt\n"
                                          "date: 2026-12-21 22:12 UTC\ncommit: d2c8481\n")
    assert run_record(tmp_path) == {"command": "signoff sim x ac --corner tt",
                                    "date": "2026-12-21 22:12 UTC", "commit": "d2c8481"}


def test_a_missing_or_short_run_record_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        run_record(tmp_path)
    (tmp_path / "command.txt").write_text("command: signoff sim x ac\ndate 2026-12-21\n")
    with pytest.raises(MeasureError, match="no date"):
        run_record(tmp_path)
