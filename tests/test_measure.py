import math
import subprocess
from pathlib import Path

import numpy
import pytest

from ebbxt.kit import Thresholds
from ebbxt.measure import MeasureError, capacitance, charge, crossing, delay, require_settled, slew
from ebbxt.raw import read_raw

CORE = Thresholds(
    input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
    slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8,
)
IO = Thresholds(
    input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
    slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9,
)
SKEWED = Thresholds(
    input_rise=0.3, input_fall=0.7, output_rise=0.4, output_fall=0.6,
    slew_lower_rise=0.2, slew_upper_rise=0.7, slew_lower_fall=0.1, slew_upper_fall=0.9,
)

# times in ns
TIME = numpy.linspace(0.0, 10.0, 2001)
FIRST_EDGE = (0.5, 5.0)
SECOND_EDGE = (5.0, 10.0)


def pwl(points, swing):
    times, levels = zip(*points)
    return numpy.interp(TIME, times, numpy.array(levels) * swing)


def input_wave(swing):
    return pwl([(0, 0), (1.0, 0), (1.2, 1), (6.0, 1), (6.6, 0), (10, 0)], swing)


def output_wave(swing):
    return pwl([(0, 1), (1.1, 1), (1.9, 0), (6.2, 0), (7.7, 1), (10, 1)], swing)


def line(cross_at, rising, time=TIME):
    # one volt per ns
    values = numpy.clip(0.5 + (time - cross_at), 0.0, 1.0)
    return values if rising else 1.0 - values


# crossing a level


@pytest.mark.parametrize("rising, expected", [(True, 6.95), (False, 1.5)])
def test_crossing_picks_the_edge_asked_for(rising, expected):
    found = crossing(TIME, output_wave(1.2), 0.6, rising, 0.0, 10.0)
    assert found == pytest.approx(expected, abs=1e-9)


ON_EDGE = numpy.linspace(0.0, 10.0, 1001)
BETWEEN = ON_EDGE + 0.005


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("samples, edge", [
    pytest.param(ON_EDGE, "start", id="sample on start"),
    pytest.param(ON_EDGE, "end", id="sample on end"),
    pytest.param(BETWEEN, "start", id="start between samples"),
    pytest.param(BETWEEN, "end", id="end between samples"),
])
def test_crossing_exactly_at_window_edge(samples, edge, rising):
    start, end = 3.0, 7.0
    at = start if edge == "start" else end
    values = line(at, rising, samples)
    assert crossing(samples, values, 0.5, rising, start, end) == pytest.approx(at, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_before_window_start_fails(rising):
    values = line(3.0 - 0.001, rising)
    with pytest.raises(MeasureError):
        crossing(TIME, values, 0.5, rising, 3.0, 7.0)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_after_window_end_fails(rising):
    values = line(7.0 + 0.001, rising)
    with pytest.raises(MeasureError, match="no (rising|falling) crossing"):
        crossing(TIME, values, 0.5, rising, 3.0, 7.0)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_inside_window_end_between_samples(rising):
    samples = numpy.array([0.0, 2.0, 4.0, 6.0, 8.0])
    values = numpy.interp(samples, [0.0, 4.0, 6.0, 8.0], [0.0, 0.0, 1.0, 1.0])
    values = values if rising else 1.0 - values
    assert crossing(samples, values, 0.5, rising, 3.0, 5.5) == pytest.approx(5.0)


@pytest.mark.parametrize("rising", [True, False])
def test_missing_crossing_fails(rising):
    with pytest.raises(MeasureError, match="no (rising|falling) crossing of 0.6 V"):
        crossing(TIME, output_wave(1.2), 0.6, rising, 2.5, 5.5)
    with pytest.raises(MeasureError, match="no (rising|falling) crossing of 1.3 V"):
        crossing(TIME, output_wave(1.2), 1.3, rising, 0.0, 10.0)


def test_window_after_the_run_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, output_wave(1.2), 0.6, True, 11.0, 12.0)


# settled output check


@pytest.mark.parametrize("offset, settled", [
    (0.0119, True), (-0.0119, True), (0.0121, False), (-0.0121, False),
])
def test_require_settled_at_tolerance(offset, settled):
    values = numpy.full(TIME.shape, 1.2 + offset)
    if settled:
        require_settled(TIME, values, 1.2, 0.012, 5.0, "out")
    else:
        with pytest.raises(MeasureError, match="out is .* not settled at 1.2 V"):
            require_settled(TIME, values, 1.2, 0.012, 5.0, "out")


def test_require_settled_reads_the_time_asked_for():
    wave = output_wave(1.2)
    require_settled(TIME, wave, 0.0, 0.012, 5.0, "out")
    require_settled(TIME, wave, 1.2, 0.012, 10.0, "out")
    with pytest.raises(MeasureError):
        require_settled(TIME, wave, 1.2, 0.012, 5.0, "out")


# delay and slew

LIBRARIES = [
    pytest.param(CORE, 1.2, 0.4, 0.65, 0.9, 0.48, id="core 20/80"),
    pytest.param(IO, 3.3, 0.4, 0.65, 1.2, 0.64, id="io 10/90"),
    pytest.param(SKEWED, 1.2, 0.36, 0.62, 0.75, 0.64, id="skewed"),
]


@pytest.mark.parametrize("thresholds, swing, rise_fall_delay, fall_rise_delay, rise_slew, fall_slew", LIBRARIES)
def test_delay_both_edges(thresholds, swing, rise_fall_delay, fall_rise_delay, rise_slew, fall_slew):
    inputs, outputs = input_wave(swing), output_wave(swing)
    rising_input = delay(TIME, inputs, outputs, swing, swing, True, False, thresholds, *FIRST_EDGE)
    falling_input = delay(TIME, inputs, outputs, swing, swing, False, True, thresholds, *SECOND_EDGE)
    assert rising_input == pytest.approx(rise_fall_delay, abs=1e-9)
    assert falling_input == pytest.approx(fall_rise_delay, abs=1e-9)


@pytest.mark.parametrize("thresholds, swing, rise_fall_delay, fall_rise_delay, rise_slew, fall_slew", LIBRARIES)
def test_slew_both_edges(thresholds, swing, rise_fall_delay, fall_rise_delay, rise_slew, fall_slew):
    outputs = output_wave(swing)
    assert slew(TIME, outputs, swing, False, thresholds, *FIRST_EDGE) == pytest.approx(fall_slew, abs=1e-9)
    assert slew(TIME, outputs, swing, True, thresholds, *SECOND_EDGE) == pytest.approx(rise_slew, abs=1e-9)


@pytest.mark.parametrize("input_swing, output_swing", [(1.2, 3.3), (3.3, 1.2)])
def test_delay_between_supplies_takes_each_pin_at_its_own_swing(input_swing, output_swing):
    # the input crosses 50% of its swing at 0.5 ns, the output 50% of its own at 2.25 ns
    time = numpy.linspace(0.0, 4.0, 4001)
    inputs = numpy.interp(time, [0.0, 1.0], [0.0, input_swing])
    outputs = numpy.interp(time, [1.5, 3.0], [0.0, output_swing])
    found = delay(time, inputs, outputs, input_swing, output_swing, True, True, IO, 0.0, 4.0)
    assert found == pytest.approx(1.75, abs=1e-9)


def test_delay_and_slew_fail_on_the_wrong_edge():
    inputs, outputs = input_wave(1.2), output_wave(1.2)
    with pytest.raises(MeasureError):
        delay(TIME, inputs, outputs, 1.2, 1.2, True, True, CORE, *FIRST_EDGE)
    with pytest.raises(MeasureError):
        delay(TIME, inputs, outputs, 1.2, 1.2, False, False, CORE, *FIRST_EDGE)
    with pytest.raises(MeasureError):
        slew(TIME, outputs, 1.2, True, CORE, *FIRST_EDGE)
    with pytest.raises(MeasureError):
        slew(TIME, outputs, 1.2, False, CORE, *SECOND_EDGE)


# garbled input


def with_nan(values):
    values = numpy.array(values, dtype=float)
    values[len(values) // 2] = numpy.nan
    return values


GARBLED = {
    "nan in waveform": (TIME, with_nan(output_wave(1.2))),
    "nan in time": (with_nan(TIME), output_wave(1.2)),
    "mismatched lengths": (TIME, output_wave(1.2)[:-1]),
    "one point": (TIME[1000:1001], output_wave(1.2)[1000:1001]),
}


def run_crossing(time, values):
    return crossing(time, values, 0.6, False, 0.0, 10.0)


def run_delay(time, values):
    return delay(time, input_wave(1.2)[: len(values)], values, 1.2, 1.2, True, False, CORE, 0.0, 10.0)


def run_slew(time, values):
    return slew(time, values, 1.2, False, CORE, 0.0, 10.0)


def run_settled(time, values):
    return require_settled(time, values, 0.0, 0.012, 5.0, "out")


def run_capacitance(time, values):
    return capacitance(time, -values, 1.2, True, 0.0, 10.0)


MEASURES = {
    "crossing": run_crossing,
    "delay": run_delay,
    "slew": run_slew,
    "require_settled": run_settled,
    "capacitance": run_capacitance,
}
def garbled_cases():
    return [
        pytest.param(function, garble, id=f"{measure}-{garble}")
        for measure, function in MEASURES.items()
        for garble in GARBLED
    ]


@pytest.mark.parametrize("function", MEASURES.values(), ids=MEASURES.keys())
def test_clean_input_measures(function):
    result = function(TIME, output_wave(1.2))
    assert result is None or math.isfinite(result)


@pytest.mark.parametrize("function, garble", garbled_cases())
def test_garbled_input_fails(function, garble):
    time, values = GARBLED[garble]
    with pytest.raises(MeasureError):
        function(time, values)


# charge and capacitance


def test_charge_of_a_current_ramp():
    current = numpy.interp(TIME, [0, 2, 3, 10], [0, 0, 2.0, 2.0])
    assert charge(TIME, current, 0.0, 10.0) == pytest.approx(15.0)
    assert charge(TIME, current, 2.5, 3.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)


PULSE = numpy.interp(TIME, [0, 1, 1.001, 2, 2.001, 10], [0, 0, -1, -1, 0, 0])


@pytest.mark.parametrize("start, end", [(-0.5e-8, 10.0), (0.0, 10.0 + 0.5e-8), (-0.5e-8, 10.0 + 0.5e-8)])
def test_capacitance_window_within_slack(start, end):
    assert capacitance(TIME, PULSE, 2.0, True, start, end) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("start, end", [(-2e-8, 10.0), (0.0, 10.0 + 2e-8)])
def test_capacitance_window_past_the_run_fails(start, end):
    with pytest.raises(MeasureError, match="outside the run"):
        capacitance(TIME, PULSE, 2.0, True, start, end)


@pytest.mark.parametrize("start, end", [(5.0, 5.0), (6.0, 5.0)])
def test_empty_capacitance_window_fails(start, end):
    with pytest.raises(MeasureError, match="is empty"):
        capacitance(TIME, PULSE, 2.0, True, start, end)


@pytest.mark.parametrize("at, settled", [(10.0 + 0.5e-8, True), (10.0 + 2e-8, False)])
def test_settled_check_at_the_end_allows_the_last_digit(at, settled):
    check = lambda: require_settled(TIME, output_wave(1.2), 1.2, 0.012, at, "out")
    if settled:
        check()
    else:
        with pytest.raises(MeasureError, match="outside the run"):
            check()


# ngspice hand calculations


def simulate(folder: Path, netlist: str, stop: str, vectors: str):
    deck = f"""hand calculation
{netlist}
.control
set num_threads=1
tran 1p {stop} 0 5p
write out.raw {vectors}
quit
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    [plot] = read_raw(folder / "out.raw")
    return plot


# rc of 1 ns
RC_NETLIST = """vin in 0 pwl(0 0 1n 0 1.001n 1 11n 1 11.001n 0)
r1 in out 10k
c1 out 0 100f"""


@pytest.fixture
def rc_step(tmp_path):
    plot = simulate(tmp_path, RC_NETLIST, "21n", "v(in) v(out)")
    return plot.time * 1e9, plot["v(in)"], plot["v(out)"]


@pytest.mark.parametrize("rising, window", [(True, (0.0, 11.0)), (False, (11.0, 21.0))])
def test_rc_delay_is_rc_ln2(rc_step, rising, window):
    time, inputs, outputs = rc_step
    found = delay(time, inputs, outputs, 1.0, 1.0, rising, rising, CORE, *window)
    assert found == pytest.approx(math.log(2), rel=0.01)


@pytest.mark.parametrize("rising, window", [(True, (0.0, 11.0)), (False, (11.0, 21.0))])
@pytest.mark.parametrize("thresholds, expected", [(CORE, math.log(4)), (IO, math.log(9))], ids=["20/80", "10/90"])
def test_rc_slew(rc_step, rising, window, thresholds, expected):
    time, _, outputs = rc_step
    assert slew(time, outputs, 1.0, rising, thresholds, *window) == pytest.approx(expected, rel=0.01)


CAPACITOR_NETLIST = """vin in 0 pwl(0 0 1n 0 1.1n 1.2 6n 1.2 6.1n 0)
r1 in pin 10
c1 pin 0 50f"""


@pytest.fixture
def capacitor_step(tmp_path):
    plot = simulate(tmp_path, CAPACITOR_NETLIST, "10n", "v(pin) i(vin)")
    # current in ma
    return plot.time * 1e9, plot["i(vin)"] * 1e3


@pytest.mark.parametrize("rising, window", [(True, (0.0, 6.0)), (False, (6.0, 10.0))])
def test_capacitance_of_50ff(capacitor_step, rising, window):
    time, current = capacitor_step
    assert capacitance(time, current, 1.2, rising, *window) == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("rising, window", [(True, (0.0, 6.0)), (False, (6.0, 10.0))])
def test_capacitance_of_the_wrong_sign_fails(capacitor_step, rising, window):
    time, current = capacitor_step
    with pytest.raises(MeasureError, match="wrong sign"):
        capacitance(time, current, 1.2, not rising, *window)
    with pytest.raises(MeasureError, match="wrong sign"):
        capacitance(time, -current, 1.2, rising, *window)


def test_settled_check_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        require_settled(TIME, output_wave(1.2), 1.2, 0.012, 10.5, "out")


def test_a_two_point_waveform_is_enough():
    assert crossing(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.0]), 0.25, True, 0.0, 1.0) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="fewer than two points"):
        crossing(numpy.array([0.0]), numpy.array([0.0]), 0.25, True, 0.0, 1.0)


def test_a_value_exactly_at_the_tolerance_is_settled():
    values = numpy.full(TIME.shape, 0.5)
    require_settled(TIME, values, 0.0, 0.5, 5.0, "out")
