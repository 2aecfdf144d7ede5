"""CCS output current vectors."""

import math
from dataclasses import dataclass

import numpy as np

from .characterise.measure import output_levels

# a vector starts at this share of its peak current and ends where the output has settled
# within the end share of the swing
START_SHARE = 0.01
END_SHARE = 1e-4

# the kept points must rebuild the crossings from every sample within this share of their time
# after the reference, or the floor, and every sample must rebuild the simulated ones within the
# looser pair
CROSSING_SHARE = 1e-3
CROSSING_FLOOR = 0.1e-12
SAMPLED_SHARE = 5e-3
SAMPLED_FLOOR = 0.5e-12
# the current must carry the load's charge over the swing within this share, and the
# chosen points must keep the simulated samples' charge within the smaller one
CHARGE_SHARE = 0.01
SAMPLED_CHARGE_SHARE = 0.002

# a vector that needs more time points than this is refused rather than written
MOST_POINTS = 300

# written digits: times to 1e-5 of the time unit, currents to five significant digits
TIME_DECIMALS = 5
CURRENT_DIGITS = 5

# progress levels of the driver's tables, from 1% to 99.5% of the swing
LEVELS = np.concatenate(([0.01], np.arange(0.015, 0.9951, 0.005)))


class CcsError(Exception):
    pass


@dataclass
class Vector:
    """Current into one load capacitor after an input ramp of one slew, in SI units.

    Times share one base with the reference time, the input's delay-threshold
    crossing. Currents are positive into the load, so a falling edge has
    negative ones.
    """
    slew: float
    load: float
    rising: bool
    reference_time: float
    times: np.ndarray
    currents: np.ndarray

    @property
    def sign(self):
        return 1.0 if self.rising else -1.0

    def charge(self):
        """Charge carried into the load, in coulombs, positive whichever way the edge moves."""
        return self.sign * float(np.sum((self.currents[1:] + self.currents[:-1]) * np.diff(self.times)) / 2)

    def start_progress(self, vdd):
        """Progress of the output at the first time point, found back from the far rail.

        The output ends at its far rail, so the charge tells where it started,
        which is a little above zero after a slow start whose first 1% of current
        the vector leaves out.
        """
        return 1 - self.charge() / (self.load * vdd)


def rounded(times, currents, time_unit, current_unit):
    """Times and currents as the Liberty writer formats them, back in SI units."""
    times = np.array([float(f"{value / time_unit:.{TIME_DECIMALS}f}") for value in times]) * time_unit
    currents = np.array([float(f"{value / current_unit:.{CURRENT_DIGITS}g}") for value in currents]) * current_unit
    return times, currents


def progress(times, currents, load, vdd, sign):
    """Progress of the edge at each time point, from the current integrated into the load."""
    charge = np.concatenate(([0.0], np.cumsum((currents[1:] + currents[:-1]) * np.diff(times) / 2)))
    return sign * charge / (load * vdd)


def level_times(times, currents, load, vdd, sign, levels, offset=0.0):
    """Time and current at which the rebuilt edge first reaches each progress level.

    The current is linear between time points, so progress is quadratic there
    and each crossing is solved in closed form. A level that is never reached
    gives NaN.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    reached = progress(times, currents, load, vdd, sign) + offset
    scale = sign / (load * vdd)
    found_times, found_currents = [], []
    for level in np.atleast_1d(levels):
        after = np.nonzero(reached >= level)[0]
        if not after.size or after[0] == 0:
            found_times.append(math.nan if not after.size else times[0])
            found_currents.append(math.nan if not after.size else currents[0])
            continue
        index = int(after[0]) - 1
        span = times[index + 1] - times[index]
        slope = (currents[index + 1] - currents[index]) / span
        need = (level - reached[index]) / scale
        first = currents[index]
        # solve first x + slope x² / 2 = need for the root inside the span
        if abs(slope) * span < 1e-9 * abs(first) + 1e-300:
            step = need / first
        else:
            root = math.sqrt(max(first * first + 2 * slope * need, 0.0))
            step = (-first + math.copysign(root, first)) / slope if first != 0 else math.sqrt(2 * need / slope)
            step = min(max(step, 0.0), span)
        found_times.append(times[index] + step)
        found_currents.append(first + slope * step)
    return np.array(found_times), np.array(found_currents)


def window(current, output, vdd, sign):
    """First and last sample of a vector.

    The vector starts at the first sample whose current in the edge's direction
    exceeds 1% of its peak, or later, at the last sample before the peak where
    the output still stands at or beyond its starting rail. The Miller current
    that the moving input pushes through the cell first drives a small load past
    that rail, and a vector holding it would start against its edge, which
    OpenSTA's prima takes for a far faster edge; starting where the output is
    back at the rail leaves a vector that OpenSTA rebuilds from the rail as the
    project does. The vector ends once the output is within 0.01% of the swing
    of its far rail and the current has fallen below 1% of its peak.
    """
    moving = sign * np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    progress_of = output / vdd if sign > 0 else 1 - output / vdd
    peak_index = int(np.argmax(moving))
    peak = float(moving[peak_index])
    if not peak > 0:
        raise CcsError("the output current never flows in the edge's direction")
    first = int(np.nonzero(moving[:peak_index + 1] > START_SHARE * peak)[0][0])
    behind = np.nonzero(progress_of[first:peak_index + 1] <= 0)[0]
    if behind.size:
        first += int(behind[-1])
    settled = (np.abs(progress_of - 1) <= END_SHARE) & (np.abs(moving) < START_SHARE * peak)
    after = np.nonzero(settled[peak_index:])[0]
    if not after.size or peak_index + int(after[0]) == len(output) - 1:
        raise CcsError(f"the output does not settle within {END_SHARE:.2%} of the swing before the run ends")
    return first, peak_index, peak_index + int(after[0])


def crossing_allowance(times, reference):
    return np.maximum(CROSSING_SHARE * np.abs(np.asarray(times) - reference), CROSSING_FLOOR)


def rebuilt_edge(times, currents, load, vdd, sign, levels):
    """Crossings of the output rebuilt back from the far rail, and its slew between the outer two."""
    vector = Vector(0.0, load, sign > 0, 0.0, times, currents)
    crossings, _ = level_times(times, currents, load, vdd, sign, levels, vector.start_progress(vdd))
    return crossings, crossings[2] - crossings[0]


def misses(found, expected, reference, share, floor):
    """Each crossing's and the slew's miss as a share of its allowance, the larger of share and floor."""
    crossings, slew = found
    wanted, wanted_slew = expected
    allowed = np.maximum(share * np.abs(np.asarray(wanted) - reference), floor)
    return max(float(np.nanmax(np.abs(crossings - wanted) / allowed)),
               abs(slew - wanted_slew) / max(share * wanted_slew, floor))


def extract(time, current, output, vdd, load, slew, rising, reference, thresholds, time_unit, current_unit):
    """The vector of one simulated edge, with its time points chosen and checked as written.

    The output rebuilt back from the far rail from every sample of the vector
    must cross the 20%, 50% and 80% thresholds within 0.5% of their time after
    the reference or 0.5 ps of the simulated output, and its slew within 0.5% or
    0.5 ps. That is the simulation's own sampling: the trapezoidal charge of
    ngspice's gear-integrated probe current differs from its output by about
    0.1 ps. Time points are then chosen among the samples. From the first, peak
    and last sample, the segment that loses the most charge is split at its
    worst sample until the output rebuilt from the kept points meets the one
    rebuilt from every sample within 0.1% or 0.1 ps, crossings and slew alike,
    and the kept points hold the samples' charge within 0.2% of the load times
    the swing. The slew has a bound of its own because a latch's fast edge comes
    long after its reference.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    sign = 1.0 if rising else -1.0
    first, peak, last = window(current, output, vdd, sign)
    time, current, output = time[first:last + 1], current[first:last + 1], output[first:last + 1]

    # the simulated edge against the one rebuilt from every sample
    levels = output_levels(thresholds, rising)
    wanted = (levels.lower, levels.middle, levels.upper)
    simulated_progress = output / vdd if rising else 1 - output / vdd
    simulated = level_times_from_wave(time, simulated_progress, wanted)
    simulated = (simulated, simulated[2] - simulated[0])
    every = rebuilt_edge(time, current, load, vdd, sign, wanted)
    sampling = misses(every, simulated, reference, SAMPLED_SHARE, SAMPLED_FLOOR)
    if not sampling <= 1:
        raise CcsError(f"the output rebuilt from every sample misses the simulated one by {sampling:.3g} of "
                       f"max({SAMPLED_SHARE:.1%}, {SAMPLED_FLOOR * 1e12:g} ps)")

    sampled = sign * float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)
    keep = {0, peak - first, len(time) - 1}
    while True:
        chosen = np.array(sorted(keep))
        times, currents = rounded(time[chosen], current[chosen], time_unit, current_unit)
        kept = Vector(slew, load, rising, reference, times, currents)
        miss = misses(rebuilt_edge(times, currents, load, vdd, sign, wanted), every, reference,
                      CROSSING_SHARE, CROSSING_FLOOR)
        charge_met = abs(kept.charge() - sampled) <= SAMPLED_CHARGE_SHARE * load * vdd
        if miss <= 1 and charge_met:
            break
        if len(chosen) >= MOST_POINTS:
            raise CcsError(f"rebuilt crossings miss by up to {miss:.3g} of their allowance with {len(chosen)} "
                           f"time points")

        # split the segment that loses the most charge, which moves every crossing of an output
        # rebuilt back from the far rail
        straight = np.interp(time, time[chosen], current[chosen])
        deviation = np.abs(straight - current)
        worst, split = 0.0, None
        for start, end in zip(chosen[:-1], chosen[1:]):
            if end - start < 2:
                continue
            lost = float(np.sum((deviation[start + 1:end + 1] + deviation[start:end]) * np.diff(time[start:end + 1])) / 2)
            if lost > worst:
                worst, split = lost, start + 1 + int(np.argmax(deviation[start + 1:end]))
        if split is None:
            raise CcsError(f"rebuilt crossings miss by up to {miss:.3g} of their allowance with every sample kept")
        keep.add(split)

    check_charge(kept, vdd, 1 - float(simulated_progress[0]))
    return kept


def level_times_from_wave(time, share, levels):
    """First time a sampled progress waveform reaches each level, linear between samples."""
    found = []
    for level in levels:
        above = np.nonzero(share >= level)[0]
        if not above.size:
            raise CcsError(f"the simulated output never reaches {level:.0%} of the swing")
        index = int(above[0])
        if index == 0:
            found.append(float(time[0]))
            continue
        low, high = share[index - 1], share[index]
        found.append(float(time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low)))
    return np.array(found)


def check_charge(vector, vdd, swing=1.0):
    """Refuse a vector whose charge differs from its load times the swing by more than 1%.

    The swing, as a share of vdd, is the output's move from where it stood at
    the vector's first point to the far rail: more than one after a Miller
    undershoot, a little less after a slow start.
    """
    if not 0 < swing < 2:
        raise CcsError(f"a swing of {swing!r} of vdd is not one that an edge makes")
    expected = vector.load * vdd * swing
    error = vector.charge() / expected - 1
    if not abs(error) <= CHARGE_SHARE:
        raise CcsError(f"vector at {vector.slew * 1e12:.4g} ps and {vector.load * 1e15:.4g} fF carries "
                       f"{error:+.2%} of its load times the swing, beyond {CHARGE_SHARE:.0%}")
    return error


def vector_timing(vector, vdd, thresholds):
    """Delay after the reference and table slew of the output that the vector rebuilds back from the far rail."""
    levels = output_levels(thresholds, vector.rising)
    times, _ = level_times(vector.times, vector.currents, vector.load, vdd, vector.sign,
                           (levels.lower, levels.middle, levels.upper), vector.start_progress(vdd))
    if not np.all(np.isfinite(times)):
        raise CcsError(f"vector at {vector.slew * 1e12:.4g} ps and {vector.load * 1e15:.4g} fF never reaches "
                       f"its far slew threshold")
    return times[1] - vector.reference_time, (times[2] - times[0]) / thresholds.slew_derate


# lumped current-source rebuild

@dataclass
class ProgressTable:
    """Time after the reference and current of one vector at each progress level."""
    load: float
    times: np.ndarray
    currents: np.ndarray
    start: float
    vector: Vector


def progress_table(vector, vdd, levels=LEVELS):
    times, currents = level_times(vector.times, vector.currents, vector.load, vdd, vector.sign, levels,
                                  vector.start_progress(vdd))
    if not np.all(np.isfinite(times)):
        raise CcsError(f"vector at {vector.slew * 1e12:.4g} ps and {vector.load * 1e15:.4g} fF does not reach "
                       f"{levels[-1]:.1%} of the swing")
    return ProgressTable(vector.load, times - vector.reference_time, currents * vector.sign,
                         vector.times[0] - vector.reference_time, vector)


def _current_at(level_times, currents, now, position):
    """Current for each target, interpolated in time between two family loads that bracket its time.

    level_times and currents hold one value per family load, in load order, at
    one progress level. At low progress the times of light loads under a slow
    input need not rise with the load, so several pairs can bracket a time; the
    pair nearest in load order to the target's position at the level before is
    taken, which keeps a family load on its own vector. Outside every bracket the
    value of the load nearest in time is held. Returns the currents and the new
    positions, as a load index plus the share towards the next load.
    """
    low, high = level_times[:-1][None, :], level_times[1:][None, :]
    moment = now[:, None]
    inside = (np.minimum(low, high) <= moment) & (moment <= np.maximum(low, high))
    spans = np.broadcast_to(high - low, inside.shape)
    shares = np.divide(moment - low, spans, out=np.zeros(inside.shape), where=spans != 0)
    places = np.arange(low.shape[1])[None, :] + shares
    distance = np.where(inside, np.abs(places - position[:, None]), np.inf)
    pair = np.argmin(distance, axis=1)
    rows = np.arange(len(now))
    share = shares[rows, pair]
    found = currents[pair] + share * (currents[pair + 1] - currents[pair])
    moved = places[rows, pair]

    # hold the nearest load's value where no pair brackets the time
    outside = ~inside.any(axis=1)
    if outside.any():
        nearest = np.argmin(np.abs(level_times[None, :] - now[outside][:, None]), axis=1)
        found[outside] = currents[nearest]
        moved[outside] = nearest
    return found, moved


def lumped_level_times(tables, loads, vdd, levels=LEVELS):
    """Times after the reference at which a lumped load reaches each progress level under the family's current.

    Below the first level the current is interpolated between the bracketing
    loads at equal time. From there on, each step between two levels takes the
    family's mean currents over that step, interpolated linearly in time between
    the loads whose times at the level bracket the present time, once at the
    start of the step and once at its predicted end (Heun). The mean current
    makes a family load follow its own vector exactly, so the rebuild shows the
    interpolation error alone. A target starts at its place among the family
    loads by capacitance, which only breaks ties between brackets.
    """
    tables = sorted(tables, key=lambda table: table.load)
    family = np.array([table.load for table in tables])
    loads = np.atleast_1d(np.asarray(loads, dtype=float))
    times = np.array([table.times for table in tables])          # family x levels
    mean = family[:, None] * vdd * np.diff(levels)[None, :] / np.diff(times, axis=1)

    # time of the first level, from the equal-time currents of the two bracketing loads
    start = np.empty(len(loads))
    for target, load in enumerate(loads):
        upper = int(np.clip(np.searchsorted(family, load), 1, len(family) - 1))
        lower = upper - 1
        share = float(np.clip((load - family[lower]) / (family[upper] - family[lower]), 0.0, 1.0))
        start[target] = _equal_time_start(tables[lower], tables[upper], share, load, vdd, levels[0])

    found = np.empty((len(levels), len(loads)))
    found[0] = start
    now = start.copy()
    position = np.interp(np.log(loads), np.log(family), np.arange(len(family)))
    for step in range(1, len(levels)):
        charge = loads * vdd * (levels[step] - levels[step - 1])
        here, position = _current_at(times[:, step - 1], mean[:, step - 1], now, position)
        guess = now + charge / here
        there, _ = _current_at(times[:, step], mean[:, step - 1], guess, position)
        now = now + charge * (1 / here + 1 / there) / 2
        found[step] = now
    return found


def _equal_time_start(lower, upper, share, load, vdd, level):
    """Time at which the equal-time blend of two vectors' currents brings the load to a level."""
    begin = min(lower.start, upper.start)
    end = max(lower.times[0], upper.times[0]) + 1e-15
    grid = np.union1d(lower.vector.times - lower.vector.reference_time,
                      upper.vector.times - upper.vector.reference_time)
    grid = grid[(grid >= begin) & (grid <= end)]
    grid = np.union1d(grid, np.linspace(begin, end, 200))

    def current(table):
        vector = table.vector
        return vector.sign * np.interp(grid, vector.times - vector.reference_time, vector.currents,
                                       left=0.0, right=0.0)

    blend = current(lower) + share * (current(upper) - current(lower))
    offset = (1 - share) * lower.vector.start_progress(vdd) + share * upper.vector.start_progress(vdd)
    reached = offset + progress(grid, blend, load, vdd, 1.0)
    above = np.nonzero(reached >= level)[0]
    if not above.size:
        return max(lower.times[0], upper.times[0])
    index = int(above[0])
    if index == 0:
        return float(grid[0])
    return float(grid[index - 1] + (level - reached[index - 1]) * (grid[index] - grid[index - 1])
                 / (reached[index] - reached[index - 1]))


def lumped_timing(tables, loads, vdd, thresholds, rising, levels=LEVELS):
    """Delay after the reference and table slew of lumped loads under the family's current."""
    found = lumped_level_times(tables, loads, vdd, levels)
    edge = output_levels(thresholds, rising)
    at = [np.array([np.interp(level, levels, found[:, target]) for target in range(found.shape[1])])
          for level in (edge.lower, edge.middle, edge.upper)]
    return at[1], (at[2] - at[0]) / thresholds.slew_derate
