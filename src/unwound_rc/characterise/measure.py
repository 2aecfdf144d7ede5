"""Threshold crossings, delay, slew and charge."""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds as fractions of the swing."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    @classmethod
    def from_header(cls, header):
        return cls(
            header.input_threshold_pct_rise / 100, header.input_threshold_pct_fall / 100,
            header.output_threshold_pct_rise / 100, header.output_threshold_pct_fall / 100,
            header.slew_lower_threshold_pct_rise / 100, header.slew_lower_threshold_pct_fall / 100,
            header.slew_upper_threshold_pct_rise / 100, header.slew_upper_threshold_pct_fall / 100,
            header.slew_derate_from_library)

    def slew_span(self, rising):
        if rising:
            return self.slew_upper_rise - self.slew_lower_rise
        return self.slew_upper_fall - self.slew_lower_fall

    def ramp_duration(self, slew, rising):
        """Full duration of a straight ramp whose table slew is `slew`."""
        return slew * self.slew_derate / self.slew_span(rising)


@dataclass(frozen=True)
class Levels:
    """Output levels of one edge as shares of the swing from the rail it leaves."""
    lower: float
    middle: float
    upper: float

    @property
    def step_span(self):
        """Time between the slew levels of a step into one RC, in time constants."""
        return math.log((1 - self.lower) / (1 - self.upper))


def output_levels(thresholds, rising):
    if rising:
        return Levels(thresholds.slew_lower_rise, thresholds.output_rise, thresholds.slew_upper_rise)
    return Levels(1 - thresholds.slew_upper_fall, 1 - thresholds.output_fall, 1 - thresholds.slew_lower_fall)


def crossing(time, voltage, level, rising, after=None):
    """First time after `after` at which the waveform crosses `level` in the given sense."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and voltage arrays of two points or more")
    start = 0 if after is None else max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    before = voltage[start:-1]
    later = voltage[start + 1:]
    if rising:
        hits = np.nonzero((before < level) & (later >= level))[0]
    else:
        hits = np.nonzero((before > level) & (later <= level))[0]
    # a hit in the interval that holds `after` may still lie before it
    for hit in hits:
        index = start + int(hit)
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        found = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if after is None or found >= after:
            return found
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.6g} V after {after} s")


def delay_and_slew(time, input_voltage, output_voltage, vdd, input_rising, output_rising,
                   thresholds, after=None):
    """Delay from the input's threshold to the output's, and the output's table slew."""
    input_level = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
    input_time = crossing(time, input_voltage, input_level, input_rising, after)

    # output thresholds are fractions of the swing from the low rail
    if output_rising:
        middle = thresholds.output_rise * vdd
        first = thresholds.slew_lower_rise * vdd
        second = thresholds.slew_upper_rise * vdd
    else:
        middle = thresholds.output_fall * vdd
        first = thresholds.slew_upper_fall * vdd
        second = thresholds.slew_lower_fall * vdd
    output_time = crossing(time, output_voltage, middle, output_rising, after)
    first_time = crossing(time, output_voltage, first, output_rising, after)
    second_time = crossing(time, output_voltage, second, output_rising, first_time)

    # the last sample must have reached the far rail, or the run was cut short
    settled = output_voltage[-1] > 0.95 * vdd if output_rising else output_voltage[-1] < 0.05 * vdd
    if not settled:
        raise MeasureError(f"output ends at {output_voltage[-1]:.4g} V, short of the rail")
    slew = (second_time - first_time) / thresholds.slew_derate
    return output_time - input_time, slew


def charge(time, current, start=None, stop=None):
    """Charge delivered by a current waveform between two times (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("current waveform needs matching arrays of two points or more")
    # cut the window at its own ends, between samples where need be
    low = time[0] if start is None else max(float(start), time[0])
    high = time[-1] if stop is None else min(float(stop), time[-1])
    if not high > low:
        raise MeasureError("the charge window holds no time")
    inside = (time > low) & (time < high)
    window_time = np.concatenate(([low], time[inside], [high]))
    window_current = np.concatenate(([np.interp(low, time, current)], current[inside],
                                     [np.interp(high, time, current)]))
    return float(np.trapezoid(window_current, window_time))


# edge progress at which a receiver switches from its first to its second and third part
RECEIVER_SWITCHES = (0.5, 0.8)


def receiver_parts(time, current, start, duration, rising, vdd, switches=RECEIVER_SWITCHES):
    """Capacitances of an input pin over three spans of its own edge's progress.

    The pin is driven by an ideal ramp from start over duration, and current is
    the current of the ramp's source, so charge flows out of it on a rising edge
    and into it on a falling one. Progress runs from 0 to 1 whichever way the
    edge moves. The first part is the charge up to the first switch over its share
    of the swing, the second the charge between the switches, and the third all
    that follows to the end of the waveform, settling included.
    """
    if not duration > 0:
        raise MeasureError(f"ramp duration {duration!r} s is not positive")
    first, second = switches
    if not 0 < first < second < 1:
        raise MeasureError(f"progress switches {switches} do not lie in order inside the edge")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] <= start + duration:
        raise MeasureError("the waveform ends before the ramp does")
    flowing = -1.0 if rising else 1.0
    bounds = (start, start + first * duration, start + second * duration, time[-1])
    spans = (first, second - first, 1 - second)
    parts = []
    for (low, high), span in zip(zip(bounds[:-1], bounds[1:]), spans):
        parts.append(flowing * charge(time, current, low, high) / (span * vdd))
    return tuple(parts)
