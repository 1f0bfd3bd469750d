import math

import pytest

from ebbxt import kit, spice
from ebbxt.kit import Corner
from ebbxt.spice import Run, SpiceError

KIT = "ihp-sg13g2"

# rc of 1 ns
DECK = """rc step
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 10k
{extra}
c1 out 0 100f
.control
{limit}
tran 10p {stop}
{write}
quit
.endc
.end
"""


def deck(stop="5n", limit="", extra="", write="write out.raw v(in) v(out) i(vin)"):
    return DECK.format(stop=stop, limit=limit, extra=extra, write=write)


def run(tmp_path, name, text, stop_time=5e-9):
    return Run(name, tmp_path / name, text, stop_time)


def test_good_run_returns_plots(tmp_path):
    [plot] = spice.execute(run(tmp_path, "good", deck()), KIT)
    assert plot.name == "Transient Analysis"
    assert plot.time[-1] == pytest.approx(5e-9)
    assert plot["v(out)"][-1] == pytest.approx(1 - math.exp(-3.995), rel=0.01)


def test_step_limit_above_the_need_passes(tmp_path):
    [plot] = spice.execute(run(tmp_path, "roomy", deck(limit="stop after 100000")), KIT)
    assert plot.time[-1] == pytest.approx(5e-9)


def test_step_limit_reached_fails(tmp_path):
    early = run(tmp_path, "early", deck(limit="stop after 20"))
    with pytest.raises(SpiceError, match="interrupted") as error:
        spice.execute(early, KIT)
    message = str(error.value)
    assert str(early.folder / "deck.sp") in message
    assert "stop  after 20" in message
    assert "tran simulation interrupted" in message


def test_timestep_too_small_fails(tmp_path):
    strict = run(tmp_path, "strict", deck(extra=".option reltol=1e-14 abstol=1e-30 vntol=1e-30 chgtol=1e-30"))
    with pytest.raises(SpiceError, match="timestep too small") as error:
        spice.execute(strict, KIT)
    assert "tran simulation(s) aborted" in str(error.value)


@pytest.mark.parametrize("extra, log_line", [
    ("q9 a b c nomodel", "could not find a valid modelname"),
    ('.include "nowhere.lib"', "Could not find include file nowhere.lib"),
])
def test_rejected_deck_fails(tmp_path, extra, log_line):
    rejected = run(tmp_path, "rejected", deck(extra=extra))
    with pytest.raises(SpiceError, match="ngspice exited with 1") as error:
        spice.execute(rejected, KIT)
    assert str(rejected.folder / "deck.sp") in str(error.value)
    assert log_line in str(error.value)


def test_run_without_raw_file_fails(tmp_path):
    silent = run(tmp_path, "silent", deck(write=""))
    with pytest.raises(SpiceError, match="out.raw") as error:
        spice.execute(silent, KIT)
    assert str(silent.folder / "deck.sp") in str(error.value)
    assert "ngspice-45 done" in str(error.value)


def test_stale_raw_file_is_not_read(tmp_path):
    good = run(tmp_path, "stale", deck())
    spice.execute(good, KIT)
    good.deck = deck(write="")
    with pytest.raises(SpiceError, match="out.raw"):
        spice.execute(good, KIT)


@pytest.mark.parametrize("stop, message", [("4n", "stopped early"), ("6n", "past the stop time")])
def test_tran_stop_other_than_run_stop_fails(tmp_path, stop, message):
    short = run(tmp_path, "short", deck(stop=stop))
    with pytest.raises(SpiceError, match=message) as error:
        spice.execute(short, KIT)
    assert str(short.folder / "deck.sp") in str(error.value)
    assert "ngspice-45 done" in str(error.value)


def test_execute_all_sorts_results_from_failures(tmp_path, capsys):
    runs = [
        run(tmp_path, "first", deck()),
        run(tmp_path, "early", deck(limit="stop after 20")),
        run(tmp_path, "second", deck(stop="3n"), 3e-9),
    ]
    results, failures = spice.execute_all(runs, KIT, "rc", workers=2)
    assert sorted(results) == ["first", "second"]
    assert list(failures) == ["early"]
    assert "interrupted" in failures["early"]
    assert results["second"][0].time[-1] == pytest.approx(3e-9)
    assert "rc: 3/3 ngspice runs, 1 failed" in capsys.readouterr().err


def test_render_needs_every_value():
    with pytest.raises(SpiceError, match="arc.sp needs a value for"):
        spice.render("arc.sp", cell="sg13g2_inv_1", corner="typ")


def test_render_missing_template_fails():
    with pytest.raises(SpiceError, match="nowhere.sp is missing"):
        spice.render("nowhere.sp")


def test_models_block_unknown_process_fails():
    corner = Corner("xx_1p20V_25C", "xx", 1.2, 25.0)
    with pytest.raises(kit.KitError, match="unknown process 'xx'"):
        spice.models_block(KIT, corner, [])


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")
