import json
from pathlib import Path

import pytest

from ebbxt import characterise, cli, crosstalk, pairs, routes, routeset, spice, stack, stages
from tests.test_routes import written_cells

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "tests" / "cases" / "ring_sample.toml"
METAL = stack.kit_stack("ihp-sg13g2")
EVERY = ("typ", "slow", "fast")


class Started(Exception):
    pass


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    # stop any ngspice run, because a command that gets past its inputs would start one
    def refuse(*arguments, **keywords):
        raise Started("an ngspice run was started")

    monkeypatch.setattr(spice, "execute_all", refuse)
    monkeypatch.setattr(spice, "execute", refuse)


def ebbxt(capsys, *arguments, root: Path = ROOT) -> tuple[int, str, str]:
    status = cli.main([*arguments, "--project", str(root)])
    output = capsys.readouterr()
    return status, output.out, output.err


def write(path: Path, content) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def network() -> dict:
    return {**routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells()), "route_set": "ring_sample"}


def files_under(tmp_path) -> list[str]:
    return sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())


# garbled inputs of every command


def with_resistance(value) -> dict:
    content = network()
    content["routes"][0]["resistance_ohm"] = value
    return content


NETWORKS = {
    "truncated": (json.dumps(network())[:300], "the route network is not JSON"),
    "list": ("[]", "the route network is not a JSON object"),
    "empty": ("{}", "the route network has no list 'routes'"),
    "no left_out": ({"routes": network()["routes"]}, "the route network has no table 'left_out'"),
    "resistance text": (with_resistance("abc"), "route core_victim: 'resistance_ohm' is 'abc', not a number"),
    "resistance null": (with_resistance(None), "route core_victim: 'resistance_ohm' is None, not a number"),
    "every route left out": (
        {"routes": [], "left_out": {"out_victim": "sg13g2_inv_4 not in this corner's libraries"}},
        "the route network holds no route (out_victim: sg13g2_inv_4 not in this corner's libraries)",
    ),
}


@pytest.mark.parametrize("command", ["simulate", "closed-form"])
@pytest.mark.parametrize("garbled", NETWORKS)
def test_a_garbled_route_network_is_named_with_its_field(tmp_path, capsys, command, garbled):
    content, message = NETWORKS[garbled]
    path = write(tmp_path / "routes" / "typ" / "ring_sample.json", content)
    status, out, err = ebbxt(capsys, command, "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: {path}: {message}")
    assert files_under(tmp_path) == ["routes/typ/ring_sample.json"]


def sign_results() -> dict:
    deltas = {"in_phase": {"rise": {"delta_ps": -5.0}, "fall": {"delta_ps": -5.0}}, "out_of_phase": {"rise": {"delta_ps": 5.0}, "fall": {"delta_ps": 5.0}}}
    return {"victims": {name: json.loads(json.dumps(deltas)) for name in routeset.read(SAMPLE, METAL).routes}, "left_out": {}}


def with_delta(value) -> dict:
    content = sign_results()
    content["victims"]["core_victim"]["in_phase"]["rise"]["delta_ps"] = value
    return content


def with_case(value) -> dict:
    content = sign_results()
    content["victims"]["core_victim"]["in_phase"] = value
    return content


PAIR_RESULTS = {
    "truncated": (json.dumps(sign_results())[:200], "the pair result is not JSON"),
    "list": ("[]", "the pair result is not a JSON object"),
    "empty": ("{}", "the pair result has no table 'victims'"),
    "left_out list": ({"victims": {}, "left_out": []}, "the pair result has no table 'left_out'"),
    "delta text": (with_delta("abc"), "victims/core_victim/in_phase/rise/delta_ps is 'abc', not a number"),
    "delta true": (with_delta(True), "victims/core_victim/in_phase/rise/delta_ps is True, not a number"),
    "case list": (with_case([]), "victims/core_victim/in_phase is not a table"),
}


@pytest.mark.parametrize("garbled", PAIR_RESULTS)
def test_garbled_pair_results_are_named_with_their_field(tmp_path, capsys, garbled):
    content, message = PAIR_RESULTS[garbled]
    path = write(tmp_path / "paths" / "typ" / "ring_sample.json", content)
    status, out, err = ebbxt(capsys, "signs", "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: {path}: {message}")
    assert "sign check passed" not in out


def test_well_formed_pair_results_pass_the_sign_check(tmp_path, capsys):
    write(tmp_path / "paths" / "typ" / "ring_sample.json", sign_results())
    status, out, err = ebbxt(capsys, "signs", "--build", str(tmp_path), "--corners", "typ")
    assert (status, err) == (0, "")
    assert "sign check passed: 36 deltas" in out


@pytest.mark.parametrize(
    "fit, message",
    [
        ({"devices": []}, "the device fit's 'devices' is missing, empty or not a list"),
        ({}, "the device fit's 'devices' is missing, empty or not a list"),
        ({"devices": {}}, "the device fit's 'devices' is missing, empty or not a list"),
        ("{\"devices\": [", "the device fit is not JSON"),
    ],
)
def test_a_fit_without_the_drivers_devices_is_named_by_its_file(tmp_path, capsys, fit, message):
    write(tmp_path / "routes" / "typ" / "ring_sample.json", network())
    path = write(tmp_path / "fit" / "typ.json", fit)
    status, out, err = ebbxt(capsys, "closed-form", "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: {path}") and message in err


def test_a_garbled_stage_file_is_named_by_its_file(tmp_path, capsys):
    write(tmp_path / "routes" / "typ" / "ring_sample.json", network())
    device = {"strong_inversion": {"VT": 0.4, "K": 1e-3, "alpha": 1.3, "lam": 0.1, "Pv": 0.9}, "cell": "sg13g2_inv_4"}
    write(tmp_path / "fit" / "typ.json", {"devices": [{**device, "model": "sg13_lv_nmos"}, {**device, "model": "sg13_lv_pmos"}]})
    path = write(stages.table_path(tmp_path, "typ", "sg13g2_inv_4"), {"stage": []})
    status, out, err = ebbxt(capsys, "closed-form", "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: {path}: sg13g2_inv_4 at typ, stage table: the cell has no stage table")


def check_results() -> tuple[dict, dict]:
    forms, direct = {}, {}
    for case in ("quiet", "in_phase", "out_of_phase"):
        forms[case] = {edge: {"delay_ns": 1.0, "transition_ns": 0.1, "delta_ps": 0.0} for edge in ("rise", "fall")}
        direct[case] = {edge: {"delay_ns": 1.0, "transition_ns": 0.1, "delta_ps": 0.0} for edge in ("rise", "fall")}
    forms["glitch"] = {held: {f"aggressor_{edge}": {"peak_v": 0.1} for edge in ("rise", "fall")} for held in ("victim_low", "victim_high")}
    direct["glitch"] = {held: {f"aggressor_{edge}": 0.1 for edge in ("rise", "fall")} for held in ("victim_low", "victim_high")}
    return {"victims": {"core_victim": forms}}, {"victims": {"core_victim": direct}}


@pytest.mark.parametrize(
    "side, content, message",
    [
        ("closed_form", "{\"victims\"", "the closed-form result is not JSON"),
        ("closed_form", "[]", "the closed-form result is not a JSON object"),
        ("closed_form", "{}", "the closed-form result holds no victims"),
        ("paths", "{}", "the direct pair result holds no victims"),
        ("paths", {"victims": {"core_victim": {"quiet": []}}}, "ring_sample/typ/core_victim/quiet/rise: a figure is missing"),
    ],
)
def test_garbled_results_of_the_closed_form_check_are_named_by_their_files(tmp_path, capsys, side, content, message):
    forms, direct = check_results()
    write(tmp_path / "closed_form" / "typ" / "ring_sample.json", forms)
    write(tmp_path / "paths" / "typ" / "ring_sample.json", direct)
    path = write(tmp_path / side / "typ" / "ring_sample.json", content)
    status, out, err = ebbxt(capsys, "closed-form-check", "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith("ebbxt: ") and str(path) in err and message in err


def test_a_route_set_with_a_byte_order_mark_names_the_mark(tmp_path, capsys):
    path = tmp_path / "bom.toml"
    path.write_bytes(b"\xef\xbb\xbf" + SAMPLE.read_bytes())
    status, out, err = ebbxt(capsys, "routes", str(path), "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: {path}: the file starts with a UTF-8 byte-order mark")


# options


@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
def test_a_job_count_must_be_a_positive_whole_number(capsys, jobs):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["fit", "--project", str(ROOT), f"--jobs={jobs}"])
    assert stopped.value.code == 2
    assert "argument --jobs:" in capsys.readouterr().err


def test_a_positive_job_count_reaches_the_step(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(cli.sweep, "fit_devices", lambda config, build, corners, workers: seen.append(workers) or [])
    assert cli.main(["fit", "--project", str(ROOT), "--build", str(tmp_path), "--jobs", "1"]) == 0
    assert seen == [1]


@pytest.mark.parametrize(
    "arguments, option",
    [
        (["characterise", "--cells", ","], "--cells"),
        (["characterise", "--cells", ""], "--cells"),
        (["characterise", "--corners", ","], "--corners"),
        (["characterise", "--corners", " , "], "--corners"),
        (["fit", "--corners", ""], "--corners"),
        (["routes", "--corners", ","], "--corners"),
        (["simulate", "--corners", ""], "--corners"),
        (["signs", "--corners", ","], "--corners"),
        (["closed-form", "--corners", ""], "--corners"),
        (["closed-form-check", "--corners", ","], "--corners"),
        (["run", "--corners", ""], "--corners"),
    ],
)
def test_an_empty_list_is_refused_rather_than_taken_for_the_defaults(tmp_path, capsys, arguments, option):
    with pytest.raises(SystemExit) as stopped:
        cli.main([*arguments, "--project", str(ROOT), "--build", str(tmp_path)])
    assert stopped.value.code == 2
    assert f"argument {option}: the list is empty" in capsys.readouterr().err


def test_empty_skew_corners_still_mean_none(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(pairs, "simulate", lambda config, name, corners, skew, build, workers: seen.append((corners, skew)) or [])
    assert cli.main(["simulate", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "typ", "--skew-corners", ""]) == 0
    assert seen == [(["typ"], [])]


@pytest.mark.parametrize("command", ["characterise", "fit", "routes", "simulate", "signs", "closed-form", "closed-form-check", "run"])
def test_an_unknown_corner_is_named_with_the_known_ones(tmp_path, capsys, command):
    status, out, err = ebbxt(capsys, command, "--build", str(tmp_path), "--corners", "typ,nokit")
    assert status == 2
    known = "typ, slow, fast" if command == "run" else "typ, slow, fast, subvt"
    assert f"ebbxt: unknown corner 'nokit'; the corners are {known}\n" in err
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("command", ["simulate", "run"])
def test_an_unknown_skew_corner_is_refused_before_any_step(tmp_path, capsys, command):
    status, out, err = ebbxt(capsys, command, "--build", str(tmp_path), "--skew-corners", "typ,nokit")
    assert status == 2
    assert "ebbxt: unknown corner 'nokit'" in err


# a first run


def test_routes_before_characterise_names_the_libraries_and_their_command(tmp_path, capsys):
    status, out, err = ebbxt(capsys, "routes", "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    libraries = f"{tmp_path}/lib/typ/ebbxt_core_typ.lib or {tmp_path}/lib/typ/ebbxt_io_typ.lib"
    assert err.startswith(f"ebbxt: corner typ has no written library {libraries}; run ebbxt characterise first")


@pytest.mark.parametrize(
    "command, missing, writer",
    [
        ("simulate", "routes/typ/ring_sample.json", "routes"),
        ("closed-form", "routes/typ/ring_sample.json", "routes"),
        ("closed-form-check", "closed_form/typ/ring_sample.json", "closed-form"),
    ],
)
def test_a_missing_input_names_the_command_that_writes_it(tmp_path, capsys, command, missing, writer):
    status, out, err = ebbxt(capsys, command, "--build", str(tmp_path), "--corners", "typ")
    assert status == 2
    assert err.startswith(f"ebbxt: no ") and f"{tmp_path / missing}; run ebbxt {writer} first" in err


# outputs of a failed step


def test_a_failed_routes_step_leaves_no_network_and_says_it_wrote_none(monkeypatch, tmp_path, capsys):
    libraries = {"typ": written_cells(), "slow": written_cells(), "fast": written_cells()}
    monkeypatch.setattr(routes, "corner_cells", lambda build, corner: libraries[corner])
    status, out, err = ebbxt(capsys, "routes", "--build", str(tmp_path))
    views = ["cc0.spef", "cc1.spef", "cc2.spef", "json", "sdc", "v"]
    assert files_under(tmp_path) == [f"routes/{corner}/ring_sample.{view}" for corner in sorted(EVERY) for view in views]
    assert out.count("wrote ") == 3 * len(views)

    # slow loses its libraries, so the step fails there after writing typ
    libraries["slow"] = {}
    status, out, err = ebbxt(capsys, "routes", "--build", str(tmp_path), "--corners", "typ,slow")
    assert status == 2 and "corner slow has no written library" in err
    assert "wrote " not in out
    assert files_under(tmp_path) == [f"routes/fast/ring_sample.{view}" for view in views]


def test_a_failed_simulate_step_leaves_no_pair_results(monkeypatch, tmp_path, capsys):
    for corner in EVERY:
        write(tmp_path / "routes" / corner / "ring_sample.json", network())
    failing = set()

    def simulate_corner(config, network, corner, build, name, skew, workers, starts):
        if corner.name in failing:
            raise pairs.PairError(f"at {corner.name}, core_victim did not settle within 64 ns")
        return {"corner": corner.name, "victims": {}}

    monkeypatch.setattr(pairs, "simulate_corner", simulate_corner)
    assert ebbxt(capsys, "simulate", "--build", str(tmp_path), "--corners", "typ,slow")[0] == 0
    assert (tmp_path / "paths" / "slow" / "ring_sample.json").is_file()

    failing.add("slow")
    status, out, err = ebbxt(capsys, "simulate", "--build", str(tmp_path), "--corners", "typ,slow")
    assert status == 2 and "wrote " not in out
    assert list(tmp_path.glob("paths/*/*.json")) == []


def test_a_failed_closed_form_step_leaves_no_result(monkeypatch, tmp_path, capsys):
    for corner in EVERY:
        write(tmp_path / "routes" / corner / "ring_sample.json", network())
    failing = set()

    def corner_forms(config, network_data, corner, build):
        if corner.name in failing:
            raise crosstalk.ClosedFormError(f"no device fit {build / 'fit' / corner.name}.json")
        return {"corner": corner.name, "victims": {}}

    monkeypatch.setattr(crosstalk, "corner_forms", corner_forms)
    assert ebbxt(capsys, "closed-form", "--build", str(tmp_path), "--corners", "typ,slow")[0] == 0
    results = [tmp_path / "closed_form" / corner / "ring_sample.json" for corner in ("typ", "slow")]
    assert all(path.is_file() for path in results)

    failing.add("slow")
    status, out, err = ebbxt(capsys, "closed-form", "--build", str(tmp_path), "--corners", "typ,slow")
    assert status == 2 and "wrote " not in out
    assert not any(path.exists() for path in results)


def test_a_failed_closed_form_check_leaves_no_comparison(tmp_path, capsys):
    # a project whose pending list names no closed-form case
    for name in ("ebbxt.toml", "ebbxt.limits.toml"):
        write(tmp_path / "signoff" / name, (ROOT / "signoff" / name).read_text())
    write(tmp_path / "signoff" / "pending", "plan:closed_form:subthreshold  not built yet\n")
    build = tmp_path / "build"

    forms, direct = check_results()
    for corner in ("typ", "slow"):
        write(build / "closed_form" / corner / "ring_sample.json", forms)
        write(build / "paths" / corner / "ring_sample.json", direct)
    status, out, err = ebbxt(capsys, "closed-form-check", "--build", "build", "--corners", "typ,slow", root=tmp_path)
    checks = [build / "closed_form" / corner / "ring_sample.check.json" for corner in ("typ", "slow")]
    assert status == 0 and all(path.is_file() for path in checks)

    (build / "paths" / "slow" / "ring_sample.json").unlink()
    status, out, err = ebbxt(capsys, "closed-form-check", "--build", "build", "--corners", "typ,slow", root=tmp_path)
    assert status == 2 and "no direct pair result" in err
    assert not any(path.exists() for path in checks)


def test_a_failed_fit_leaves_no_fit_of_its_corners(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "execute_all", lambda runs, kit, label, workers: ({}, {run.name: f"run {run.name} failed" for run in runs}))
    kept = write(tmp_path / "fit" / "fast.json", {"devices": []})
    for corner in ("typ", "slow"):
        write(tmp_path / "fit" / f"{corner}.json", {"devices": []})
    status, out, err = ebbxt(capsys, "fit", "--build", str(tmp_path), "--corners", "typ,slow")
    assert status == 2 and "device sweeps failed" in err
    assert files_under(tmp_path) == ["fit/fast.json"] and kept.is_file()


def test_a_failed_characterise_step_leaves_no_library_or_stage_file_of_its_cells(monkeypatch, tmp_path, capsys):
    old = [
        characterise.library_path(tmp_path, "sg13g2_stdcell", "typ"),
        tmp_path / "lib" / "typ" / "characterisation.json",
        stages.table_path(tmp_path, "typ", "sg13g2_inv_4"),
    ]
    other = [
        characterise.library_path(tmp_path, "sg13g2_io", "typ"),
        characterise.library_path(tmp_path, "sg13g2_stdcell", "slow"),
        stages.table_path(tmp_path, "typ", "sg13g2_inv_8"),
    ]
    for path in old + other:
        write(path, "from an earlier run")

    # the libraries are written, then the stage runs fail
    def write_libraries(config, targets, build):
        return [write(characterise.library_path(build, "sg13g2_stdcell", "typ"), "library (ebbxt_core_typ) { }")]

    def write_tables(config, targets, build, workers):
        raise stages.StageError("stage runs failed: run sg13g2_inv_4/typ/transition_0 failed")

    monkeypatch.setattr(characterise, "characterise", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_libraries", write_libraries)
    monkeypatch.setattr(stages, "write_tables", write_tables)
    status, out, err = ebbxt(capsys, "characterise", "--build", str(tmp_path), "--cells", "sg13g2_inv_4", "--corners", "typ")
    assert status == 2 and "stage runs failed" in err
    assert "wrote " not in out
    assert not any(path.exists() for path in old)
    assert all(path.is_file() for path in other)
