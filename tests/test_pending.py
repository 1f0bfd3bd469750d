import re
from pathlib import Path

import pytest

from ebbxt import cli, crosstalk, pairs, pending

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
        "closed_form:rin?x/typ/a/in_phase/fall",
        "signs:ring/typ/a/in_phase/fall",
        "ebbxt:liberty:sg13g2_inv_8/typ/present",
        "plan:closed_form:glitch",
    ],
)
def test_rows_of_another_kind_or_route_set_are_not_judged(row):
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, CORNERS, []) == []


def test_stale_rows_come_back_in_the_order_of_the_list():
    entries = {
        "closed_form:ring/typ/c/in_phase/fall": "one",
        "closed_form:ring/typ/a/out_of_phase/fall": "listed",
        "closed_form:ring/*/b/out_of_phase/rise": "two",
    }
    found = pending.stale(entries, "closed_form", "ring", CORNERS, CORNERS, MISSED)
    assert found == ["closed_form:ring/typ/c/in_phase/fall", "closed_form:ring/*/b/out_of_phase/rise"]


# rows written as route-set patterns


@pytest.mark.parametrize(
    "row",
    [
        "closed_form:ring*/typ/c/in_phase/fall",
        "closed_form:rin?/typ/a/in_phase/fall",
        "closed_form:[qr]ing/typ/a/in_phase/fall",
        "closed_form:*/typ/c/in_phase/rise",
        "closed_form:*/*/c/*",
        "closed_form:ring*/*/c/*",
    ],
)
def test_a_route_set_pattern_with_nothing_missed_under_it_is_stale(row):
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, CORNERS, MISSED) == [row]


@pytest.mark.parametrize(
    "row",
    [
        "closed_form:ring*/typ/a/out_of_phase/fall",
        "closed_form:rin?/slow/b/*",
        "closed_form:*/typ/a/out_of_phase/fall",
        "closed_form:*/b/in_phase/rise",
        "closed_form:*",
    ],
)
def test_a_route_set_pattern_with_a_miss_under_it_is_not_stale(row):
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, CORNERS, MISSED) == []


@pytest.mark.parametrize(
    "row",
    [
        "closed_form:ring?*/typ/c/in_phase/fall",
        "closed_form:ring_*/typ/c/in_phase/fall",
        "closed_form:[!r]*/typ/c/in_phase/fall",
        "closed_form:r?/typ/c",
        "closed_form:ring?typ/c/in_phase/fall",
    ],
)
def test_a_route_set_pattern_that_cannot_match_the_route_set_is_left_alone(row):
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, CORNERS, MISSED) == []


@pytest.mark.parametrize(
    "row, checked",
    [
        ("closed_form:ring*/slow/c/in_phase/rise", ["typ", "fast"]),
        ("closed_form:ring*/typ/c/in_phase/fall", ["typ"]),
        ("closed_form:*/typ/c/in_phase/rise", ["typ"]),
        ("closed_form:*", ["typ", "slow"]),
        ("closed_form:rin?/fast/*", ["typ", "slow"]),
    ],
)
def test_a_route_set_pattern_that_reaches_a_corner_not_checked_is_left_alone(row, checked):
    missed = [key for key in MISSED if key.split("/")[1] in checked]
    assert pending.stale({row: "reason"}, "closed_form", "ring", CORNERS, checked, missed) == []


def project_with(tmp_path, text: bytes) -> Path:
    for name in ("ebbxt.toml", "ebbxt.limits.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "signoff" / "pending").write_bytes(text)
    return tmp_path


def closed_form_check(monkeypatch, tmp_path, capsys, rows: list[str]) -> tuple[int, str]:
    # at every corner one miss under in_victim and one claimed case
    compared = []
    for corner in CORNERS:
        compared += [
            {"key": f"ring_sample/{corner}/in_victim/out_of_phase/fall", "case": "out_of_phase", "delta_error_ps": 2.56, "bound_ps": 2.0,
             "closed_delta_ps": 41.77, "direct_delta_ps": 39.2, "claimed": False},
            {"key": f"ring_sample/{corner}/core_victim/in_phase/rise", "case": "in_phase", "delta_error_ps": 0.5, "bound_ps": 2.0,
             "closed_delta_ps": -20.5, "direct_delta_ps": -21.0, "claimed": True},
        ]
    monkeypatch.setattr(crosstalk, "check", lambda *arguments: (compared, []))
    root = project_with(tmp_path, "".join(f"{row}  a reason\n" for row in rows).encode())
    status = cli.main(["closed-form-check", "--project", str(root), "--corners", ",".join(CORNERS)])
    return status, capsys.readouterr().err


def test_a_route_set_pattern_row_is_judged_by_the_closed_form_check(monkeypatch, tmp_path, capsys):
    status, err = closed_form_check(monkeypatch, tmp_path, capsys, ["closed_form:ring_*/*/in_victim/*", "closed_form:ring_*/typ/core_victim/*"])
    assert status == 1
    assert "closed_form:ring_*/typ/core_victim/* is listed in signoff/pending but no case under it misses" in err
    assert "closed_form:ring_*/*/in_victim/* is listed" not in err


def test_a_route_set_pattern_row_of_another_route_set_is_left_to_its_own_check(monkeypatch, tmp_path, capsys):
    status, err = closed_form_check(monkeypatch, tmp_path, capsys, ["closed_form:*/*/in_victim/*", "closed_form:ring_l*/typ/core_victim/*"])
    assert status == 0
    assert "is listed in signoff/pending but" not in err


# garbled rows


@pytest.mark.parametrize(
    "text, line",
    [
        (b"plan:a  one\n\xff\xfe plan:b  two\n", 2),
        (b"plan:a  one\nplan:b  two\n# caf\xe9\n", 3),
        (b"\x80plan:a  one\n", 1),
    ],
)
def test_a_pending_list_that_is_not_utf8_is_refused_with_its_line(tmp_path, text, line):
    project_with(tmp_path, text)
    with pytest.raises(pending.PendingError, match=rf"signoff/pending:{line}: not UTF-8 text"):
        pending.rows(tmp_path)


@pytest.mark.parametrize(
    "row",
    ["signs:ring_sample/[typ/in_victim/*", "closed_form:ring_sample/typ/in_victim[", "closed_form:[!]ring_sample/*", "closed_form:[]ring/*"],
)
def test_a_row_with_an_unbalanced_bracket_is_refused_with_its_line(tmp_path, row):
    project_with(tmp_path, f"plan:a  one\n\n{row}  the reason\n".encode())
    with pytest.raises(pending.PendingError, match=r"signoff/pending:3: row .* has a '\[' that closes no character class"):
        pending.rows(tmp_path)


@pytest.mark.parametrize("row", ["closed_form:ring_sample/[st]*/in_victim/*", "closed_form:ring_sample/[!s]*/*", "closed_form:[]]x/*", "closed_form:ring/a]b"])
def test_a_row_with_closed_character_classes_is_read(tmp_path, row):
    project_with(tmp_path, f"{row}  the reason\n".encode())
    assert pending.rows(tmp_path) == {row: "the reason"}


@pytest.mark.parametrize(
    "text, message",
    [
        (b"signs:ring_sample/typ/in_victim/*  reason\n\xff\n", "signoff/pending:2: not UTF-8 text"),
        (b"signs:ring_sample/[typ/in_victim/*  reason\n", "signoff/pending:1: row 'signs:ring_sample/[typ/in_victim/*' has a '['"),
    ],
)
def test_the_sign_check_refuses_a_garbled_pending_list(monkeypatch, tmp_path, capsys, text, message):
    monkeypatch.setattr(pairs, "sign_check", lambda *arguments: (4, [], []))
    root = project_with(tmp_path, text)
    assert cli.main(["signs", "--project", str(root), "--corners", "typ"]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"ebbxt: {root / 'signoff' / 'pending'}") and message in err
