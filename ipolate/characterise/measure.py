from dataclasses import dataclass

import numpy as np

SETTLED_FRACTION = 0.02     # of the swing, at the stop time
RAMP_START = 20e-12         # s, quiet time before the input edge


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        return cls(header.input_threshold_pct_rise / 100, header.input_threshold_pct_fall / 100,
                   header.output_threshold_pct_rise / 100, header.output_threshold_pct_fall / 100,
                   header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100,
                   header.slew_lower_threshold_pct_fall / 100, header.slew_upper_threshold_pct_fall / 100,
                   header.slew_derate_from_library)

    def slew_band(self, edge):
        return (self.slew_lower_rise, self.slew_upper_rise) if edge == "rise" else \
               (self.slew_lower_fall, self.slew_upper_fall)

    def delay_level(self, edge, side):
        if side == "input":
            return self.input_rise if edge == "rise" else self.input_fall
        return self.output_rise if edge == "rise" else self.output_fall


@dataclass
class EdgeResult:
    delay: float
    slew: float
    settled: bool


def _crossing(time, voltage, level, rising, start, pick):
    time = np.asarray(time)
    voltage = np.asarray(voltage)
    below = voltage < level
    hits = np.nonzero((below[:-1] & ~below[1:]) if rising else (~below[:-1] & below[1:]))[0]
    hits = hits[time[hits + 1] >= start]
    if hits.size == 0:
        return None
    k = hits[pick]
    return float(time[k] + (level - voltage[k]) * (time[k + 1] - time[k]) / (voltage[k + 1] - voltage[k]))


def crossing(time, voltage, level, rising, start=0.0):
    return _crossing(time, voltage, level, rising, start, 0)


def last_crossing(time, voltage, level, rising, start=0.0):
    return _crossing(time, voltage, level, rising, start, -1)


def window_integral(time, values, start, end):
    """Trapezoidal integral of a sampled waveform from start to end, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (np.isfinite(start) and np.isfinite(end)) or end <= start:
        raise MeasureError(f"integration window {start:g} to {end:g} s is empty or not finite")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"integration window {start:g} to {end:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < end)
    window = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(window, time, values)
    return float(np.trapezoid(samples, window))


def settled(voltage, vdd, edge):
    target = vdd if edge == "rise" else 0.0
    return abs(float(voltage[-1]) - target) <= SETTLED_FRACTION * vdd


def output_slew(time, voltage, vdd, edge, thresholds, start):
    lower, upper = thresholds.slew_band(edge)
    rising = edge == "rise"
    first, second = (lower, upper) if rising else (upper, lower)
    t_first = last_crossing(time, voltage, first * vdd, rising, start)
    t_second = last_crossing(time, voltage, second * vdd, rising, start)
    if t_first is None or t_second is None:
        return None
    return (t_second - t_first) / thresholds.derate


def measure_edge(time, vin, vout, vdd, thresholds, input_edge, output_edge, ramp_start):
    """Delay and slew in seconds. The output search opens at the ramp start, so negative delays stay."""
    t_in = crossing(time, vin, thresholds.delay_level(input_edge, "input") * vdd, input_edge == "rise", ramp_start)
    if t_in is None:
        raise MeasureError(f"input never crosses its {input_edge} threshold")
    if not settled(vout, vdd, output_edge):
        start_rail = 0.0 if output_edge == "rise" else vdd
        if abs(float(np.max(np.abs(np.asarray(vout) - start_rail)))) <= SETTLED_FRACTION * vdd:
            raise MeasureError(f"output never leaves its starting rail for a {output_edge} edge")
        return EdgeResult(float("nan"), float("nan"), False)
    t_out = last_crossing(time, vout, thresholds.delay_level(output_edge, "output") * vdd,
                          output_edge == "rise", ramp_start)
    slew = output_slew(time, vout, vdd, output_edge, thresholds, ramp_start)
    if t_out is None or slew is None:
        raise MeasureError(f"output has no {output_edge} crossing after the ramp start")
    return EdgeResult(t_out - t_in, slew, True)


def waveform_seconds(header):
    """The header's normalized driver waveform as (slews, levels, times), in seconds, or None."""
    waveform = header.driver_waveform
    if waveform is None:
        return None
    unit = header.time_unit
    return ([s * unit for s in waveform.index_1], list(waveform.index_2),
            [[value * unit for value in row] for row in waveform.values])


def ramp(slew, vdd, edge, thresholds, waveform=None, start=0.0):
    """PWL points (time, volts) of the input edge for a table slew in seconds.

    With the library's normalized driver waveform the shape is interpolated at this slew, otherwise it
    is a straight ramp whose slew thresholds are `slew * derate` apart."""
    if waveform is not None:
        slews, levels, times = waveform
        times = np.array(times, dtype=float)
        column = [float(np.interp(slew, slews, times[:, k])) for k in range(len(levels))]
        if slew > slews[-1] or slew < slews[0]:
            scale = slew / slews[-1] if slew > slews[-1] else slew / slews[0]
            edge_row = times[-1] if slew > slews[-1] else times[0]
            column = [float(value) * scale for value in edge_row]
        shape = list(zip(column, levels))
    else:
        lower, upper = thresholds.slew_band(edge)
        full = slew * thresholds.derate / (upper - lower)
        shape = [(0.0, 0.0), (full, 1.0)]
    if edge == "fall":
        shape = [(t, 1.0 - level) for t, level in shape]
    return [(start + t, level * vdd) for t, level in shape]
