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


# stale rows

CORNERS = ["typ", "slow", "fast"]
MISSED = ["closed_form:ring/typ/a/out_of_phase/fall", "closed_form:ring/slow/b/in_phase/rise"]


@pytest.mark.parametrize(
    "row, checked, expected",
    [
        ("closed_form:ring/typ/a/out_of_phase/fall", CORNERS, False),
        ("closed_form:ring/typ/a/in_phase/fall", CORNERS, True),
        ("closed_form:ring/typ/a/in_phase/fall", ["typ"], True),
        ("closed_form:ring/slow/a/in_phase/fall", ["typ", "fast"], False),
        ("closed_form:ring/*/b/in_phase/rise", CORNERS, False),
        ("closed_form:ring/*/c/in_phase/rise", CORNERS, True),
        ("closed_form:ring/*/c/in_phase/rise", ["typ", "slow"], False),
        ("closed_form:ring/*/b/in_phase/rise", ["typ", "fast"], False),
        ("closed_form:ring/*", CORNERS, False),
        ("closed_form:ring/*", ["typ"], False),
        ("closed_form:ring/s*/c/in_phase/rise", ["slow"], True),
        ("closed_form:ring/[st]*/c/in_phase/rise", ["typ", "slow"], True),
        ("closed_form:ring/[!t]*/c/in_phase/rise", ["slow", "fast"], True),
        ("closed_form:ring/[!t]*/c/in_phase/rise", ["slow"], False),
        ("closed_form:ring/ty?/c/in_phase/rise", ["typ"], True),
        ("closed_form:ring/ty?/c/in_phase/rise", ["slow", "fast"], False),
        # the star spans "/", so this row reaches slow although its corner part names no corner
        ("closed_form:ring/*rise", ["typ"], False),
        ("closed_form:ring/*rise", CORNERS, False),
        ("closed_form:ring/*in_phase/fall", CORNERS, True),
        ("closed_form:ring/slow", ["typ"], False),
        ("closed_form:ring/typ", ["typ"], True),
        ("closed_form:ring/subvt/a/in_phase/fall", ["typ"], True),
        ("closed_form:ring", CORNERS, True),
    ],
)
def test_a_row_is_stale_when_no_miss_falls_under_it_and_every_corner_it_reaches_ran(row, checked, expected):
    missed = [key for key in MISSED if key.split("/")[1] in checked]
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, checked, missed) == ([row] if expected else [])


@pytest.mark.parametrize(
    "row",
    [
        "closed_form:other/typ/a/in_phase/fall",
        "closed_form:ringer/typ/a/in_phase/fall",
        "closed_form:ring*/typ/a/in_phase/fall",
        "closed_form:rin?/typ/a/in_phase/fall",
        "closed_form:*",
        "signs:ring/typ/a/in_phase/fall",
        "ebbxt:liberty:sg13g2_inv_8/typ/present",
        "plan:closed_form:glitch",
    ],
)
def test_rows_of_another_kind_or_route_set_or_a_route_set_pattern_are_not_judged(row):
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, CORNERS, []) == []


def test_stale_rows_come_back_in_the_order_of_the_list():
    entries = {
        "closed_form:ring/typ/c/in_phase/fall": "one",
        "closed_form:ring/typ/a/out_of_phase/fall": "listed",
        "closed_form:ring/*/b/out_of_phase/rise": "two",
    }
    found = pending.stale(entries, "closed_form", "ring", CORNERS, CORNERS, MISSED)
    assert found == ["closed_form:ring/typ/c/in_phase/fall", "closed_form:ring/*/b/out_of_phase/rise"]
