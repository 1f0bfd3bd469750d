import numpy as np

from ebbxt.kit import Thresholds


class MeasureError(Exception):
    pass


class NotSettledError(MeasureError):
    pass


def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or hold fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time axis runs backwards")
    return time, values


def crossing(time, values, level, rising: bool, start: float, end: float) -> float:
    time, values = waveform(time, values)
    before, after = values[:-1], values[1:]
    if rising:
        segments = np.flatnonzero((before < level) & (after >= level))
    else:
        segments = np.flatnonzero((before > level) & (after <= level))
    for i in segments:
        if time[i + 1] < start:
            continue
        if time[i] > end:
            break
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        moment = float(time[i] + fraction * (time[i + 1] - time[i]))
        if start <= moment <= end:
            return moment
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4g} V between {start:.4g} and {end:.4g}")


def within_run(time, moment: float) -> float:
    # allow a billionth of the run either side, because a time read back from ngspice in other units
    # can differ from the deck's in the last digit
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= moment <= time[-1] + slack:
        raise MeasureError(f"time {moment:.4g} lies outside the run")
    return min(max(moment, time[0]), time[-1])


def require_settled(time, values, level: float, tolerance: float, at: float, name: str):
    time, values = waveform(time, values)
    at = within_run(time, at)
    value = float(np.interp(at, time, values))
    if abs(value - level) > tolerance:
        raise NotSettledError(f"{name} is {value:.4g} V at {at:.4g}, not settled at {level:.4g} V")


def delay(
    time, input_wave, output_wave, input_swing, output_swing, input_rising, output_rising, thresholds: Thresholds, start, end
):
    input_level = input_swing * (thresholds.input_rise if input_rising else thresholds.input_fall)
    output_level = output_swing * (thresholds.output_rise if output_rising else thresholds.output_fall)
    input_time = crossing(time, input_wave, input_level, input_rising, start, end)
    output_time = crossing(time, output_wave, output_level, output_rising, start, end)
    return output_time - input_time


def slew(time, output_wave, swing, output_rising, thresholds: Thresholds, start, end):
    if output_rising:
        lower = crossing(time, output_wave, swing * thresholds.slew_lower_rise, True, start, end)
        upper = crossing(time, output_wave, swing * thresholds.slew_upper_rise, True, lower, end)
        return upper - lower
    upper = crossing(time, output_wave, swing * thresholds.slew_upper_fall, False, start, end)
    lower = crossing(time, output_wave, swing * thresholds.slew_lower_fall, False, upper, end)
    return lower - upper


def charge(time, current, start, end) -> float:
    time, current = waveform(time, current)
    if not start < end:
        raise MeasureError(f"window {start:.4g} to {end:.4g} is empty")
    start, end = within_run(time, start), within_run(time, end)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.trapezoid(i, t))


def capacitance(time, source_current, swing, rising: bool, start, end) -> float:
    # ngspice gives a source's current from its positive node through the source, so a
    # source that charges its pin reports a negative current
    delivered = -charge(time, source_current, start, end)
    if rising and delivered <= 0 or not rising and delivered >= 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"the {edge} input edge moved charge of the wrong sign ({delivered:.4g})")
    return abs(delivered) / swing
