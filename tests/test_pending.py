import re
from pathlib import Path

import pytest

from ebbxt import pending

ROOT = Path(__file__).parent.parent
# kit median, unseen points, timed paths and the closed-form bounds, under signoff's names and the project's
ACCURACY_GATES = re.compile(r"arcs|reference|median|unseen|bound|path_error|timed_path", re.I)


def test_no_row_names_an_accuracy_gate():
    rows = pending.rows(ROOT)
    assert rows
    gates = [key for key in rows if ACCURACY_GATES.search(key)]
    assert gates == []


@pytest.mark.parametrize("key", ["ebbxt:arcs:sg13g2_inv_4/typ", "ebbxt:reference:typ/plain", "plan:closed_form:bounds", "plan:fit:unseen_error"])
def test_the_gate_pattern_catches_gate_rows(key):
    assert ACCURACY_GATES.search(key)


def test_a_listed_miss_is_named_by_its_row(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("ebbxt:liberty:sg13g2_inv_8/*/present  18% at slow\n")
    rows = pending.rows(tmp_path)
    assert pending.names("ebbxt:liberty:sg13g2_inv_8/slow/present", rows)
    assert not pending.names("ebbxt:liberty:sg13g2_inv_4/slow/present", rows)


def test_garbled_pending_lists_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="no such file"):
        pending.rows(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("plan:fit:sg13_lv_nmos\n")
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.rows(tmp_path)
    (tmp_path / "signoff" / "pending").write_text("plan:a  one\nplan:a  two\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.rows(tmp_path)
