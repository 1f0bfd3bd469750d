import json
from pathlib import Path

import pytest

from ebbxt import routeset, stack
from ebbxt.routeset import RouteSetError

CASES = Path(__file__).parent / "cases"
BY_KIND = {
    "core": {"driver": "sg13g2_inv_4", "end": "sg13g2_buf_1", "input_transition": 0.0966},
    "out": {"driver": "sg13g2_inv_4", "end": "sg13g2_IOPadOut4mA", "input_transition": 0.0966, "board_load": 5.0},
    "in": {"driver": "sg13g2_IOPadIn", "end": "sg13g2_buf_1", "pad_ramp": 0.12},
}


@pytest.fixture(scope="module")
def metals():
    return stack.kit_stack("ihp-sg13g2")


def table(header: str, values: dict) -> str:
    # a value of None leaves the key out
    lines = [f"[[{header}]]"]
    for key, value in values.items():
        if value is not None:
            lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def route(name: str, kind: str = "core", **changes) -> str:
    values = {"name": name, "kind": kind, **BY_KIND[kind], "layer": "Metal3", "width": 0.2, "length": 300.0}
    return table("route", {**values, **changes})


def pair(first: str, second: str, **changes) -> str:
    return table("pair", {"routes": [first, second], "spacing": 0.21, "length": 300.0, **changes})


def write(tmp_path, *tables) -> Path:
    path = tmp_path / "ring.toml"
    path.write_text("\n".join(tables))
    return path


def read(tmp_path, metals, *tables) -> routeset.RouteSet:
    return routeset.read(write(tmp_path, *tables), metals)


def refused(tmp_path, metals, *tables, match: str) -> str:
    with pytest.raises(RouteSetError, match=match) as error:
        read(tmp_path, metals, *tables)
    assert "ring.toml" in str(error.value)
    return str(error.value)


def line_of(path: Path, text: str, occurrence: int = 1) -> int:
    numbers = [i for i, line in enumerate(path.read_text().splitlines(), start=1) if line == text]
    return numbers[occurrence - 1]


def test_the_sample_reads(metals):
    sample = routeset.read(CASES / "ring_sample.toml", metals)
    assert sample.name == "ring_sample"

    # group the routes into coupled cases
    cases = []
    for name in sample.routes:
        group = {name} | {other for other, _ in sample.neighbours(name)}
        joined = [case for case in cases if case & group]
        cases = [case for case in cases if not case & group] + [group.union(*joined)]
    assert len(cases) == 4

    assert [other for other, _ in sample.neighbours("bus_middle")] == ["bus_left", "bus_right"]
    assert all(len(sample.neighbours(name)) == 1 for name in sample.routes if name != "bus_middle")
    [(other, first)] = sample.neighbours("core_victim")
    [(back, second)] = sample.neighbours("core_aggressor")
    assert (other, back) == ("core_aggressor", "core_victim") and first is second
    assert sample.routes["in_victim"].pad_ramp == 0.12 and sample.routes["in_victim"].input_transition is None
    assert sample.routes["out_victim"].board_load == 5.0


@pytest.mark.parametrize("width, passes", [(0.2, True), (0.1999, False)])
def test_width_against_the_layer_minimum(tmp_path, metals, width, passes):
    tables = (route("a", width=width),)
    if passes:
        assert read(tmp_path, metals, *tables).routes["a"].width == width
    else:
        refused(tmp_path, metals, *tables, match="width = 0.1999 um is below the Metal3 minimum of 0.2")


@pytest.mark.parametrize("spacing, passes", [(0.21, True), (0.2099, False)])
def test_spacing_against_the_layer_minimum(tmp_path, metals, spacing, passes):
    tables = (route("a"), route("b"), pair("a", "b", spacing=spacing))
    if passes:
        assert read(tmp_path, metals, *tables).pairs[0].spacing == spacing
    else:
        refused(tmp_path, metals, *tables, match="spacing = 0.2099 um is below the Metal3 minimum of 0.21")


@pytest.mark.parametrize("length, passes", [(0.0, False), (-300.0, False), (0.001, True)])
def test_route_length_must_be_positive(tmp_path, metals, length, passes):
    tables = (route("a", length=length),)
    if passes:
        assert read(tmp_path, metals, *tables).routes["a"].length == length
    else:
        refused(tmp_path, metals, *tables, match="length = .* um is not positive")


@pytest.mark.parametrize(
    "tables, key",
    [
        ((route("a", width=-0.2),), "width"),
        ((route("a", input_transition=0.0),), "input_transition"),
        ((route("a", "out", board_load=0),), "board_load"),
        ((route("a"), route("b"), pair("a", "b", spacing=0.0)), "spacing"),
        ((route("a"), route("b"), pair("a", "b", length=-1.0)), "length"),
    ],
)
def test_zero_or_negative_numbers_fail(tmp_path, metals, tables, key):
    refused(tmp_path, metals, *tables, match=f"{key} = .* is not positive")


@pytest.mark.parametrize("length, passes", [(300.0, True), (300.001, False)])
def test_run_together_length_against_the_shorter_route(tmp_path, metals, length, passes):
    tables = (route("a", length=500.0), route("b", length=300.0), pair("a", "b", length=length))
    if passes:
        assert read(tmp_path, metals, *tables).pairs[0].length == 300.0
    else:
        refused(tmp_path, metals, *tables, match="length = 300.001 um is longer than route 'b'")


def test_a_route_takes_two_pairs_but_not_a_third(tmp_path, metals):
    routes = [route(name) for name in "abcd"]
    two = read(tmp_path, metals, *routes, pair("a", "b"), pair("b", "c"))
    assert [other for other, _ in two.neighbours("b")] == ["a", "c"]
    message = refused(tmp_path, metals, *routes, pair("a", "b"), pair("b", "c"), pair("d", "b"), match="third pair")
    assert "'b'" in message


@pytest.mark.parametrize("ramp, passes", [(0.12, True), (0.13, False)])
def test_pad_ramp_is_the_first_kit_index(tmp_path, metals, ramp, passes):
    tables = (route("a", "in", pad_ramp=ramp),)
    if passes:
        assert read(tmp_path, metals, *tables).routes["a"].pad_ramp == 0.12
    else:
        refused(tmp_path, metals, *tables, match="pad_ramp = 0.13 ns is not 0.12 ns.*negative")


@pytest.mark.parametrize("second", [("a", "b"), ("b", "a")])
def test_a_pair_given_twice_fails_in_either_order(tmp_path, metals, second):
    refused(tmp_path, metals, route("a"), route("b"), pair("a", "b"), pair(*second), match="same two routes")


@pytest.mark.parametrize(
    "tables, match",
    [
        ((route("a", colour="red"),), "unknown key 'colour'"),
        ((route("a"), route("b"), pair("a", "b", gap=0.21)), "unknown key 'gap'"),
        (('corner = "typ"\n', route("a")), "unknown key 'corner'"),
        ((route("a", layer=None),), "no key 'layer'"),
        ((route("a", "out", board_load=None),), "out routes need the key 'board_load'"),
        ((route("a", "in", pad_ramp=None),), "in routes need the key 'pad_ramp'"),
        ((route("a"), route("b"), pair("a", "b", spacing=None)), "no key 'spacing'"),
        ((route("a", width="0.2"),), "width = '0.2' is a string, not a number"),
        ((route("a", length=True),), "length = True is a boolean"),
        ((route("a", driver=4),), "driver = 4 is a number, not a string"),
        ((route("a"), route("b"), pair("a", "b", routes="a b")), "routes = 'a b' is a string, not an array"),
        ((route("a"), route("b"), pair("a", "b", routes=["a"])), "must name two routes"),
        ((route("a").replace('"core"', '"bidir"'),), "kind = 'bidir' is not out, in or core"),
        ((route("a", "in", input_transition=0.0966),), "input_transition does not apply to in routes"),
        ((route("a", board_load=5.0),), "board_load does not apply to core routes"),
        ((route("a", driver="nokit_inv_1"),), "driver = 'nokit_inv_1' is not a cell of the ihp-sg13g2 kit"),
        ((route("a", end="sg13g2_buf_3"),), "end = 'sg13g2_buf_3' is not a cell of the ihp-sg13g2 kit"),
        ((route("a", driver="sg13g2_buf_1"),), "driver = 'sg13g2_buf_1' is no core driver"),
        ((route("a", end="sg13g2_nand2_1"),), "end = 'sg13g2_nand2_1' is no core receiver"),
        ((route("a", "out", end="sg13g2_IOPadIn"),), "end = 'sg13g2_IOPadIn' is no output pad"),
        ((route("a", "in", driver="sg13g2_inv_4"),), "driver = 'sg13g2_inv_4' is no input pad"),
        ((route("a", layer="Metal9"),), "layer: .*'Metal9' is not a routing layer"),
        ((route("a", layer="Via1"),), "layer: .*'Via1' is not a routing layer"),
        ((route("a"), route("a")), "name 'a' is given twice"),
        ((route("a"), pair("a", "a")), "pairs 'a' with itself"),
        ((route("a"), pair("a", "b")), "names 'b', which is no route"),
        ((route("a"), route("b", layer="Metal2"), pair("a", "b")), "two layers"),
    ],
)
def test_refusals(tmp_path, metals, tables, match):
    refused(tmp_path, metals, *tables, match=match)


def test_messages_name_the_line(tmp_path, metals):
    path = write(tmp_path, route("a"), route("b", width=0.1999))
    with pytest.raises(RouteSetError) as error:
        routeset.read(path, metals)
    assert str(error.value).startswith(f"{path}:{line_of(path, 'width = 0.1999')}: route 'b': width")

    # missing key
    path = write(tmp_path, route("a"), route("b", "out", board_load=None))
    with pytest.raises(RouteSetError) as error:
        routeset.read(path, metals)
    assert str(error.value).startswith(f"{path}:{line_of(path, '[[route]]', 2)}: route 'b'")

    routes = [route(name) for name in "abcd"]
    path = write(tmp_path, *routes, pair("a", "b"), pair("b", "c"), pair("b", "d"))
    with pytest.raises(RouteSetError) as error:
        routeset.read(path, metals)
    line = line_of(path, 'routes = ["b", "d"]')
    assert str(error.value).startswith(f"{path}:{line}: pair 3")


def test_a_missing_file_fails(tmp_path, metals):
    with pytest.raises(RouteSetError, match="no such route set file"):
        routeset.read(tmp_path / "absent.toml", metals)


def test_garbled_toml_names_its_line(metals):
    with pytest.raises(RouteSetError, match=r"garbled.toml: .*at line 3"):
        routeset.read(CASES / "routesets" / "garbled.toml", metals)


@pytest.mark.parametrize(
    "name, match",
    [
        ("route_not_table.toml", r"route_not_table.toml:2: route entry 1 must be a \[\[route\]\] table, not a string"),
        ("route_single_table.toml", r"route_single_table.toml:2: route must be an array"),
    ],
)
def test_a_route_that_is_no_table_fails(metals, name, match):
    with pytest.raises(RouteSetError, match=match):
        routeset.read(CASES / "routesets" / name, metals)


def inline(name: str, **changes) -> str:
    values = {"name": name, "kind": "core", **BY_KIND["core"], "layer": "Metal3", "width": 0.2, "length": 300.0, **changes}
    return "{" + ", ".join(f"{key} = {json.dumps(value)}" for key, value in values.items()) + "}"


def test_a_set_of_inline_tables_reads_and_a_refusal_names_its_array(tmp_path, metals):
    pair_line = 'pair = [{routes = ["a", "b"], spacing = 0.21, length = 300.0}]'
    found = read(tmp_path, metals, f"route = [\n  {inline('a')},\n  {inline('b')},\n]\n{pair_line}\n")
    assert list(found.routes) == ["a", "b"] and found.pairs[0].spacing == 0.21

    # no [[route]] header gives the entry's line, so the message names the line of the array
    path = write(tmp_path, f"route = [\n  {inline('a')},\n  {inline('b', width=0.1999)},\n]\n{pair_line}\n")
    with pytest.raises(RouteSetError) as error:
        routeset.read(path, metals)
    assert str(error.value) == f"{path}:1: route 'b': width = 0.1999 um is below the Metal3 minimum of 0.2 um"
