"""Thevenin driver from Liberty tables.

The effective-capacitance method of "Performance computation for precharacterized
CMOS gates with RC loads" (Dartu, Menezes and Pileggi): a saturated ramp behind a
resistance, fitted so that it reproduces the arc's tables when it drives Ceff alone.
"""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

from . import ccs, kit, modal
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
# the related pin's edge and the output's edge that a timing type allows, None for either
TIMING_EDGES = {"rising_edge": (1, None), "falling_edge": (0, None), "clear": (None, 0), "preset": (None, 1)}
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

    def output_rising(self, input_rising, output_rising=None):
        """The output edge of the arc for an input edge, refused where the timing type or sense forbids it.

        A non_unate arc, such as a flip-flop's clock to output, needs the output
        edge named; a unate arc takes it from the input edge, and a named one
        must agree.
        """
        timing_type = self.timing.timing_type
        related_end, output_end = TIMING_EDGES.get(timing_type, (None, None))
        if related_end is not None and input_rising != bool(related_end):
            raise DriverError(f"{self.name}: a {timing_type} arc is timed from a "
                              f"{'rising' if related_end else 'falling'} {self.timing.related_pin}")
        sense = self.timing.timing_sense
        if sense == "positive_unate":
            found = input_rising
        elif sense == "negative_unate":
            found = not input_rising
        elif output_rising is None:
            raise DriverError(f"{self.name}: timing_sense {sense} gives no output edge of its own; "
                              f"name the output edge")
        else:
            found = output_rising
        if output_rising is not None and found != output_rising:
            raise DriverError(f"{self.name}: a {'rising' if input_rising else 'falling'} {self.timing.related_pin} "
                              f"makes {self.timing.pin} {'rise' if found else 'fall'}, not "
                              f"{'rise' if output_rising else 'fall'}")
        if output_end is not None and found != bool(output_end):
            raise DriverError(f"{self.name}: a {timing_type} arc makes {self.timing.pin} "
                              f"{'rise' if output_end else 'fall'} only")
        return found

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


# current-source driver

CURRENT_NAMES = {True: "output_current_rise", False: "output_current_fall"}
# a vector whose charge puts its first point further than this from the rail is refused
START_LIMIT = 0.05
# points of the time grid below the family's first progress level, beside the vectors' own
EARLY_POINTS = 64


def has_currents(arc, output_rising):
    return CURRENT_NAMES[output_rising] in arc.timing.currents


class SlewFamily:
    """The progress tables of one CCS slew: for each load, the time and current at each level.

    Times are after the input's delay-threshold crossing and currents are
    positive in the edge's direction, all in SI units. Below the first level
    the driver blends two loads' vectors at equal time (early).
    """

    def __init__(self, slew, tables, vdd):
        tables = sorted(tables, key=lambda table: table.load)
        self.slew = slew
        self.vdd = vdd
        self.loads = np.array([table.load for table in tables])
        self.levels = ccs.LEVELS
        self.times = np.array([table.times for table in tables])
        self.currents = np.array([table.currents for table in tables])
        self.peak = float(max(np.max(table.vector.sign * table.vector.currents) for table in tables))
        self._tables = tables

        # plain lists for the lookups of the integration's inner loop
        self._levels = self.levels.tolist()
        self._by_level_times = self.times.T.tolist()
        self._by_level_currents = self.currents.T.tolist()

    def early(self, load):
        """The equal-time blend below the first level, for a net whose capacitance is load.

        The two family loads that bracket load (the end pair outside the
        family, held at its end) are blended at equal time with the share of
        load between them. Returns the blend's start time, its time grid, its
        currents there, and the fastest change of its current over each
        interval and the two after it.
        """
        loads = self.loads
        upper = int(np.clip(np.searchsorted(loads, load), 1, len(loads) - 1))
        lower = upper - 1
        share = float(np.clip((load - loads[lower]) / (loads[upper] - loads[lower]), 0.0, 1.0))
        pair = (self._tables[lower], self._tables[upper])
        start = min(table.start for table in pair)
        end = max(float(table.times[0]) for table in pair)
        grid = [np.linspace(start, end, EARLY_POINTS)]
        for table in pair:
            own = table.vector.times - table.vector.reference_time
            grid.append(own[(own > start) & (own < end)])
        grid = np.unique(np.concatenate(grid))
        currents = [table.vector.sign * np.interp(grid, table.vector.times - table.vector.reference_time,
                                                  table.vector.currents, left=0.0,
                                                  right=float(table.vector.currents[-1]))
                    for table in pair]
        blend = currents[0] + share * (currents[1] - currents[0])
        rates = np.abs(np.diff(blend)) / np.diff(grid)
        ahead = np.concatenate((rates, [rates[-1]] * 2))
        fastest = np.maximum.reduce([ahead[:-2], ahead[1:-1], ahead[2:]])
        offsets = [table.vector.start_progress(self.vdd) for table in pair]
        peaks = [float(np.max(table.currents)) for table in pair]
        return Early(start, grid.tolist(), blend.tolist(), fastest.tolist(), lower + share,
                     offsets[0] + share * (offsets[1] - offsets[0]), peaks[0] + share * (peaks[1] - peaks[0]))

    def current(self, now, progress, position, early):
        """Current at a time after the reference and a pin progress, and the new position among the loads.

        From the first level on, each load's time and current at the progress
        are interpolated between levels, and the current is interpolated
        linearly in time between the loads whose times bracket the present
        time; outside every bracket the nearest load's current is held. Below
        the first level the early blend of the net's load gives the current at
        the present time. Past the last level the current falls linearly to
        zero at the far rail.
        """
        levels = self._levels
        if progress < levels[0]:
            return early.at(now), position
        tail = 1.0
        if progress >= levels[-1]:
            index, share = len(levels) - 2, 1.0
            tail = max(0.0, (1.0 - progress) / (1.0 - levels[-1]))
        else:
            index = bisect.bisect_right(levels, progress) - 1
            share = (progress - levels[index]) / (levels[index + 1] - levels[index])
        axis = _Blend(self._by_level_times[index], self._by_level_times[index + 1], share)
        values = _Blend(self._by_level_currents[index], self._by_level_currents[index + 1], share)
        found, position = bracketed(axis, values, now, position)
        return found * tail, position


@dataclass
class Early:
    """The equal-time blend of two family loads' currents below the first progress level.

    offset is the blend of the two vectors' progress at their first point, where
    the output starts, and peak the blend of their largest currents.
    """
    start: float
    times: list
    currents: list
    rates: list
    place: float
    offset: float
    peak: float

    def at(self, now):
        times = self.times
        if now <= times[0] or now >= times[-1]:
            return self.currents[0] if now <= times[0] else self.currents[-1]
        index = bisect.bisect_right(times, now) - 1
        share = (now - times[index]) / (times[index + 1] - times[index])
        return self.currents[index] + share * (self.currents[index + 1] - self.currents[index])

    def rate(self, now):
        """Fastest change of the blend's current, in amperes a second, near a time."""
        index = min(max(bisect.bisect_right(self.times, now) - 1, 0), len(self.rates) - 1)
        return self.rates[index]


def bracketed(axis, values, target, position):
    """Value at target, linear between the pair of axis points that brackets it nearest to position.

    The axis need not be monotonic, so several pairs can bracket the target;
    the pair whose place (index plus share) lies nearest the position is
    taken, the lower one on a tie. Pairs are searched outwards from the
    position, so that the axis is read only near it. Outside every pair the
    value of the point nearest on the axis is held. Returns the value and its
    place.
    """
    count = len(axis)
    home = min(max(int(position), 0), count - 2)

    # the pair at the position, when no other can lie nearer
    low, high = axis[home], axis[home + 1]
    if low <= target <= high or high <= target <= low:
        share = (target - low) / (high - low) if high != low else 0.0
        here = home + share
        if abs(here - position) <= max(0.0, min(position - home, home + 1 - position)):
            return values[home] + share * (values[home + 1] - values[home]), here

    best, found, place = math.inf, None, None
    for offset in range(count):
        pairs = (home - offset, home + offset) if offset else (home,)
        # no pair at this offset can lie nearer than this
        near = max(0.0, min(position - home + offset - 1, home + offset - position))
        if near > best:
            break
        for index in pairs:
            if index < 0 or index > count - 2:
                continue
            low, high = axis[index], axis[index + 1]
            if low <= target <= high or high <= target <= low:
                share = (target - low) / (high - low) if high != low else 0.0
                here = index + share
                distance = abs(here - position)
                if distance < best or (distance == best and index < place):
                    best, place = distance, here
                    found = values[index] + share * (values[index + 1] - values[index])
    if found is None:
        nearest = min(range(count), key=lambda index: abs(axis[index] - target))
        return values[nearest], float(nearest)
    return found, place


class _Blend:
    """Entries of two lists blended by one share, worked out only when read."""
    __slots__ = ("low", "high", "share")

    def __init__(self, low, high, share):
        self.low, self.high, self.share = low, high, share

    def __len__(self):
        return len(self.low)

    def __getitem__(self, index):
        low = self.low[index]
        return low + self.share * (self.high[index] - low)


@dataclass
class CurrentFamily:
    """The CCS vectors of one output edge of an arc, as progress tables for each slew."""
    arc_name: str
    rising: bool
    slews: np.ndarray
    families: list

    def bracket(self, slew):
        """The indices of the two slews that bracket a slew, the end pair outside the axis, and whether it is outside."""
        slews = self.slews
        upper = int(np.clip(np.searchsorted(slews, slew), 1, len(slews) - 1))
        return upper - 1, upper, not (slews[0] <= slew <= slews[-1])


def current_family(arc, output_rising):
    """The arc's CCS family of one output edge, refused with the file and the arc when it cannot be used."""
    name = CURRENT_NAMES[output_rising]
    key = (id(arc.timing), output_rising)
    if key in _FAMILIES and _FAMILIES[key][1] is arc.timing:
        return _FAMILIES[key][0]
    family = arc.timing.currents.get(name)
    if family is None:
        raise DriverError(f"{arc.liberty.path}: {arc.name} has no {name}")
    header = arc.liberty.library.header
    if header.current_unit is None:
        raise DriverError(f"{arc.liberty.path}: {arc.name} has {name} but the header gives no current_unit")
    vdd = header.nom_voltage * header.voltage_unit
    if len(family.slews) < 2 or len(family.loads) < 2:
        raise DriverError(f"{arc.liberty.path}: {arc.name} {name} has {len(family.slews)} slew(s) by "
                          f"{len(family.loads)} load(s), and the driver needs two of each to interpolate")
    by_slew = []
    try:
        for slew_index, slew in enumerate(family.slews):
            tables = []
            for load_index, load in enumerate(family.loads):
                vector = family.vector(slew_index, load_index)
                found = ccs.Vector(vector.slew * header.time_unit, vector.load * header.capacitance_unit,
                                   output_rising, vector.reference_time * header.time_unit,
                                   vector.times * header.time_unit, vector.values * header.current_unit)
                start = found.start_progress(vdd)
                if not abs(start) <= START_LIMIT:
                    raise ccs.CcsError(f"the vector at {found.slew * 1e12:.4g} ps and {found.load * 1e15:.4g} fF "
                                       f"carries {1 - start:.1%} of its load times the swing, so its output would "
                                       f"start {start:+.1%} of the swing from the rail")
                tables.append(ccs.progress_table(found, vdd))
            by_slew.append(SlewFamily(slew * header.time_unit, tables, vdd))
    except ccs.CcsError as error:
        raise DriverError(f"{arc.liberty.path}: {arc.name} {name}: {error}") from None
    found = CurrentFamily(arc.name, output_rising, np.array(family.slews) * header.time_unit, by_slew)
    _FAMILIES[key] = (found, arc.timing)
    return found


_FAMILIES = {}
