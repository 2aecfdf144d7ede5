"""Thevenin driver from Liberty tables.

The effective-capacitance method of "Performance computation for precharacterized
CMOS gates with RC loads" (Dartu, Menezes and Pileggi): a saturated ramp behind a
resistance, fitted so that it reproduces the arc's tables when it drives Ceff alone.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

from . import kit, modal
from .characterise.measure import Levels, Thresholds, output_levels
from .liberty import LibertyError, read_library

LN2 = math.log(2.0)
# Rd is held so that the step response into Ceff uses at most this share of the table slew
RD_SHARE = 0.9
# least driver resistance, where the delay table does not rise with load
RD_FLOOR = 1.0
# ideal ramp driver: a resistance this small stands in for none
RAMP_RESISTANCE = 1e-3
SLOPE_STEP = 1e-3
FIT_TOLERANCE = 1e-9

OWN_LIBRARIES = Path(__file__).resolve().parents[2] / "lib"

TABLE_NAMES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
SENSES = ("positive_unate", "negative_unate", "non_unate")


class DriverError(Exception):
    pass


@dataclass
class LibertyInUse:
    path: Path
    kind: str            # "own" or "kit"
    library: object
    thresholds: Thresholds

    @property
    def label(self):
        return f"{self.kind} Liberty {self.path}"


def open_liberty(path, kind):
    library = read_library(path)
    return LibertyInUse(Path(path), kind, library, Thresholds.from_header(library.header))


def own_liberty_path(corner_name):
    """The committed own Liberty of a corner, found from the package so that any working folder serves."""
    name = kit.corner(corner_name).name
    return OWN_LIBRARIES / name / f"unwound_sg13g2_{name}.lib"


def own_liberty(corner_name):
    return open_liberty(own_liberty_path(corner_name), "own")


@dataclass
class Arc:
    """One timing arc of a cell, with the units and thresholds of its library."""
    liberty: LibertyInUse
    cell: object
    timing: object

    @property
    def name(self):
        return f"{self.cell.name} {self.timing.related_pin} to {self.timing.pin}"

    @property
    def thresholds(self):
        return self.liberty.thresholds

    @property
    def max_capacitance(self):
        limit = self.cell.pin(self.timing.pin).max_capacitance
        return None if limit is None else limit * self.liberty.library.header.capacitance_unit

    def output_rising(self, input_rising):
        sense = self.timing.timing_sense
        if sense == "positive_unate":
            return input_rising
        if sense == "negative_unate":
            return not input_rising
        raise DriverError(f"{self.name}: timing_sense {sense} gives no output edge of its own")

    def tables(self, output_rising):
        delay_name, slew_name = TABLE_NAMES[output_rising]
        missing = [name for name in (delay_name, slew_name) if name not in self.timing.tables]
        if missing:
            raise DriverError(f"{self.name}: no {' or '.join(missing)} table")
        return self.timing.tables[delay_name], self.timing.tables[slew_name]

    def lookup(self, table, slew, load):
        header = self.liberty.library.header
        named = {"input_net_transition": slew / header.time_unit,
                 "total_output_net_capacitance": load / header.capacitance_unit}
        try:
            value = table.lookup(**{name: named[name] for name in table.variables})
        except KeyError as error:
            raise DriverError(f"{self.name}: table variable {error} is not input slew or load") from None
        return value * header.time_unit

    def point(self, output_rising, slew, load):
        """Table delay and slew in seconds at an input slew and a load in seconds and farads."""
        delay_table, slew_table = self.tables(output_rising)
        return self.lookup(delay_table, slew, load), self.lookup(slew_table, slew, load)

    def delay_slope(self, output_rising, slew, load):
        """Slope of the delay table against load, in ohms, by a central difference."""
        delay_table, _ = self.tables(output_rising)
        step = SLOPE_STEP * load
        return (self.lookup(delay_table, slew, load + step)
                - self.lookup(delay_table, slew, load - step)) / (2 * step)


def select_arc(liberty, cell_name, pin, related_pin, timing_type="combinational", timing_sense=None,
               when=None):
    """The arc of a cell by pin, related pin, timing type, sense and condition."""
    try:
        cell = liberty.library.cell(cell_name)
        timing = cell.arc(pin, related_pin, timing_type, when)
    except LibertyError as error:
        raise DriverError(str(error)) from None
    if timing_sense is not None and timing.timing_sense != timing_sense:
        raise DriverError(f"{cell_name} {related_pin} to {pin}: timing_sense is {timing.timing_sense}, "
                          f"not {timing_sense}")
    if timing.timing_sense not in SENSES:
        raise DriverError(f"{cell_name} {related_pin} to {pin}: timing_sense {timing.timing_sense!r} is not known")
    return Arc(liberty, cell, timing)


# single-pole ramp response

def ramp_crossing(level, tau, duration):
    """Time after the ramp's start at which a ramp of one volt behind tau reaches level.

    Inside the ramp, x - tau (1 - exp(-x / tau)) = level duration, solved by the
    principal branch of Lambert's W. After it, the tail is a plain exponential.
    """
    if tau == 0:
        return level * duration
    if duration == 0:
        return -tau * math.log1p(-level)
    ratio = duration / tau
    at_end = 1 - (-math.expm1(-ratio)) / ratio
    if at_end >= level:
        shifted = level * ratio + 1
        return tau * (shifted + float(lambertw(-math.exp(-shifted)).real))
    # 1 - exp(-x / tau) (exp(ratio) - 1) / ratio = level
    grown = ratio + math.log(-math.expm1(-ratio))
    return -tau * (math.log((1 - level) * ratio) - grown)


def ramp_response(t, tau, duration):
    """The same response at times t after the ramp's start."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if tau == 0:
        return np.minimum(t / duration, 1.0) if duration > 0 else (t >= 0) * 1.0
    rate = 1 / tau
    if duration == 0:
        return rate * modal.step_response(rate, t)
    later = np.maximum(t - duration, 0.0)
    return rate * (modal.ramp_response(rate, t) - modal.ramp_response(rate, later)) / duration


@dataclass
class Thevenin:
    """A saturated ramp that starts at start and lasts duration, behind resistance, all in SI units."""
    resistance: float
    start: float
    duration: float
    limited: bool
    ceff: float
    delay: float
    slew: float


def span_time(levels, tau, duration):
    return ramp_crossing(levels.upper, tau, duration) - ramp_crossing(levels.lower, tau, duration)


def fit_ramp(levels, resistance, ceff, delay, span):
    """Start and duration of the ramp behind resistance into ceff that give delay and span."""
    tau = resistance * ceff
    shortest = span_time(levels, tau, 0.0)
    if not shortest < span:
        raise DriverError(f"no ramp gives {span * 1e12:.4g} ps between the slew levels behind "
                          f"{resistance:.4g} ohm into {ceff * 1e15:.4g} fF, whose step alone takes "
                          f"{shortest * 1e12:.4g} ps")

    # bracket the duration: a ramp at least this long spans more than enough
    high = span / (levels.upper - levels.lower)
    while span_time(levels, tau, high) < span:
        high *= 2
    duration = brentq(lambda value: span_time(levels, tau, value) - span, 0.0, high,
                      xtol=FIT_TOLERANCE * span, rtol=1e-12, maxiter=200)
    if not duration > 0:
        raise DriverError(f"ramp fit gave a duration of {duration!r} s")
    return delay - ramp_crossing(levels.middle, tau, duration), duration


def thevenin(arc, output_rising, slew, ceff):
    """The Thevenin driver of an arc at an input slew and Ceff, with Rd limited where needed."""
    if not (math.isfinite(ceff) and ceff > 0):
        raise DriverError(f"{arc.name}: Ceff {ceff!r} F is not positive")
    levels = output_levels(arc.thresholds, output_rising)
    delay, table_slew = arc.point(output_rising, slew, ceff)
    span = table_slew * arc.thresholds.slew_derate
    if not span > 0:
        raise DriverError(f"{arc.name}: table slew {table_slew * 1e12:.4g} ps at "
                          f"{slew * 1e12:.4g} ps and {ceff * 1e15:.4g} fF is not positive")
    resistance = max(LN2 * arc.delay_slope(output_rising, slew, ceff), RD_FLOOR)
    limited = False
    if levels.step_span * resistance * ceff > RD_SHARE * span:
        resistance = RD_SHARE * span / (levels.step_span * ceff)
        limited = True
    start, duration = fit_ramp(levels, resistance, ceff, delay, span)
    return Thevenin(resistance, start, duration, limited, ceff, delay, table_slew)


def ramp_driver(arc, output_rising, slew, ceff):
    """The table's delay and slew at Ceff as a ramp at the driver pin."""
    levels = output_levels(arc.thresholds, output_rising)
    delay, table_slew = arc.point(output_rising, slew, ceff)
    duration = table_slew * arc.thresholds.slew_derate / (levels.upper - levels.lower)
    if not duration > 0:
        raise DriverError(f"{arc.name}: table slew {table_slew * 1e12:.4g} ps is not positive")
    return Thevenin(RAMP_RESISTANCE, delay - levels.middle * duration, duration, False, ceff, delay, table_slew)
