import numpy as np

from ebbxt.kit import Thresholds


class MeasureError(Exception):
    pass


def crossing(time, values, level, rising: bool, start: float, end: float) -> float:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or hold fewer than two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    inside = np.flatnonzero((time >= start) & (time <= end))
    if inside.size == 0:
        raise MeasureError(f"no time point between {start:.4g} and {end:.4g} s")
    first = max(inside[0] - 1, 0)
    last = inside[-1]
    before = values[first:last]
    after = values[first + 1 : last + 1]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    hits = hits[time[first + hits + 1] >= start]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V between {start:.4g} and {end:.4g} s")
    i = first + hits[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def require_settled(time, values, level: float, tolerance: float, at: float, name: str):
    value = float(np.interp(at, time, values))
    if abs(value - level) > tolerance:
        raise MeasureError(f"{name} is {value:.4g} V at {at:.4g} s, not settled at {level:.4g} V")


def delay(time, input_wave, output_wave, swing, input_rising, output_rising, thresholds: Thresholds, start, end):
    input_level = swing * (thresholds.input_rise if input_rising else thresholds.input_fall)
    output_level = swing * (thresholds.output_rise if output_rising else thresholds.output_fall)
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
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < end <= time[-1] + slack):
        raise MeasureError(f"window {start:.4g} to {end:.4g} lies outside the run")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.trapezoid(i, t))


def capacitance(time, source_current, swing, rising: bool, start, end) -> float:
    # ngspice gives a source's current flowing into its positive node, so a source that
    # charges its pin reports a negative current
    delivered = -charge(time, source_current, start, end)
    if rising and delivered <= 0 or not rising and delivered >= 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"the {edge} input edge moved charge of the wrong sign ({delivered:.4g} C)")
    return abs(delivered) / swing
